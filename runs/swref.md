# Switch-gate OFF level, dac_swref hand runs

dac_swref makes VSW, the level that every OFF switch gate of the array is pulled up to. A replica
pair of array switches shares one common node fed by 3.2 times the block's bias current (18 uA at
tt): the ON replica (one finger of each length, gate on VSS) and the OFF replica (eight whole
switches, gates on VSW, wells on the common node as in the array). The OFF replica's current is
mirrored twice onto the gate of an NMOS follower, where one reference unit (1/32 of the replica's
current) pulls against it. The loop therefore settles where eight OFF switches carry 1/32 of what
a quarter switch carries when ON, which is 1/1000 of the same width. The follower (300 um at
0.3 um) sources the rising gates' charge from VDDS, a 100 uA poly bleed keeps it conducting at no
load, and about 10 pF of NMOS on the follower's gate is the dominant pole. The bias comes from a
160 kohm rppd string into an NMOS diode, so there is no zero-current state. dac_decap_vsw holds
the charge of a full-scale step.

| port | direction | level |
|---|---|---|
| VDD | supply | VDDS |
| VSS | supply | VSSS |
| VSW | output | 0.22 V (ss_cold) to 0.40 V (ff_hot), to every OFF switch gate through the registers' pull-ups |

| cell | devices | area |
|---|---|---|
| dac_swref | 33 MOS, 9 rppd | replica switches 192 um of width, follower 300 um, gate capacitor 800 um^2 |
| dac_decap_vsw | 26 NMOS of 2000 um x 1 um, 33 cap_cmim of 40 um x 40 um | 52,000 um^2 of NMOS with the MIM above it |

The NMOS bank gives little capacitance at ss_cold, where VSW (0.22 V) is well below the threshold,
so that corner sizes the bank. The table gives the charge of the step over the first dip, which is
about the decoupling's capacitance at the held level.

## Runs

Every figure below is from commit 1333847, run from the worktree root after `make build` with

    signoff sim benches/blocks.toml BENCH --corner CORNER --out build/sim_BENCH_CORNER

for BENCH in swref_leak, swref_load, swref_loop and swref_startup and every CORNER of
benches/blocks.toml (tt, ss_cold, ss_hot, ff_hot and the crossings ff_hot_low, ff_cold_high).
signoff 1.6c wrote the corner headers and ngspice-45 ran each deck with one thread. VDD is ideal in
every bench. swref_load took about 8 min of CPU a run, the others under 30 s. No run reported
"timestep too small".

| bench | what it does |
|---|---|
| swref_leak | dac_array on the bias chain (as benches/switch_edges.sp), cell 31 ON through IOUTP with its gate on VSS, every OFF gate on the VSW of dac_swref, outputs at 0, 0.05 and 0.1 V |
| swref_load | dac_swref with dac_decap_vsw and current pulses (100 ps) to VSS: one 2 pC pulse at 1 us, 0.2 mA mean modulated at 50.78 MHz from 1.5 to 4.5 us, 2 pC every 2 ns (1 mA) from 5 to 9 us |
| swref_loop | loop broken at the OFF replica's gates (1 GH to the DC point, AC through 1 F), DC loads of 0, 0.2, 1 and 3.6 mA |
| swref_startup | VDD from 0 to vdd in 1 us, no initial conditions, 12 us |

## Results

