* amp.sp  nvt_amp open-loop gain, crossing and margin into the well load

* An nvt_ptat biases the amplifier as in nvtctrl, with ITAIL on TAIL and
* the ISTAGE sink on OUT. The servo holds OUT at vout through a 1e9 s
* low-pass, whose corner lies near 0.1 mHz with the amplifier in its loop.
* The gain is read as OUT / (INP - INN), which the servo does not enter,
* at 0.1 Hz, far below the first pole near 30 Hz.
.param vtref      = 0.5685
.param vs         = 0.57
.param vout       = 0.30
.param servo_gain = 100
.param devices    = 0
.csparam devices  = {devices}

Vdd    VDD    0     {vdd}
Vbias  VDDB   0     {vdd}
Vss    VSS    0     0
Xbias  VDDB   VSS   ISENSE TAIL OUT nvt_ptat
Vsense ISENSE 0     {vs}
Vinn   INN    0     {vtref}
Xdut   VDD    VSS   INP INN TAIL OUT nvt_amp
Cwell  OUT    VSS   10p

* DC servo
Bservo SRV    0     V = {vtref} + {servo_gain} * ({vout} - v(OUT))
Rservo SRV    HOLD  1e9
Cservo HOLD   0     1
Vin    INP    HOLD  dc 0 ac 1

.control
set num_threads=1

* operating point, with the amplifier's own supply
op
let out_v         = v(OUT)
let inp_offset_mv = (v(INP) - v(INN)) * 1000
let idd_ua        = -i(Vdd) * 1e6
print out_v inp_offset_mv idd_ua

* gm and gds of one unit of each gain device. Extraction renames the
* devices, so devices = 1 needs the schematic.
if devices > 0.5
  let amp_in_gm_us      = @m.xdut.xamp_in_5.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
  let amp_in_gds_us     = @m.xdut.xamp_in_5.msky130_fd_pr__nfet_01v8_lvt[gds] * 1e6
  let amp_mirror_gds_us = @m.xdut.xamp_mirror_3.msky130_fd_pr__pfet_01v8_lvt[gds] * 1e6
  let amp_cs_gm_us      = @m.xdut.xamp_cs_1.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
  let amp_cs_gds_us     = @m.xdut.xamp_cs_1.msky130_fd_pr__pfet_01v8_lvt[gds] * 1e6
  let out_stage_gds_us  = @m.xbias.xout_stage_1.msky130_fd_pr__nfet_01v8[gds] * 1e6
  print amp_in_gm_us amp_in_gds_us amp_mirror_gds_us
  print amp_cs_gm_us amp_cs_gds_us out_stage_gds_us
end

* open loop
ac dec 20 1m 100meg
let gain     = v(OUT) / (v(INP) - v(INN))
let gain_mag = db(gain)
let gain_ph  = 180 / pi * cph(gain)
meas ac gain_db find gain_mag at=0.1
let last = length(gain_mag) - 1
if gain_mag[0] > 0 and gain_mag[last] < 0
  meas ac ugf_hz when gain_mag=0 fall=1
  meas ac phase_at_ugf find gain_ph at=ugf_hz
  let pm_deg = 180 + phase_at_ugf
  print pm_deg
else
  echo "amp: the gain does not cross 0 dB between 1 mHz and 100 MHz, no ugf_hz or pm_deg"
end
.endc
.end
