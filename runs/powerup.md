# Power-up of the whole macro

benches/powerup.sp puts the whole macro behind its package (benches/dac_package.inc) and ramps the
macro's board supplies (VDDA, VDDS, VDDD) and the reference from 0 to their final value in 1 us, with
the clock running and no .ic. The clock's own board driver (the kit buffer of the package file) is
supplied from the start. The datapath leaves reset into code 1023 and holds it. meas/powerup.py gives
the time from the supplies at 90 % (0.9 us) to the start of the first clock period from which the
output stays within 0.5 LSB of its steady waveform at the same clock phase, and fails unless the
output has stayed there over the last 0.5 us of the record (tests/test_powerup.py). The deck runs at
the step bench's 20 ps maximum step, which reads settled periods to 0.04 LSB in the supply-order run
(runs/supply_order.md), and writes its record every 0.5 us.

## Length and cost

The startup bench (bias chain alone, array lumped) was run on a copy with its temperature set to
27 C and two more bands: at tt the reference current is within 1 % at 4.01 us, 0.05 % (0.5 LSB of
code 1023) at 4.58 us and 0.025 % at 4.71 us; at ss_cold (-40 C) within 0.05 % at 6.37 us. So the
record must reach about 5.1 us at tt and 6.9 us at ss_cold to hold 0.5 us of settled output. The
supply-order run at the same step took 3.15 CPU s a simulated ns, so about 4.5 and 6 CPU hours.

## Runs (commit cd57183, then the clock-supply change of 79fcef1)

The first runs at tt and ss_cold, with the clock's board supply ramping too, stopped at 131 ns:
timestep too small on that supply's branch, with the buffer's full-swing input at 0.13 V of supply
(doc/failures.md). With the clock's board supply up from the start, on copies of the tree:

    signoff sim signoff/dac.toml powerup --corner tt
    signoff sim signoff/dac.toml powerup --corner ss_cold

Mean of v_diff over the last 20 ns before each written record, and FSADJ (0.6 V when up):

| time | tt: v_diff (mV) | tt: FSADJ (V) | ss_cold: v_diff (mV) | ss_cold: FSADJ (V) |
|---|---|---|---|---|
| 0.5 us | -0.02 | 0.001 | -0.03 | 0.001 |
| 1.0 us | 0.10 | 0.001 | 0.05 | 0.001 |
| 1.5 us | 0.03 | -0.000 | -0.01 | 0.000 |
| 2.0 us | 3.78 | 0.055 | -0.01 | -0.000 |
| 2.5 us | 25.97 | 0.161 | -0.01 | -0.000 |
| 3.0 us | 53.97 | 0.325 | -0.00 | 0.046 |
| 3.5 us | 87.54 | 0.523 | 19.16 | 0.119 |
| 4.0 us | 98.82 | 0.594 | 37.77 | 0.228 |
| 4.5 us | 99.80 | 0.600 | 62.31 | 0.372 |
| 5.0 us | 99.87 | 0.600 | 87.48 | 0.522 |

Both runs were stopped when the machine was needed, tt with its record written to 5.0 us, ss_cold to
4.5 us. meas/powerup.py on the tt record as written: the output is within 0.5 LSB of its steady
waveform from 3.537 us after the supplies reach 90 % (4.44 us from the start), LSB 194.9 uV, and
stays there to 5.0 us. The measure's own condition, 0.5 us of settled output at the record's end,
holds on that record; what the output did after 5.0 us is not simulated. At ss_cold the bias chain
was still rising at 4.5 us (FSADJ 0.37 V of 0.6 V), so no time is read there.

Verdict: tt, from a record stopped at 5.0 us: valid output 3.54 us after the supplies reach 90 %.
ss_cold: not measured. The row stays in signoff/pending (powerup) until both corners run to the end
of the deck's 10 us record.

## With the switch OFF level (commit 47daef7), a partial record at tt

benches/powerup.sp now writes VSW-VSSS (the OFF level from dac_swref, on VDDS) beside FSADJ. A copy
of the clone of the CI run of 47daef7, with that clone's build folders:

    signoff sim signoff/dac.toml powerup --corner tt --out build/sim_pu_tt
    signoff sim signoff/dac.toml powerup --corner ss_cold --out build/sim_pu_sc

Both ran single-threaded beside the CI runs of this session. ss_cold was stopped with its record
written to 1.0 us, to free a core, and says nothing yet. tt was stopped with its record written to
3.0 us (3 h 36 min of CPU, about 4.3 CPU s a simulated ns), when the session's time ran short. Mean
over the last 20 ns before each written record:

| time | v_diff (mV) | FSADJ (V) | VSW-VSSS (V) | earlier run, v_diff / FSADJ |
|---|---|---|---|---|
| 1.0 us | 0.01 | 0.001 | 0.082 | 0.10 / 0.001 |
| 1.5 us | 0.01 | -0.000 | 0.250 | 0.03 / -0.000 |
| 2.0 us | 3.78 | 0.055 | 0.275 | 3.78 / 0.055 |
| 2.5 us | 25.88 | 0.161 | 0.284 | 25.97 / 0.161 |
| 3.0 us | 53.78 | 0.325 | 0.288 | 53.97 / 0.325 |

The bias chain follows the earlier run to the printed digits, and VSW reaches 0.275 V by 2.0 us and
0.288 V at 3.0 us, still rising, while FSADJ is at a tenth of its value at 2.0 us. So up to 3.0 us the OFF level does not
delay the output; whether its slow last millivolts move the time to valid output (3.54 us after the
supplies reach 90 % in the earlier run) is not known, since the record stops before it. Verdict:
not measured with the OFF level; in signoff/pending (powerup).