| figure | aim | tt | ss_cold | ss_hot | ff_hot | ff_hot_low | ff_cold_high |
|---|---|---|---|---|---|---|---|
| leak ratio, outputs at 0 V (%) | 0.05 to 0.2 | 0.087 | 0.144 | 0.101 | 0.062 | 0.077 | 0.062 |
| leak ratio, outputs at 0.05 V (%) | 0.05 to 0.2 | 0.089 | 0.150 | 0.103 | 0.063 | 0.079 | 0.064 |
| leak ratio, outputs at 0.1 V (%) | 0.05 to 0.2 | 0.092 | 0.158 | 0.106 | 0.065 | 0.080 | 0.066 |
| VSW, no load (V) | | 0.293 | 0.221 | 0.359 | 0.403 | 0.392 | 0.258 |
| step of 2 pC, first dip (mV) |  | 3.9 | 9.8 | 3.5 | 3.1 | 3.1 | 4.3 |
| step of 2 pC, 2 ns after its start (mV) | at most 10 | 3.9 | 9.5 | 3.5 | 3.1 | 3.1 | 4.2 |
| decoupling, 2 pC over the first dip (pF) |  | 512 | 204 | 569 | 644 | 641 | 468 |
| 0.2 mA test-sine load, mean shift (mV) |  | -0.7 | -0.6 | -3.3 | -1.7 | -3.1 | -0.2 |
| 0.2 mA test-sine load, ripple peak to peak (mV) |  | 2.5 | 4.8 | 4.3 | 2.5 | 3.3 | 1.9 |
| 1 mA toggling load, mean shift (mV) | at most 10 | -0.9 | 0.1 | -3.6 | -5.7 | -7.8 | -0.5 |
| 1 mA toggling load, ripple peak to peak (mV) |  | 4.1 | 9.5 | 5.6 | 3.5 | 4.2 | 4.0 |
| phase margin, no load (degrees) | at least 45 | 75 | 79 | 78 | 78 | 81 | 73 |
| phase margin, 0.2 mA (degrees) | at least 45 | 79 | 81 | 81 | 82 | 84 | 77 |
| phase margin, 1 mA (degrees) | at least 45 | 81 | 82 | 83 | 85 | 87 | 80 |
| phase margin, 3.6 mA (degrees) | at least 45 | 83 | 82 | 85 | 88 | 91 | 81 |
| crossover, no load (MHz) | | 0.17 | 0.17 | 0.10 | 0.15 | 0.11 | 0.25 |
| crossover, 3.6 mA (MHz) | | 0.19 | 0.18 | 0.11 | 0.19 | 0.16 | 0.27 |
| DC loop gain, no load (dB) | | 44 | 53 | 42 | 27 | 25 | 44 |
| DC loop gain, 3.6 mA (dB) | | 36 | 48 | 29 | 19 | 17 | 37 |
| DC shift, 1 mA constant (mV) | | -0.7 | -0.2 | -1.1 | -5.3 | -6.7 | -0.6 |
| DC shift, 3.6 mA constant (mV) | | -1.7 | -0.5 | -3.3 | -13.7 | -16.8 | -1.4 |
| start-up, last time outside 10 mV of final, from the ramp start (us) | within 5 | 1.70 | 1.85 | 2.58 | 1.65 | 2.22 | 1.34 |
| start-up overshoot (mV) | | 0.0 | 0.0 | 0.0 | 0.6 | 0.0 | 0.2 |
| standing power, no load (mW) | at most 0.3 at tt | 0.161 | 0.101 | 0.147 | 0.258 | 0.197 | 0.188 |

The leak ratio is the OFF switch's current over the cell's. Shifts are the mean over the last
microsecond of each load against the unloaded level before the step. The DC rows come from the loop
bench's operating points with a constant load current, which is the mean that the pulses stand for.

## What is missed or open

Every aim is met at every corner. The margins are smallest in three places:

- The step at ss_cold leaves 9.5 mV after 2 ns against the 10 mV aim. The NMOS bank gives only
  2.2 to 2.8 fF/um^2 at 0.22 V, about a quarter of its density at 0.3 V at tt, so about 200 pF there
  takes 52,000 um^2 with 79 pF of MIM above it. The other corners have 470 to 650 pF and 3 to 4 mV.
