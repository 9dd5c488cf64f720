* swref_load: VSW under the switch gates' charge
* Current pulses from VSW to VSS stand for the rising gates, one pulse a 2 ns sample just after the
* clock edge. A single 2 pC pulse at 1 us is a full-scale step, pulses modulated at 50.78 MHz from
* 1.5 to 4.5 us give 0.2 mA mean, and 2 pC every sample from 5 to 9 us is a full-scale code toggling
* at 1 mA mean. The first 250 ns of the test sine stand for the sine bench's record, which starts
* from the held code's level: the follower takes the new mean at once and the loop only later.
.option method=gear

VDD vdd 0 {vdd}
XSWREF vdd 0 vsw dac_swref
XDECAP vsw 0 dac_decap_vsw

* full-scale step
ISTEP vsw 0 pulse(0 20m 1u 20p 20p 80p 1)

* test sine
VTRAIN train 0 pulse(0 1 1.5u 20p 20p 80p 2n 1500)
BSINE vsw 0 i = 2m * v(train) * (1 + sin(2 * pi * 50.78e6 * time))

* full-scale toggling
ITOGGLE vsw 0 pulse(0 20m 5u 20p 20p 80p 2n 2000)

.control
tran 10p 9u
meas tran held find v(vsw) at=0.99u
meas tran step_low min v(vsw) from=1u to=1.1u
meas tran step_2ns find v(vsw) at=1.002u
meas tran held_sine find v(vsw) at=1.499u
meas tran sine_early_low min v(vsw) from=1.5u to=1.75u
meas tran sine_mean avg v(vsw) from=3.5u to=4.5u
meas tran sine_low min v(vsw) from=3.5u to=4.5u
meas tran sine_high max v(vsw) from=3.5u to=4.5u
meas tran toggle_mean avg v(vsw) from=8u to=9u
meas tran toggle_low min v(vsw) from=8u to=9u
meas tran toggle_high max v(vsw) from=8u to=9u
let step_dip_mv = (held - step_low) * 1000
let step_2ns_mv = (held - step_2ns) * 1000
let sine_early_dip_mv = (held_sine - sine_early_low) * 1000
let sine_shift_mv = (sine_mean - held) * 1000
let sine_ripple_mv = (sine_high - sine_low) * 1000
let toggle_shift_mv = (toggle_mean - held) * 1000
let toggle_ripple_mv = (toggle_high - toggle_low) * 1000
let held_v = held
print held_v step_dip_mv step_2ns_mv sine_early_dip_mv sine_shift_mv sine_ripple_mv toggle_shift_mv toggle_ripple_mv
.endc
.end
