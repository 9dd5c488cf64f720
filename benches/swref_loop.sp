* swref_loop: leak servo loop gain, broken at the OFF replica's gates
.option method=gear reltol=1e-4
.include cells/dac_swref.sp
.param iload=0

VDD vdd 0 {vdd}

* loop break: the inductor holds the DC loop closed, the capacitor injects AC at the replica gates
XSERVO vdd 0 vsw sense dac_swref_servo
LBREAK vsw sense 1G
CBREAK sense inject 1
VINJ inject 0 dc 0 ac 1

XDECAP vsw 0 dac_decap_vsw
ILOAD vsw 0 {iload}

.control
foreach load 0 0.2m 1m 3.6m
  alterparam iload = $load
  reset
  op
  let vsw_v = v(vsw)
  set vsw_text = "$&vsw_v"
  ac dec 50 100 1G
  let loop = -v(vsw)/v(sense)
  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi
  let dc_gain_db = loop_db[0]
  let fc = -1
  meas ac fc when loop_db=0 fall=1
  let phase_fc = -1000
  meas ac phase_fc find loop_deg at=fc
  let pm_deg = 180 + phase_fc
  let fc_mhz = fc/1e6
  echo "loop load=$load vsw_v=$vsw_text dc_gain_db=$&dc_gain_db fc_mhz=$&fc_mhz pm_deg=$&pm_deg"
end
.endc
.end