- The DC loop gain at the ff corners at 125 C is only 17 to 27 dB, so the follower's VGS change
  shows. The 1 mA toggling load moves VSW by 7.8 mV at ff_hot_low, and a constant 3.6 mA by 14 mV
  at ff_hot and 17 mV at ff_hot_low, which raises the leak by up to 0.04 % of the cell current
  (about 0.7 LSB). The gate node's impedance falls there. The mirrored leak and the reference
  current into it differed by about 50 nA in an operating-point probe at ff_hot, which points at leakage, but this was not
  followed further. A cascode on the PMOS mirror or a second gain stage would be the next step.
- The leak ratio spans 0.062 to 0.158 %. The replica's current comes from a poly resistor, not from
  the reference loop, and at ss_cold it is 15 % below the array's density, which in moderate
  inversion lowers VSW by a few millivolts. Mismatch between the replica and the array was not
  simulated.

With the package (1 nH and 0.1 ohm a VDDS pin) the follower's drain sees the VDDS ripple that the
VDDS bank leaves. The follower and the bias resistor pass a part of it to VSW. The DC drop at 1 mA
adds about 0.1 mV. Neither was simulated here.

## The bleed at 1 mA (commit b98ba80)

In the sine bench of the CI run of 3be5b0c, VSW-VSSS fell 28 mV at tt and 35 mV at ss_hot over the
first 200 ns of the record and only then turned back (runs/signoff_ci.md). The follower carried
100 uA of bleed, in weak inversion, so the mean gate charge of a busy code (about 0.2 mA) came
out of its VGS at once, and the loop (crossover 0.1 to 0.25 MHz) took it back only over
microseconds. The OFF switches' leak rose with it and the output's amplitude drifted through the
record: the transistors' largest spur at tt, ss_cold and ss_hot was the bin beside the tone, which
the model does not hold (sfdr_gap_db 3.99 and 3.50 dB at ss_cold and ss_hot).

swref_load now also prints `sine_early_dip_mv`: VSW's lowest point over the first 250 ns of its
0.2 mA test sine, against its level just before. Two copies of commit 7de2e85, each with the bleed
widened and nothing else changed, were run beside the committed cell, each from its own tree after
`make build`:

    signoff sim benches/blocks.toml swref_load --corner CORNER --out build/sim_load_CORNER

| bleed (XRL1) | tt | ss_cold | ss_hot | ff_hot | ff_hot_low | ff_cold_high |
|---|---|---|---|---|---|---|
| 2 um x 22 um, about 100 uA (7de2e85) | 19.6 | 22.6 | 21.7 | 17.9 | not run | not run |
| 12 um x 22 um, about 0.6 mA | 6.9 | 8.7 | not run | not run | not run | not run |
| 20 um x 22 um, about 1 mA (kept) | 5.2 | 6.8 | 5.9 | 4.8 | 4.9 | 4.6 |

