* sense_body_ff.sp  sense_body.cir at the fast corner
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_ff
.include sense_body.cir
.end
