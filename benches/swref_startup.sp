* swref_startup: VSW from a VDD ramp of 1 us, no initial conditions
.option method=gear reltol=1e-4

VDD vdd 0 pwl(0 0 1u {vdd})
XSWREF vdd 0 vsw dac_swref
XDECAP vsw 0 dac_decap_vsw

.control
tran 1n 12u uic
meas tran final find v(vsw) at=12u
let error = abs(v(vsw) - final)
meas tran settle when error=0.01 cross=last
meas tran peak max v(vsw)
meas tran supply find i(vdd) at=12u
meas tran vsw_1us find v(vsw) at=1u
meas tran vsw_2us find v(vsw) at=2u
let settle_us = settle * 1e6
let final_v = final
let peak_v = peak
let vsw_1us_v = vsw_1us
let vsw_2us_v = vsw_2us
let standing_mw = -supply * v(vdd)[length(v(vdd)) - 1] * 1000
print final_v peak_v vsw_1us_v vsw_2us_v settle_us standing_mw
.endc
.end
