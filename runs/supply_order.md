# Supply order with the clock running

benches/supply_order.sp holds VDDA, VDDD, the reference and the clock's board supply up from the
start, so the bias chain is up in the operating point, and ramps VDDS from 0 over 1 us after 100 ns
(90 % at 1.0 us) while CLK runs, behind the package, with no .ic. The datapath leaves reset into code
1023. One run at tt on a copy of the tree between commits 2925018 and de964be (the circuit of both,
the array netlist of /work/main's own build before the extraction was made repeatable):

    signoff sim signoff/dac.toml supply_order --corner tt

6,516 s of user CPU for the 2 us record. The output against its last period at the same clock phase,
in LSB of 195 uV, largest over each period:

| time | VDDS - VSSS | v_diff, mean | largest deviation |
|---|---|---|---|
| 0.05 us | 0.00 V | -0.06 mV | 540 |
| 0.40 us | 0.36 V | 12.6 mV | 473 |
| 0.60 us | 0.60 V | 0.10 mV | 539 |
| 0.80 us | 0.84 V | 99.73 mV | 27.5 |
| 1.00 us | 1.08 V | 99.73 mV | 27.5 |
| 1.10 us | 1.20 V | 99.74 mV | 0.73 |
| 1.20 to 2.0 us | 1.20 V | 99.69 mV | 0.0 to 0.86 |

The registers take the code once VDDS passes about 0.8 V, and the output holds the full-scale level
from then on, so VDDS coming last does no harm to the array or the bias chain. Nothing back-feeds
VDDS from CLK here, because the netlist has no pad or ESD diodes and CLK meets only gates.

meas/powerup.py (with its LSB corrected, doc/failures.md) fails the record: "the output does not
stay within the band before the record ends". After 1.2 us single periods still read 0.51 to 0.86
LSB off the last one, scattered up to 1.855 us, with no trend. The deck's 200 ps maximum step, taken
from the power-up deck for its cost, samples the 25 LSB clock feedthrough too coarsely to compare
periods to half an LSB; the step bench uses 20 ps.

Verdict: missed as a measured figure. The output is at its code within about 0.1 us of VDDS reaching
90 %, read from the table, but the 0.5 LSB time is not measured. It stays in signoff/pending
(supply_order); the other order, VDDS before VDDA, needs the bias chain's start-up and was not run.

## VDDS after VDDA at a 20 ps step (commit cd57183)

The deck now runs at the step bench's 20 ps maximum step and writes its record every 0.5 us. One run
at tt on a copy of cd57183, while three other hand simulations and, for part of it, a baseline sign-off
and a CI run shared the machine:

    signoff sim signoff/dac.toml supply_order --corner tt

6,300 s of user CPU for the 2 us record, about what the 200 ps run took. meas/powerup.py: the output
is within 0.5 LSB of its steady waveform from 0.107 us after VDDS reaches 90 % (1.0 us), and stays
there to the end; LSB 194.9 uV. Against the last period, largest deviation over each period:

| time | VDDS - VSSS | v_diff, mean | largest deviation |
|---|---|---|---|
| 0.61 us | 0.61 V | 0.10 mV | 540 |
| 0.71 us | 0.73 V | 99.74 mV | 27.2 |
| 1.01 us | 1.09 V | 99.73 mV | 25.8 |
| 1.11 us | 1.20 V | 99.69 mV | 0.35 |
| 1.21 to 2.0 us | 1.20 V | 99.69 to 99.70 mV | 0.00 to 0.04 |

Periods of the settled output now agree to 0.04 LSB, against up to 0.86 LSB at the 200 ps step, so
the earlier scatter was the step's. The registers take the code with VDDS between 0.61 and 0.73 V;
until VDDS is up each period's waveform differs from the settled one by about 27 LSB, while its mean
is already within 0.2 LSB of the code.

Verdict: VDDS last at tt: valid output 0.107 us after VDDS reaches 90 %.

## VDDA after VDDS (benches/supply_order_vdda.sp, commit cd57183)

VDDS, VDDD and the clock's supply up from the start; VDDA and the reference ramp from 100 ns and reach
90 % at 1.0 us. One run at tt, stopped with its record written to 5.0 us of 6 us: the output rises
with the bias chain (v_diff 0.17 mV at 2.0 us, 21.5 mV at 2.5 us, 47.6 mV at 3.0 us), and
meas/powerup.py fails the record as written: "the output does not stay within the band before the
record ends". Verdict: not measured; in signoff/pending (supply_order).

## VDDS after VDDA with the switch OFF level (commit 47daef7), a partial record

benches/supply_order.sp now runs to 5 us and writes VSW-VSSS beside VDDS-VSSS, since VDDS also
supplies dac_swref. A copy of the clone of the CI run of 47daef7, with that clone's build folders:

    signoff sim signoff/dac.toml supply_order --corner tt --out build/sim_so_tt

It ran single-threaded beside the CI runs of this session and was stopped with its record written to
3.0 us (3 h 36 min of CPU), when the session's time ran short. Mean over the last 20 ns before each
written record:

| time | VDDS-VSSS (V) | v_diff (mV) | VSW-VSSS (V) |
|---|---|---|---|
| 1.0 us | 1.067 | 26.68 | 0.032 |
| 1.5 us | 1.200 | 98.80 | 0.238 |
| 2.0 us | 1.200 | 99.36 | 0.272 |
| 2.5 us | 1.200 | 99.45 | 0.283 |
| 3.0 us | 1.200 | 99.48 | 0.287 |

The output now follows VSW: it is 0.3 mV (1.7 LSB) below the earlier run's settled 99.69 mV at
2.0 us and still rising 0.03 mV (0.15 LSB) over the last 0.5 us, with VSW still rising 4.7 mV.
meas/powerup.py on the record as written (SIGNOFF_DIR set to the run folder) reads 1.113 us after VDDS
reaches 90 %, because it takes the last 0.5 us as the steady waveform; the final level is not
simulated, so that figure is not a result. Verdict: not measured with the OFF level; in
signoff/pending (supply_order).
