* sense_body_tt.sp  sense_body.cir at the typical corner
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.include sense_body.cir
.end
