* devices.sp  First unit of every sizing row at the operating point

* The loop is closed as in loop.sp. Extraction renames the devices, so
* the bench runs on the schematic only. The kit's BSIM4 cards report id,
* vgs, vbs and gm of a p device in its own sign already, so nothing is
* negated, and VSB is -vbs for both kinds.
Vdd   VDD   0     {vdd}
Vss   VSS   0     0
Xdut  VDD   VSS   BNDRV BN VS VTREF nvtctrl
Vloop BN    BNDRV 0
Cwell BN    VSS   10p

.control
set num_threads=1
op

* ptat core
let ptat_n1_id      = @m.xdut.xptat.xptat_n1.msky130_fd_pr__nfet_01v8[id]
let ptat_n1_vgs     = @m.xdut.xptat.xptat_n1.msky130_fd_pr__nfet_01v8[vgs]
let ptat_n1_vsb     = -@m.xdut.xptat.xptat_n1.msky130_fd_pr__nfet_01v8[vbs]
let ptat_n1_gm      = @m.xdut.xptat.xptat_n1.msky130_fd_pr__nfet_01v8[gm]
print ptat_n1_id ptat_n1_vgs ptat_n1_vsb ptat_n1_gm
let ptat_n2_id      = @m.xdut.xptat.xptat_n2_1.msky130_fd_pr__nfet_01v8[id]
let ptat_n2_vgs     = @m.xdut.xptat.xptat_n2_1.msky130_fd_pr__nfet_01v8[vgs]
let ptat_n2_vsb     = -@m.xdut.xptat.xptat_n2_1.msky130_fd_pr__nfet_01v8[vbs]
let ptat_n2_gm      = @m.xdut.xptat.xptat_n2_1.msky130_fd_pr__nfet_01v8[gm]
print ptat_n2_id ptat_n2_vgs ptat_n2_vsb ptat_n2_gm
let ptat_p_id       = @m.xdut.xptat.xptat_p_1.msky130_fd_pr__pfet_01v8_lvt[id]
let ptat_p_vgs      = @m.xdut.xptat.xptat_p_1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let ptat_p_vsb      = -@m.xdut.xptat.xptat_p_1.msky130_fd_pr__pfet_01v8_lvt[vbs]
let ptat_p_gm       = @m.xdut.xptat.xptat_p_1.msky130_fd_pr__pfet_01v8_lvt[gm]
print ptat_p_id ptat_p_vgs ptat_p_vsb ptat_p_gm

* start-up
let start_pull_id   = @m.xdut.xptat.xstart_pull.msky130_fd_pr__pfet_01v8[id]
let start_pull_vgs  = @m.xdut.xptat.xstart_pull.msky130_fd_pr__pfet_01v8[vgs]
let start_pull_vsb  = -@m.xdut.xptat.xstart_pull.msky130_fd_pr__pfet_01v8[vbs]
let start_pull_gm   = @m.xdut.xptat.xstart_pull.msky130_fd_pr__pfet_01v8[gm]
print start_pull_id start_pull_vgs start_pull_vsb start_pull_gm
let start_sense_id  = @m.xdut.xptat.xstart_sense.msky130_fd_pr__nfet_01v8[id]
let start_sense_vgs = @m.xdut.xptat.xstart_sense.msky130_fd_pr__nfet_01v8[vgs]
let start_sense_vsb = -@m.xdut.xptat.xstart_sense.msky130_fd_pr__nfet_01v8[vbs]
let start_sense_gm  = @m.xdut.xptat.xstart_sense.msky130_fd_pr__nfet_01v8[gm]
print start_sense_id start_sense_vgs start_sense_vsb start_sense_gm
let start_kick_id   = @m.xdut.xptat.xstart_kick.msky130_fd_pr__nfet_01v8[id]
let start_kick_vgs  = @m.xdut.xptat.xstart_kick.msky130_fd_pr__nfet_01v8[vgs]
let start_kick_vsb  = -@m.xdut.xptat.xstart_kick.msky130_fd_pr__nfet_01v8[vbs]
let start_kick_gm   = @m.xdut.xptat.xstart_kick.msky130_fd_pr__nfet_01v8[gm]
print start_kick_id start_kick_vgs start_kick_vsb start_kick_gm