The figures are `sine_early_dip_mv` in mV. The 1 mA bleed was kept: the dip falls to a quarter,
for 1.1 mW at tt. The four swref benches were then run with it at the six corners, as in the
section "Runs" above (swref_leak not again, since the loop's target is the same replica ratio):

| figure | aim | tt | ss_cold | ss_hot | ff_hot | ff_hot_low | ff_cold_high |
|---|---|---|---|---|---|---|---|
| VSW, no load (V) | | 0.292 | 0.221 | 0.358 | 0.396 | 0.384 | 0.258 |
| step of 2 pC, 2 ns after its start (mV) | at most 10 | 3.6 | 8.0 | 3.3 | 2.9 | 2.9 | 3.8 |
| test sine, first 250 ns dip (mV) | | 5.2 | 6.8 | 5.9 | 4.8 | 4.9 | 4.6 |
| 0.2 mA test-sine load, mean shift (mV) | | -0.3 | -0.3 | -1.1 | -0.6 | -0.9 | -0.1 |
| 1 mA toggling load, mean shift (mV) | at most 10 | -0.7 | -0.0 | -3.2 | -3.6 | -4.7 | -0.3 |
| 1 mA toggling load, ripple peak to peak (mV) | | 4.1 | 9.6 | 5.2 | 3.3 | 3.7 | 4.1 |
| phase margin, 0 to 3.6 mA (degrees) | at least 45 | 82.8 to 83.4 | 82.8 to 83.0 | 84.5 to 87.3 | 87.9 to 90.1 | 90.2 to 93.2 | 81.6 to 82.1 |
| crossover, no load / 3.6 mA (MHz) | | 0.16 / 0.17 | 0.16 / 0.17 | 0.10 / 0.11 | 0.15 / 0.19 | 0.12 / 0.15 | 0.23 / 0.26 |
| DC loop gain, no load / 3.6 mA (dB) | | 39 / 34 | 50 / 47 | 36 / 24 | 21 / 17 | 19 / 15 | 39 / 35 |
| DC shift, 1 mA / 3.6 mA constant (mV) | | -0.4 / -1.4 | -0.1 / -0.3 | -0.8 / -3.3 | -3.4 / -10.7 | -4.1 / -12.8 | -0.4 / -1.1 |
| start-up, last time outside 10 mV of final (us) | within 5 | 2.38 | 2.35 | 3.86 | 2.55 | 3.18 | 1.69 |
| start-up overshoot (mV) | | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| standing power, no load (mW) | | 1.25 | 0.78 | 1.22 | 2.03 | 1.60 | 1.37 |

The DC loop gain is 3 to 6 dB lower than with 100 uA, but the follower's VGS moves less for the same
load, so the DC shifts at 3.6 mA fell from 13.7 and 16.8 mV to 10.7 and 12.8 mV at ff_hot and
ff_hot_low. Start-up takes up to 1.3 us longer (3.86 us at ss_hot), inside its 5 us aim. The
earlier aim of 0.3 mW of standing power at tt is given up for the follower's current: the analog
power at tt stays inside the 10 mW aimed at for the whole macro (below).

Whole-DAC sine with the 1 mA bleed, the same copy after `make build`:

    signoff sim signoff/dac.toml sine --corner CORNER --out build/sim_sine_CORNER

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sfdr_tran_dbc (largest spur, MHz) | 71.68 (105.5) | 69.41 (101.6) | 70.99 (101.6) | 69.63 (152.3) |
| the same in the CI run of 3be5b0c | 69.66 (46.9) | 67.64 (46.9) | 67.86 (54.7) | 69.84 (152.3) |
| sfdr_model_dbc | 68.92 | 71.62 | 71.36 | 71.50 |
| sfdr_gap_db | 2.76 | 2.21 | 0.37 | 1.87 |
| the same in the CI run of 3be5b0c | 0.71 | 3.99 | 3.50 | 1.66 |
| vsw_vsss_pp_mv | 4.35 | 3.46 | 5.96 | 5.97 |
| the same in the CI run of 3be5b0c | 23.1 | 16.2 | 30.5 | 29.4 |
| pa_mw | 8.75 | 7.08 | 7.62 | 14.17 |

The spurs beside the tone are gone at every corner; the transistors' largest spur is now the second
or third harmonic, as the model's is. sfdr_gap_db is within 3 dB at every corner. At tt the gap grew
from 0.71 to 2.76 dB because the transistors gained 2.0 dB and the model, whose block runs hold no
package and no decoupling, did not move; the model's figure at tt is the one that moves with the
solver's tolerance (runs/convergence.md). The step and glitch benches at ss_hot, the corners of the
largest settling and dip, read settle_ns 1.707 (1.715 in CI of 3be5b0c), pre_edge_lsb 32.6 (32.5),
glitch_pvs 0.0743 (0.0742) and com_dip_mv 47.7 (47.6). The analog power rises by 1.1 mW at tt and
1.8 mW at ff_hot, where it reads 14.17 mW; the power row is judged at tt.
