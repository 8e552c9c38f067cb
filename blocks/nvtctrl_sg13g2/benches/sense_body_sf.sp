* sense_body_sf.sp  sense_body.cir at slow NMOS and fast PMOS
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_sf
.include sense_body.cir
.end