* ptat outputs
let out_sense_id    = @m.xdut.xptat.xout_sense_1.msky130_fd_pr__pfet_01v8_lvt[id]
let out_sense_vgs   = @m.xdut.xptat.xout_sense_1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let out_sense_vsb   = -@m.xdut.xptat.xout_sense_1.msky130_fd_pr__pfet_01v8_lvt[vbs]
let out_sense_gm    = @m.xdut.xptat.xout_sense_1.msky130_fd_pr__pfet_01v8_lvt[gm]
print out_sense_id out_sense_vgs out_sense_vsb out_sense_gm
let out_tail_id     = @m.xdut.xptat.xout_tail.msky130_fd_pr__nfet_01v8[id]
let out_tail_vgs    = @m.xdut.xptat.xout_tail.msky130_fd_pr__nfet_01v8[vgs]
let out_tail_vsb    = -@m.xdut.xptat.xout_tail.msky130_fd_pr__nfet_01v8[vbs]
let out_tail_gm     = @m.xdut.xptat.xout_tail.msky130_fd_pr__nfet_01v8[gm]
print out_tail_id out_tail_vgs out_tail_vsb out_tail_gm
let out_stage_id    = @m.xdut.xptat.xout_stage_1.msky130_fd_pr__nfet_01v8[id]
let out_stage_vgs   = @m.xdut.xptat.xout_stage_1.msky130_fd_pr__nfet_01v8[vgs]
let out_stage_vsb   = -@m.xdut.xptat.xout_stage_1.msky130_fd_pr__nfet_01v8[vbs]
let out_stage_gm    = @m.xdut.xptat.xout_stage_1.msky130_fd_pr__nfet_01v8[gm]
print out_stage_id out_stage_vgs out_stage_vsb out_stage_gm

* sense
let sense_id        = @m.xdut.xsense.xsense_1.msky130_fd_pr__nfet_01v8[id]
let sense_vgs       = @m.xdut.xsense.xsense_1.msky130_fd_pr__nfet_01v8[vgs]
let sense_vsb       = -@m.xdut.xsense.xsense_1.msky130_fd_pr__nfet_01v8[vbs]
let sense_gm        = @m.xdut.xsense.xsense_1.msky130_fd_pr__nfet_01v8[gm]
print sense_id sense_vgs sense_vsb sense_gm

* amp
let amp_in_id       = @m.xdut.xamp.xamp_in_1.msky130_fd_pr__nfet_01v8_lvt[id]
let amp_in_vgs      = @m.xdut.xamp.xamp_in_1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let amp_in_vsb      = -@m.xdut.xamp.xamp_in_1.msky130_fd_pr__nfet_01v8_lvt[vbs]
let amp_in_gm       = @m.xdut.xamp.xamp_in_1.msky130_fd_pr__nfet_01v8_lvt[gm]
print amp_in_id amp_in_vgs amp_in_vsb amp_in_gm
let amp_mirror_id   = @m.xdut.xamp.xamp_mirror_1.msky130_fd_pr__pfet_01v8_lvt[id]
let amp_mirror_vgs  = @m.xdut.xamp.xamp_mirror_1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let amp_mirror_vsb  = -@m.xdut.xamp.xamp_mirror_1.msky130_fd_pr__pfet_01v8_lvt[vbs]
let amp_mirror_gm   = @m.xdut.xamp.xamp_mirror_1.msky130_fd_pr__pfet_01v8_lvt[gm]
print amp_mirror_id amp_mirror_vgs amp_mirror_vsb amp_mirror_gm
let amp_cs_id       = @m.xdut.xamp.xamp_cs_1.msky130_fd_pr__pfet_01v8_lvt[id]
let amp_cs_vgs      = @m.xdut.xamp.xamp_cs_1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let amp_cs_vsb      = -@m.xdut.xamp.xamp_cs_1.msky130_fd_pr__pfet_01v8_lvt[vbs]
let amp_cs_gm       = @m.xdut.xamp.xamp_cs_1.msky130_fd_pr__pfet_01v8_lvt[gm]
print amp_cs_id amp_cs_vgs amp_cs_vsb amp_cs_gm

* bandgap reference
let bgr_p_id        = @m.xdut.xvref.xbgr_p_1.msky130_fd_pr__pfet_01v8_lvt[id]
let bgr_p_vgs       = @m.xdut.xvref.xbgr_p_1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bgr_p_vsb       = -@m.xdut.xvref.xbgr_p_1.msky130_fd_pr__pfet_01v8_lvt[vbs]
let bgr_p_gm        = @m.xdut.xvref.xbgr_p_1.msky130_fd_pr__pfet_01v8_lvt[gm]
print bgr_p_id bgr_p_vgs bgr_p_vsb bgr_p_gm
let bgr_load_id     = @m.xdut.xvref.xbgr_load_1.msky130_fd_pr__pfet_01v8_lvt[id]
let bgr_load_vgs    = @m.xdut.xvref.xbgr_load_1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bgr_load_vsb    = -@m.xdut.xvref.xbgr_load_1.msky130_fd_pr__pfet_01v8_lvt[vbs]
let bgr_load_gm     = @m.xdut.xvref.xbgr_load_1.msky130_fd_pr__pfet_01v8_lvt[gm]
print bgr_load_id bgr_load_vgs bgr_load_vsb bgr_load_gm
let bgr_bias_id     = @m.xdut.xvref.xbgr_bias.msky130_fd_pr__nfet_01v8[id]
let bgr_bias_vgs    = @m.xdut.xvref.xbgr_bias.msky130_fd_pr__nfet_01v8[vgs]
let bgr_bias_vsb    = -@m.xdut.xvref.xbgr_bias.msky130_fd_pr__nfet_01v8[vbs]
let bgr_bias_gm     = @m.xdut.xvref.xbgr_bias.msky130_fd_pr__nfet_01v8[gm]
print bgr_bias_id bgr_bias_vgs bgr_bias_vsb bgr_bias_gm
let bgr_tail_id     = @m.xdut.xvref.xbgr_tail_1.msky130_fd_pr__nfet_01v8[id]
let bgr_tail_vgs    = @m.xdut.xvref.xbgr_tail_1.msky130_fd_pr__nfet_01v8[vgs]
let bgr_tail_vsb    = -@m.xdut.xvref.xbgr_tail_1.msky130_fd_pr__nfet_01v8[vbs]
let bgr_tail_gm     = @m.xdut.xvref.xbgr_tail_1.msky130_fd_pr__nfet_01v8[gm]
print bgr_tail_id bgr_tail_vgs bgr_tail_vsb bgr_tail_gm

