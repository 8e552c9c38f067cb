* sense_body_ss.sp  sense_body.cir at the slow corner
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_ss
.include sense_body.cir
.end
