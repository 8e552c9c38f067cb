* sense_body_fs.sp  sense_body.cir at fast NMOS and slow PMOS
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_fs
.include sense_body.cir
.end