* bandgap start-up
let bgr_pull_id     = @m.xdut.xvref.xbgr_pull.msky130_fd_pr__pfet_01v8[id]
let bgr_pull_vgs    = @m.xdut.xvref.xbgr_pull.msky130_fd_pr__pfet_01v8[vgs]
let bgr_pull_vsb    = -@m.xdut.xvref.xbgr_pull.msky130_fd_pr__pfet_01v8[vbs]
let bgr_pull_gm     = @m.xdut.xvref.xbgr_pull.msky130_fd_pr__pfet_01v8[gm]
print bgr_pull_id bgr_pull_vgs bgr_pull_vsb bgr_pull_gm
let bgr_sense_id    = @m.xdut.xvref.xbgr_sense.msky130_fd_pr__nfet_01v8_lvt[id]
let bgr_sense_vgs   = @m.xdut.xvref.xbgr_sense.msky130_fd_pr__nfet_01v8_lvt[vgs]
let bgr_sense_vsb   = -@m.xdut.xvref.xbgr_sense.msky130_fd_pr__nfet_01v8_lvt[vbs]
let bgr_sense_gm    = @m.xdut.xvref.xbgr_sense.msky130_fd_pr__nfet_01v8_lvt[gm]
print bgr_sense_id bgr_sense_vgs bgr_sense_vsb bgr_sense_gm
let bgr_cmp_tail_id = @m.xdut.xvref.xbgr_cmp_tail.msky130_fd_pr__pfet_01v8_lvt[id]
let bgr_cmp_tail_vgs = @m.xdut.xvref.xbgr_cmp_tail.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bgr_cmp_tail_vsb = -@m.xdut.xvref.xbgr_cmp_tail.msky130_fd_pr__pfet_01v8_lvt[vbs]
let bgr_cmp_tail_gm = @m.xdut.xvref.xbgr_cmp_tail.msky130_fd_pr__pfet_01v8_lvt[gm]
print bgr_cmp_tail_id bgr_cmp_tail_vgs bgr_cmp_tail_vsb bgr_cmp_tail_gm
let bgr_cmp_in_id   = @m.xdut.xvref.xbgr_cmp_in_1.msky130_fd_pr__pfet_01v8_lvt[id]
let bgr_cmp_in_vgs  = @m.xdut.xvref.xbgr_cmp_in_1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let bgr_cmp_in_vsb  = -@m.xdut.xvref.xbgr_cmp_in_1.msky130_fd_pr__pfet_01v8_lvt[vbs]
let bgr_cmp_in_gm   = @m.xdut.xvref.xbgr_cmp_in_1.msky130_fd_pr__pfet_01v8_lvt[gm]
print bgr_cmp_in_id bgr_cmp_in_vgs bgr_cmp_in_vsb bgr_cmp_in_gm
let bgr_cmp_load_id = @m.xdut.xvref.xbgr_cmp_load_1.msky130_fd_pr__nfet_01v8[id]
let bgr_cmp_load_vgs = @m.xdut.xvref.xbgr_cmp_load_1.msky130_fd_pr__nfet_01v8[vgs]
let bgr_cmp_load_vsb = -@m.xdut.xvref.xbgr_cmp_load_1.msky130_fd_pr__nfet_01v8[vbs]
let bgr_cmp_load_gm = @m.xdut.xvref.xbgr_cmp_load_1.msky130_fd_pr__nfet_01v8[gm]
print bgr_cmp_load_id bgr_cmp_load_vgs bgr_cmp_load_vsb bgr_cmp_load_gm
let bgr_hold_id     = @m.xdut.xvref.xbgr_hold.msky130_fd_pr__nfet_01v8[id]
let bgr_hold_vgs    = @m.xdut.xvref.xbgr_hold.msky130_fd_pr__nfet_01v8[vgs]
let bgr_hold_vsb    = -@m.xdut.xvref.xbgr_hold.msky130_fd_pr__nfet_01v8[vbs]
let bgr_hold_gm     = @m.xdut.xvref.xbgr_hold.msky130_fd_pr__nfet_01v8[gm]
print bgr_hold_id bgr_hold_vgs bgr_hold_vsb bgr_hold_gm

echo "devices: end of deck"
.endc
.end
