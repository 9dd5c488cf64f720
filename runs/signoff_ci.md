# Whole CI run with the extracted arrays

Commit 30310d2, cloned into an empty folder and run as CI runs it, with an empty HOME:

    git clone . /tmp/ci && cd /tmp/ci && HOME=$(mktemp -d) CI=true bash .ci/run

It built the cosimulation patterns, drew, extracted and merged both arrays, passed the 44
measurement tests, and ran `signoff run` on both configurations. Exit code 0, 1,551 s of wall time
on 8 cores. The lock check read N/A there because the clone had no shared/ beside it.
Figures labelled by reading spec/table.md, spec/values.csv and each run's log in
build/signoff/dac/spec of that clone.

## signoff/dac_array.toml: SIGNOFF PASS

DRC 0 and LVS match (608 devices, 139 ports) on dac_array and dac_array_eqf, pex on both, area
57,666 um^2 each. array_full_scale and array_eqf_full_scale met at every corner on the layout:
4.0026, 4.0143, 4.0275 and 3.9946 mA for dac_array and 4.0025, 4.0145, 4.0276 and 3.9945 mA for
dac_array_eqf at tt, ss_cold, ss_hot and ff_hot. Both planted faults
caught: the layout finger swap fails lvs, and the 1:1.05 turn-around fails array_full_scale.

## signoff/dac.toml: SIGNOFF OPEN

Open only for the rows of the model, the datapath bench and the flow (signoff/pending). The whole-DAC
benches simulate the extracted arrays; dac_ota, dac_gbias, dac_lbias, dac_latch and dac_clkdrv are
schematics (signoff labels the rows "met on the schematic" for that reason).

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| glitch | glitch_pvs (pV s) | <= 1.0 (stretch 0.5) | 0.148 | 0.200 | 0.165 | 0.121 |
| | reverse glitch (pV s) | | 0.132 | 0.174 | 0.143 | 0.113 |
| | peak_mv / energy_pvs | | 1.15 / 0.165 | 1.24 / 0.241 | 1.06 / 0.205 | 1.08 / 0.128 |
| | t_pd_ns | | 0.512 | 0.732 | 0.726 | 0.412 |
| | stagger on / off (ps) | | -1.7 / 1.9 | -6.0 / 3.4 | -3.9 / 2.7 | -0.3 / 1.7 |
| | gate crossing (V) | | 0.108 | 0.054 | 0.086 | 0.198 |
| glitch_equal_fingers | glitch_pvs, peak_mv, energy_pvs | reported | 0.111, 0.98, 0.130 | | | |
| settle | settle_ns | <= 2.0 | 1.590 | 1.620 | 1.675 | 1.597 |
| | start_up_ps / pre_edge_lsb | | 202 / 1.32 | 322 / 2.41 | 315 / 1.43 | 148 / 1.24 |
| full_scale | ifs_ma | 3.88 to 4.12 | 4.002 | 4.014 | 4.027 | 3.994 |
| sine | sfdr_tran_dbc (largest spur, MHz) | >= 55 | 67.86 (101.6) | 63.61 (101.6) | 67.27 (203.1) | 65.01 (152.3) |
| power | pa_mw | <= 14, tt | 11.93 | 9.90 | 9.97 | 14.60 |
| ramp | err_lsb | <= 0.5, tt | 0.040 | | | |
| bias_stability | pm_deg, -40 / 125 C | >= 60 | 71.5 / 83.2 | 79.0 / 86.5 | 79.0 / 86.5 | 65.5 / 79.6 |
| bias_startup | t_on_us, -40 / 125 C | <= 10 | 2.78 / 4.00 | 4.74 / 7.16 | 4.74 / 7.16 | 1.72 / 2.49 |

Verdict: every transistor row is met at every corner with the arrays extracted. pre_edge_lsb, which
no locked row holds, is above its 0.5 LSB aim at every corner (signoff/pending).

## CPU time

`make signoff` prints the user time of each whole run (signoff and every simulation it started).

| configuration | user CPU | wall, 8 cores |
|---|---|---|
| signoff/dac_array.toml | 96 s | 32 s |
| signoff/dac.toml | 8,336 s (139 min) | 1,486 s (24.8 min) |

Wall time of each run from its folder's first and last file: sine 1,064 to 1,188 s a corner, ramp
1,109 s, glitch 267 to 337 s, glitch_eqf 308 s, step 238 to 266 s, bias_loop under 2 s, startup 5 to
7 s (eight runs shared the eight cores). The whole sign-off exceeds the 120 CPU minutes aimed at, and
the sine and ramp runs exceed 15 minutes each; CI's 26 minutes are inside 30.

## Second whole run

Commit 9d43242 (the command benches' shared deck runner and the test clean-up after 30310d2), the
same command in a fresh clone with an empty HOME: exit code 0, 1,622 s of wall time, 44 tests
passed, SIGNOFF PASS on signoff/dac_array.toml and SIGNOFF OPEN on signoff/dac.toml with the same
open rows. Every figure in spec/values.csv equals the first run's. signoff/dac.toml took 8,348 s
of user CPU and 1,546 s of wall time.

## Third whole run, failed: commit 6df60a4

Commit 6df60a4 (the model, its bench and fault, the sine's model half, the datapath bench and flow),
the same command in a fresh clone with an empty HOME. Exit code 2 after 3,794 s of wall time. 88
tests passed, signoff/dac.toml's two planted faults were caught, and signoff/dac_array.toml ended
SIGNOFF PASS. signoff/dac.toml ended SIGNOFF FAIL: the sine runs at three of the four corners (45
minutes) and the ramp (30 minutes) hit their time-outs, so those rows were not measured. It took
21,395 s of user CPU in 3,653 s of wall time. A single-thread simulation outside CI shared the machine
for part of the run, and the model bench (twelve samples of about 180 s, each repeating the block runs
without mismatch), its planted fault (as much again) and the sine's model half had added about 80
CPU minutes to the 139 of the second run.

The CI of the same commit on the landing machine also failed, with exit code 2 after 3,039 s. The part
of its output on record shows `failed: spec` for signoff/dac.toml after 2,929 s of wall time and
16,337 s of user CPU, with the two planted faults caught; it does not show which row failed.

## Fourth whole run: commit 1f464bc

Commit 1f464bc (the model's runs without mismatch made once per corner, the ramp with 45 minutes),
the same command in a fresh clone with an empty HOME and nothing else running on the machine:

    git clone /work/main /tmp/ci && cd /tmp/ci && HOME=$(mktemp -d) CI=true bash .ci/run

Exit code 0 after 2,303 s of wall time on 8 cores. 95 tests passed. signoff/dac_array.toml ended
SIGNOFF PASS (DRC, LVS, pex, both full-scale rows, both faults) in 48 s. signoff/dac.toml ended
SIGNOFF PASS: 16 of 16 spec items and both planted faults (binary8_seven_units fails linearity,
column_thermometer_off_by_one fails datapath). The lock check read N/A because the clone had no
shared/ beside it. Figures labelled by reading spec/table.md, spec/values.csv and the run folders.

Every transistor row in spec/values.csv equals the first run's table above to its printed digits. The model
and datapath rows:

| row | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sfdr, samples 1 / 2 (dBc, at least 55) | 66.83 / 67.37 | 61.79 / 61.81 | 65.73 / 66.84 | 70.88 / 70.25 |
| linearity, samples 1 to 3 (%, at least 95) | 100, 100, 100 | | | |
| model_agreement (dB, at most 3) | 1.98 (sfdr_tran 67.86, sfdr_model 69.84) | | | |
| datapath failures / setup / hold (ns) / route / d_timing | 0 / 0.066 / 0.1118 / 0 / 0 | | | |

The sfdr figures equal runs/model.md. The stretch row sfdr_stretch is missed at ss_cold (61.79 and
61.81 dBc against 62). Signoff runs linearity at the typical corner, where its three samples are; the
other corners' samples print lin_yield_pct 100 too.

Each sine run's model half copied the runs without mismatch of the model bench's first sample at its
corner (corner_runs.txt in each run folder), as did the second and third model samples.

### CPU time

| configuration | user CPU | wall, 8 cores |
|---|---|---|
| signoff/dac_array.toml | 142 s | 48 s |
| signoff/dac.toml | 12,461 s (208 min) | 2,184 s (36.4 min) |

Wall time of each run from its folder's first and last file: sine 1,432 to 1,609 s a corner, ramp
1,490 s, glitch 376 to 454 s, glitch_eqf 413 s, step 340 to 384 s, model 139 to 214 s for the first
sample of a corner and 16 to 29 s for a later one once the first was done (the others waited for it),
flow 133 s, startup 8 to 10 s, bias_loop and logic under 2 s. The faults took 158 s after the rows.

Every run here took 25 to 50 % longer than the same run in the first whole run (glitch 267 to 337 s,
sine 1,064 to 1,188 s then), with the same decks and netlists. CI took 38 minutes against the 30
aimed at, the whole sign-off 208 CPU minutes against 120, and the sine and ramp runs 24 to 27 minutes
each against 15 (signoff/pending).

## Fifth whole run: commit 60d2cdb

Commit 60d2cdb (1f464bc with records and documents only: its CI record, the datasheet's sources
and the sixth cost attempt), the same command in a fresh clone with an empty HOME and nothing else
running. Exit code 0 after 2,481 s of wall time on 8 cores. 95 tests passed. signoff/dac_array.toml
ended SIGNOFF PASS in 56 s, and signoff/dac.toml ended SIGNOFF PASS (every spec item, both planted
faults) with 13,162 s of user CPU in 2,336 s of wall time. Every figure in spec/values.csv, and the
sine's pa_mw and spur at each corner, equal the fourth run's. Run folders: sine 1,523 to 1,710 s a
corner, ramp 1,594 s, glitch 373 to 485 s, step 354 to 375 s. CI took 41 minutes against the 30
aimed at (signoff/pending, simulation_cost).

## Sixth whole run: commit d57598f

Commit d57598f (60d2cdb's design with records and documents only: the seventh cost attempt and the
texts that cite it), in a fresh clone with an empty HOME, an otherwise empty environment and nothing
else running:

    git clone /work/main /tmp/ci && cd /tmp/ci && env -i PATH=$PATH HOME=$(mktemp -d) CI=true PDK_ROOT=/opt/pdk TERM=dumb bash .ci/run

Exit code 0 after 2,517 s of wall time on 8 cores. 95 tests passed in 52 s. signoff/dac_array.toml
ended SIGNOFF PASS in 45 s (130 s of user CPU). signoff/dac.toml ended SIGNOFF PASS, 16 of 16 spec
items and both planted faults, with 13,406 s of user CPU in 2,405 s of wall time; the faults took
210 s after the rows. Every figure in spec/values.csv equals the fourth and fifth runs', labelled by
reading the file. Run folders: sine 1,590 to 1,787 s a corner, ramp 1,654 s, glitch 370 to 459 s,
step 309 to 382 s. CI took 42 minutes against the 30 aimed at (signoff/pending, simulation_cost).

## CI of 3addf4e: the macro behind its package, the array with its wire resistance

Commit 3addf4e, cloned into an empty folder and run as CI runs it, with an empty HOME and nothing else
running on the machine (8 cores):

    git clone . /tmp/ci && cd /tmp/ci && HOME=$(mktemp -d) CI=true bash .ci/run

Exit code 0 in 37.0 minutes of wall time (2,221 s). It built the patterns, drew both arrays,
extracted them with resistance, merged them and compared the merged netlists with their schematics
in netgen (both "Circuits match uniquely"), passed 132 tests, and ran both configurations. The lock
check read N/A because the clone had no shared/ beside it. Figures labelled by reading
spec/table.md, spec/values.csv and each run's log in build/signoff of that clone.

### signoff/dac_array.toml: SIGNOFF PASS

DRC and LVS pass on both arrays, pex on Magic's RC extraction, and the three planted faults are
caught (finger swap by lvs, the grid removed and the 1:1.05 turn-around by array_full_scale).
542.7 s user CPU, 174 s wall.

| array | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| dac_array, ifs_ma | 3.9895 | 3.9999 | 4.0164 | 3.9827 |
| dac_array_eqf, ifs_ma | 3.9895 | 4.0001 | 4.0164 | 3.9826 |

### signoff/dac.toml: SIGNOFF OPEN

15 of 16 spec items met, both faults caught. The settle row is missed at every corner and stands in
signoff/pending (dac:spec:settle). Every whole-DAC bench has the package: two bond wires of 1 nH and
0.1 ohm on each of VDDA, VSSA, VDDS and VSSS, the loads and references on the board's ground.

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| glitch | glitch_pvs (pV s) | <= 1.0 | 0.147 | 0.199 | 0.166 | 0.121 |
| | reverse glitch (pV s) | | 0.133 | 0.177 | 0.146 | 0.115 |
| | peak_mv / energy_pvs | | 1.53 / 0.198 | 1.69 / 0.300 | 1.37 / 0.260 | 1.38 / 0.159 |
| | crossing_v / cell_current_min_pct | | 0.103 / 0.34 | 0.055 / 1.57 | 0.078 / 3.38 | 0.190 / 0.19 |
| | least cascode V_SD over the run (V) | | 0.395 | 0.202 | 0.262 | 0.617 |
| glitch_equal_fingers | glitch_pvs, peak_mv, energy_pvs | reported | 0.143, 1.47, 0.194 | | | |
| settle | settle_ns | <= 2.0 | 4.000 (missed) | 3.625 (missed) | 4.000 (missed) | 4.000 (missed) |
| | pre_edge_lsb | | 68.1 | 40.7 | 29.7 | 66.5 |
| full_scale | ifs_ma | 3.88 to 4.12 | 3.988 | 3.998 | 4.015 | 3.982 |
| sine | sfdr_tran_dbc (largest spur, MHz) | >= 55 | 68.47 (101.6) | 60.91 (101.6) | 66.98 (101.6) | 70.08 (152.3) |
| | fs_drift_pct | | 0.028 | 0.004 | 0.002 | 0.028 |
| power | pa_mw (VDDA and VDDS) | <= 14, tt | 12.04 | 9.89 | 9.97 | 16.49 |
| model_agreement | sfdr_gap_db (model dBc) | <= 3, tt | 1.59 (66.89) | 0.08 (60.83) | 1.16 (65.83) | 1.01 (71.09) |
| ramp | err_lsb | <= 0.5, tt | 0.062 | | | |
| bias_stability | pm_deg, worst of -40 and 125 C | >= 60 | 71.5 | 79.0 | 79.0 | 65.5 |
| bias_startup | t_on_us, worst of -40 and 125 C | <= 10 | 4.00 | 7.16 | 7.16 | 2.49 |
| sfdr | model sfdr_dbc, samples 1 and 2 | >= 55 (stretch 62) | 66.30, 67.53 | 60.50, 60.98 | 65.41, 66.82 | 71.71, 71.03 |
| linearity | lin_yield_pct, three samples | >= 95 | 100 | | | |
| datapath, setup, hold, route, D timing | | | 0, 0.066, 0.112, 0, 0 | | | |

Supply ripple, peak to peak in mV (step bench, full-scale steps / sine bench, 128 measured periods):

| corner | VDDA to board | VDDS-VSSS | VDDA-VSSA | VDDA-VSSS |
|---|---|---|---|---|
| tt | 397 / 126 | 25.5 / 10.5 | 5.5 / 2.7 | 13.3 / 5.2 |
| ss_cold | 215 / 65 | 20.6 / 8.0 | 4.7 / 2.0 | 13.0 / 4.8 |
| ss_hot | 158 / 51 | 24.1 / 8.6 | 6.4 / 2.5 | 14.1 / 4.5 |
| ff_hot | 544 / 170 | 31.7 / 13.2 | 6.9 / 3.0 | 14.4 / 5.6 |

Run times from each run folder's first and last file: sine 1,186 to 1,462 s a corner, ramp 1,207 s,
glitch 261 to 371 s, glitch_eqf 358 s, step 211 to 311 s.

### CPU time

| configuration | user CPU | wall, 8 cores |
|---|---|---|
| signoff/dac_array.toml | 543 s | 174 s |
| signoff/dac.toml | 10,151 s (169 min) | 1,902 s |
| whole CI (`time bash .ci/run`) | 10,842 s (181 min) | 2,221 s |

The same sign-off of signoff/dac.toml at commit 5172157 (ideal supplies, capacitance-only array) took
8,355 s of user CPU on this machine (runs/simulation_cost.md). The package and the RC array add
21.5 %, over the 15 % allowed; in signoff/pending (simulation_cost).

## CI of de964be: stand-in output cells, repeatable array extraction

Commit de964be, cloned into an empty folder and run as CI runs it, with an empty HOME (8 cores). One
single-thread hand simulation (the supply-order run, runs/supply_order.md) shared the machine
throughout.

    git clone . /tmp/ci && cd /tmp/ci && HOME=$(mktemp -d) CI=true bash .ci/run

Exit code 0 in 43.1 minutes of wall time (2,587 s, 12,224 s of user CPU). `make extracted` wrote the
arrays' RC netlists in the fixed folder, its second extraction of dac_array matched the first, and
the merged netlists were the same files as in /work/main (md5 75142feb extracted, d7a9731e merged).
132 tests passed. Figures labelled by reading spec/table.md, spec/values.csv and each run's log in
build/signoff of that clone.

### signoff/dac_array.toml: SIGNOFF PASS

DRC, LVS, pex and the three planted faults as before. 662.5 s user CPU, 206 s wall. The full-scale
currents equal those of 3addf4e to 0.1 uA (dac_array 3.9895, 3.9999, 4.0164 and 3.9827 mA).

### signoff/dac.toml: SIGNOFF OPEN

15 of 16 spec items met, both faults caught; settle is missed at every corner and stands in
signoff/pending. 11,298.8 s user CPU (188 minutes), 2,138 s wall.

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| glitch | glitch_pvs (pV s) | <= 1.0 | 0.145 | 0.198 | 0.166 | 0.121 |
| | reverse glitch (pV s) | | 0.133 | 0.177 | 0.146 | 0.114 |
| | peak_mv / energy_pvs | | 1.43 / 0.207 | 1.68 / 0.302 | 1.36 / 0.256 | 1.20 / 0.159 |
| | crossing_v / cell_current_min_pct | | 0.111 / 0.61 | 0.055 / 1.14 | 0.083 / 4.35 | 0.187 / 0.15 |
| glitch_equal_fingers | glitch_pvs, peak_mv, energy_pvs | reported | 0.154, 1.42, 0.205 | | | |
| settle | settle_ns (up / down) | <= 2.0 | 3.791 / 3.952 (missed) | 3.310 / 3.625 (missed) | 3.922 / 4.000 (missed) | 3.851 / 4.000 (missed) |
| | pre_edge_lsb | | 66.6 | 48.4 | 37.6 | 58.5 |
| full_scale | ifs_ma | 3.88 to 4.12 | 3.988 | 3.998 | 4.015 | 3.982 |
| sine | sfdr_tran_dbc (largest spur, MHz) | >= 55 | 68.80 (203.1) | 63.91 (101.6) | 67.80 (203.1) | 69.71 (152.3) |
| | fs_drift_pct | | 0.028 | 0.002 | 0.002 | 0.027 |
| power | pa_mw (VDDA and VDDS) | <= 14, tt | 12.04 | 9.89 | 9.97 | 16.49 |
| model_agreement | sfdr_gap_db (model dBc) | <= 3, tt | 2.59 (66.21) | 3.43 (60.48) | 2.25 (65.55) | 1.38 (71.09) |
| ramp | err_lsb | <= 0.5, tt | 0.055 | | | |
| bias_stability | pm_deg, worst of -40 and 125 C | >= 60 | 71.5 | 79.0 | 79.0 | 65.5 |
| bias_startup | t_on_us, worst of -40 and 125 C | <= 10 | 4.00 | 7.16 | 7.16 | 2.49 |
| sfdr | model sfdr_dbc, samples 1 and 2 | >= 55 (stretch 62) | 65.67, 66.80 | 60.16, 60.62 | 65.14, 66.52 | 71.71, 71.03 |
| linearity | lin_yield_pct, three samples | >= 95 | 100 | | | |
| datapath, setup, hold, route, D timing | | | 0, 0.066, 0.112, 0, 0 | | | |

The third model sample at tt read 70.54 dBc; unit sigma 1.19 to 1.39 % at tt, 1.40 to 1.56 % at
ss_cold, 1.10 to 1.22 % at ss_hot and 1.12 to 1.24 % at ff_hot.

Supply ripple, peak to peak in mV (step bench, full-scale steps / sine bench):

| corner | VDDA to board | VDDS-VSSS | VDDA-VSSA | VDDA-VSSS |
|---|---|---|---|---|
| tt | 392 / 121 | 25.5 / 10.5 | 5.5 / 2.6 | 13.2 / 5.1 |
| ss_cold | 213 / 65 | 20.6 / 8.0 | 4.8 / 1.9 | 12.7 / 4.7 |
| ss_hot | 163 / 50 | 24.1 / 8.6 | 6.4 / 2.4 | 14.0 / 4.5 |
| ff_hot | 540 / 170 | 31.7 / 13.2 | 6.9 / 2.9 | 14.5 / 5.6 |

Against 3addf4e, the figures moved by the array's netlist (a new, now repeatable extraction,
runs/extraction_repeat.md) and by the stand-in output cells (runs/data_source.md). The model gap at
tt went from 1.59 to 2.59 dB, within its 3 dB; at ss_cold, which no row judges, it is 3.43 dB. The
equal-finger glitch now reads higher than the multi-finger one (0.154 against 0.145 pV s), the
reverse of 3addf4e's 0.143 against 0.147. The spread between builds in runs/extraction_repeat.md is
of the same size as either difference.

Verdict: CI green. signoff/dac_array.toml signed off; signoff/dac.toml open on settling.

## CI of cb6c320

Commit cb6c320 (the power-up measure's LSB fixed), cloned and run as above with the machine to
itself: exit code 0, 2259.58 wall for the whole CI, 132 tests passed. signoff/dac_array.toml SIGNOFF PASS
(504.0 s user CPU); signoff/dac.toml SIGNOFF OPEN on settle alone, as for de964be, with 10,125.6 s
of user CPU (169 minutes) in 1,937 s wall. No bench or cell changed from de964be, so its figures are
those above. Verdict: CI green.

## CI of 79fcef1

Commit 79fcef1 (the fixed-folder extraction taking its turn with flock; power-up and supply-order
decks at a 20 ps step), cloned and run as above while four hand simulations (runs/powerup.md,
runs/supply_order.md) shared the machine:

    rm -rf /tmp/ci && git clone -q /work/main /tmp/ci && cd /tmp/ci && HOME=$(mktemp -d) CI=true bash .ci/run

Exit code 0 in 44.4 minutes of wall time, 132 tests passed. The merged array netlist has the md5 of
de964be's (d7a9731e). signoff/dac_array.toml SIGNOFF PASS (568.4 s user CPU); signoff/dac.toml
SIGNOFF OPEN on settle alone, 15 of 16 rows and both faults passed, with 9,900.8 s of user CPU (165
minutes) in 2,277 s wall. Every figure in spec/values.csv equals that of de964be above. Verdict: CI
green.

## CI of 2a87399

Commit 2a87399 (the glitch bench's least current of the 1 LSB cell and common-node dips, the step
bench's pre-edge net area), cloned and run as above while three or four hand simulations shared the
machine: exit code 0 in 39.9 minutes of wall time, 140 tests passed. The merged array netlist has
the md5 of de964be's (d7a9731e). signoff/dac_array.toml SIGNOFF PASS (466.3 s user CPU);
signoff/dac.toml SIGNOFF OPEN on settle alone, 15 of 16 rows and both faults passed, with 9,449.0 s
of user CPU (157 minutes) in 2,056 s wall. Every figure in spec/values.csv equals that of 79fcef1.
The new figures at every corner are in runs/switch_conduction.md. Verdict: CI green.

## CI of 2eae79b: the low-swing switch drive

Commit 2eae79b (the switch OFF level from dac_swref, the 22-MOS register, every bench on VSW; the
circuits are those of 75c7147), cloned into an empty folder and run as CI runs it, with an empty
HOME, on 8 cores:

    git clone -q /work/main /tmp/ci && cd /tmp/ci && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run

Two single-thread convergence sines (which the sign-off's 45-minute time-out stopped, see
runs/convergence.md), three minutes of a hand glitch run and one hand step run at ss_hot shared the
machine. Exit code 0 in 44.8 minutes of wall time (11,711 s of user CPU for the whole CI). `make
extracted` matched every merged netlist with its schematic in netgen; 140 tests passed. Figures
labelled by reading spec/values.csv and each run's post.log, sine.log and model logs in
build/signoff of that clone.

### signoff/dac_array.toml: SIGNOFF PASS

DRC, LVS, pex, the three spec rows and the three planted faults passed; 536.6 s user CPU, 176 s wall.

### signoff/dac.toml: SIGNOFF OPEN

15 of 16 spec items met, both faults caught. settle is missed at ss_hot alone (2.103 ns against 2.0)
and stands in signoff/pending. 10,931.1 s user CPU (182 minutes) and 47.2 s system, 2,277 s wall.

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| glitch | glitch_pvs (pV s) | <= 1.0 | 0.0517 | 0.0604 | 0.0743 | 0.0500 |
| | reverse glitch (pV s) | | 0.0408 | 0.0336 | 0.0549 | 0.0430 |
| | peak_mv / energy_pvs | | 0.603 / 0.0814 | 0.524 / 0.1037 | 0.636 / 0.1464 | 0.682 / 0.0791 |
| | cell 31 least current (%) / common-node dip (mV) | aim >= 50 / <= 50 | 74.9 / 43.1 | 86.4 / 32.9 | 76.6 / 47.8 | 59.4 / 49.0 |
| | 1 LSB cell least current (%) / dip (mV) | aim >= 50 / <= 50 | 86.0 / 20.8 | 85.9 / 17.7 | 86.2 / 24.2 | 75.4 / 21.9 |
| | crossing_v (V) | | 0.0072 | 0.0038 | 0.0095 | 0.0351 |
| glitch_equal_fingers | glitch, reverse, peak, energy | reported | 0.0618, 0.0508, 0.596, 0.0906 | | | |
| settle | settle_ns (up / down) | <= 2.0 | 1.776 / 1.862 | 1.738 / 1.752 | 2.103 / 2.082 (missed) | 1.756 / 1.837 |
| | settle_clk_ns (from the CLK edge) | | 1.862 | 1.892 | 2.103 | 1.837 |
| | pre_edge_lsb / net area (pV s) | | 56.3 / 0.079 | 38.3 / 0.093 | 32.8 / 0.128 | 52.1 / 0.081 |
| | ioutn_at_fs_ua (leak of the OFF switches at full scale) | | 4.27 | 8.78 | 4.99 | 3.08 |
| full_scale | ifs_ma | 3.88 to 4.12 | 3.988 | 3.999 | 4.015 | 3.981 |
| sine | sfdr_tran_dbc (largest spur, MHz) | >= 55 | 69.93 (46.9) | 68.10 (46.9) | 67.97 (46.9) | 70.88 (152.3) |
| | fs_drift_pct | | 0.005 | 0.001 | 0.001 | 0.007 |
| power | pa_mw (VDDA and VDDS) | <= 14, tt | 7.48 | 6.39 | 6.47 | 10.43 |
| model_agreement | sfdr_gap_db (model dBc, its spur MHz) | <= 3, tt | 0.98 (68.95, 101.6) | 3.53 (71.63, 105.5) | 3.39 (71.36, 105.5) | 0.62 (71.50, 105.5) |
| ramp | err_lsb | <= 0.5, tt | 0.067 | | | |
| bias_stability | pm_deg, worst of -40 and 125 C | >= 60 | 71.5 | 79.0 | 79.0 | 65.5 |
| bias_startup | t_on_us, worst of -40 and 125 C | <= 10 | 4.00 | 7.16 | 7.16 | 2.49 |
| sfdr | model sfdr_dbc, samples 1 and 2 | >= 55 (stretch 62) | 68.06, 69.53 | 72.13, 71.51 | 71.38, 71.31 | 72.15, 71.44 |
| linearity | lin_yield_pct, three samples | >= 95 | 100 | | | |
| datapath, setup, hold, route, D timing | | | 0, 0.066, 0.112, 0, 0 | | | |

The third model sample at tt read 70.91 dBc; unit sigma 1.19 to 1.39 % at tt, 1.39 to 1.55 % at
ss_cold, 1.10 to 1.22 % at ss_hot and 1.12 to 1.24 % at ff_hot; linearity 100 % in every sample.

Supply ripple, peak to peak in mV (step bench, full-scale steps / sine bench):

| corner | VDDA to board | VDDS-VSSS | VDDA-VSSA | VDDA-VSSS | VSW-VSSS |
|---|---|---|---|---|---|
| tt | 223 / 65 | 6.6 / 3.0 | 4.0 / 1.6 | 7.1 / 2.3 | 7.3 / 23.0 |
| ss_cold | 134 / 43 | 5.0 / 2.4 | 3.1 / 1.2 | 5.7 / 1.8 | 12.6 / 16.1 |
| ss_hot | 133 / 41 | 6.3 / 2.6 | 3.8 / 1.4 | 7.2 / 2.1 | 7.2 / 30.5 |
| ff_hot | 248 / 77 | 8.5 / 3.8 | 4.3 / 1.8 | 7.7 / 2.5 | 8.1 / 29.3 |

Against de964be: the glitch fell from 0.121 to 0.198 pV s to 0.050 to 0.074, the cells no longer cut
off (least current 59 to 86 % against 0.15 to 4.35 %), settling from 3.6 to 4.0 ns to 1.75 to 2.10 ns,
the analog power at tt from 12.04 to 7.48 mW, and the register supply's ripple on full-scale steps
from 20.6 to 31.7 mV to 5.0 to 8.5 mV. The pre-edge deviation is still 33 to 56 LSB.

The transistors' largest spur at tt, ss_cold and ss_hot is now at 46.9 MHz, the bin beside the
50.78 MHz tone. In the sine record VSW-VSSS falls from 293 mV (its value with the code held, from the
.ic) to 265 mV at tt over the first 200 ns and then turns back up, and from 359 to 324 mV at ss_hot:
the sine's gate charge loads the follower of dac_swref, whose loop corrects it only over microseconds.
The OFF switches' leak rises as VSW falls, so the output's amplitude drifts through the 256 ns
window, which puts power in the neighbouring bins. The model holds no such drift, and its largest
spur is near the second harmonic (101.6 to 105.5 MHz). No run has yet shown how much of the 3.4 to
3.5 dB gap at ss_cold and ss_hot the drift makes.

Verdict: CI green. signoff/dac_array.toml signed off; signoff/dac.toml open on settle at ss_hot.

## CI of 3be5b0c: the added VDDS and VDDA-VSSS banks

Commit 3be5b0c (a second dac_decap_vdds and three dac_decap_vdda on VDDA-VSSS, runs/settle_vsss.md),
cloned and run as above, with the two convergence sines of runs/convergence.md sharing the machine
for the first half. .ci/run exited with status 2 after 40.0 minutes of wall time (10,907 s of user
CPU), 140 tests passed.

signoff/dac_array.toml: SIGNOFF PASS, 575.5 s user CPU, 198 s wall.

signoff/dac.toml: SIGNOFF FAIL. Every one of the 16 spec rows was met at every corner and both
faults were caught. The failing item was signoff/pending itself: its row dac:spec:settle named a row
that no longer fails ("nothing fails under the pending row dac:spec:settle: remove the row"). The
row was removed in the next commit. 10,118.6 s user CPU (169 minutes), 41.5 s system, 1,991 s wall.

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| glitch | glitch_pvs (pV s) | <= 1.0 | 0.0512 | 0.0601 | 0.0742 | 0.0497 |
| | reverse glitch (pV s) | | 0.0407 | 0.0338 | 0.0551 | 0.0432 |
| | peak_mv / energy_pvs | | 0.603 / 0.0808 | 0.521 / 0.1033 | 0.638 / 0.1461 | 0.687 / 0.0790 |
| | cell 31 least current (%) / dip (mV) | aim >= 50 / <= 50 | 75.4 / 43.0 | 86.0 / 32.9 | 76.5 / 47.6 | 59.5 / 48.9 |
| | 1 LSB cell least current (%) / dip (mV) | aim >= 50 / <= 50 | 85.9 / 20.8 | 85.9 / 17.6 | 86.2 / 24.2 | 75.3 / 22.0 |
| glitch_equal_fingers | glitch, reverse, peak, energy | reported | 0.0613, 0.0507, 0.600, 0.0894 | | | |
| settle | settle_ns (up / down) | <= 2.0 | 1.420 / 1.242 | 1.187 / 1.084 | 1.715 / 1.652 | 1.425 / 1.233 |
| | settle_clk_ns (up / down) | | 1.581 / 1.415 | 1.433 / 1.364 | 1.969 / 1.917 | 1.546 / 1.350 |
| | pre_edge_lsb / net area (pV s) | | 54.3 / 0.032 | 39.3 / 0.022 | 32.5 / 0.034 | 54.7 / 0.026 |
| | ioutn_at_fs_ua | | 4.31 | 8.85 | 4.99 | 3.15 |
| full_scale | ifs_ma | 3.88 to 4.12 | 3.988 | 3.998 | 4.015 | 3.981 |
| sine | sfdr_tran_dbc (largest spur, MHz) | >= 55 | 69.66 (46.9) | 67.64 (46.9) | 67.86 (54.7) | 69.84 (152.3) |
| | fs_drift_pct | | 0.006 | 0.001 | 0.001 | 0.009 |
| power | pa_mw (VDDA and VDDS) | <= 14, tt | 7.63 | 6.40 | 6.50 | 12.35 |
| model_agreement | sfdr_gap_db (model dBc) | <= 3, tt | 0.71 (68.95) | 3.99 (71.63) | 3.50 (71.36) | 1.66 (71.50) |
| ramp | err_lsb | <= 0.5, tt | 0.058 | | | |
| bias_stability, bias_startup | as 2eae79b | | 71.5 deg, 4.00 us | 79.0, 7.16 | 79.0, 7.16 | 65.5, 2.49 |
| sfdr | model sfdr_dbc, samples 1 and 2 | >= 55 (stretch 62) | 68.06, 69.53 | 72.13, 71.51 | 71.38, 71.31 | 72.15, 71.44 |
| linearity | lin_yield_pct, three samples | >= 95 | 100 | | | |
| datapath, setup, hold, route, D timing | | | 0, 0.066, 0.112, 0, 0 | | | |

The model figures equal those of 2eae79b, because the model's block runs do not include the
decoupling. The third model sample at tt read 70.91 dBc.

Supply ripple, peak to peak in mV (step bench, full-scale steps / sine bench):

| corner | VDDA to board | VDDS-VSSS | VDDA-VSSA | VDDA-VSSS | VSW-VSSS |
|---|---|---|---|---|---|
| tt | 221 / 66 | 3.3 / 1.5 | 4.1 / 1.5 | 2.4 / 0.9 | 7.3 / 23.1 |
| ss_cold | 134 / 42 | 2.6 / 1.2 | 3.1 / 1.2 | 2.0 / 0.8 | 12.7 / 16.2 |
| ss_hot | 134 / 41 | 3.0 / 1.3 | 3.5 / 1.5 | 2.4 / 0.9 | 7.2 / 30.5 |
| ff_hot | 247 / 78 | 4.2 / 1.9 | 4.5 / 1.6 | 2.7 / 1.1 | 8.1 / 29.4 |

Against 2eae79b the extra banks halved the VDDS-VSSS ripple and took VDDA-VSSS to a third, and the
analog power at tt rose by 0.15 mW (gate leakage of the banks; 1.9 mW at ff_hot). Verdict: CI
failed on the stale pending row; every row met.

## CI of 5b1829d: SIGNOFF PASS on both configurations

Commit 5b1829d (3be5b0c with the settling and switch-conduction rows taken out of signoff/pending and
the new open items added; no circuit, bench or measure changed), cloned into an empty folder and run
as CI runs it with an empty HOME, pinned to cores 2 to 7 because the two-core run below held cores 0
and 1 at the same time:

    git clone -q /work/main /tmp/ci3 && cd /tmp/ci3 && HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 2-7 bash .ci/run

Exit code 0 in 43.2 minutes of wall time on six cores (11,320 s of user CPU for the whole CI), 140
tests passed.

- signoff/dac_array.toml: SIGNOFF PASS, 537.6 s user CPU, 178 s wall.
- signoff/dac.toml: SIGNOFF PASS, 16 of 16 spec items and both faults; 10,550.6 s user CPU (176
  minutes), 44.8 s system, 2,186 s wall.

Every figure in spec/values.csv equals that of 3be5b0c above (compared with diff). The CPU of the
sign-off of dac.toml in the last three runs is 10,931 s (2eae79b), 10,119 s (3be5b0c) and 10,551 s
(5b1829d), 169 to 182 minutes against the 120 aimed at, and 10 to 29 % over the measures of commit
5172157 on this machine (9,184 and 8,475 s, runs/simulation_cost.md).

Verdict: CI green. Both configurations signed off.

## Two-core run of 5b1829d

The whole CI of commit 5b1829d in its own clean clone, pinned to cores 0 and 1, started at the same
time as the six-core run above, which held cores 2 to 7 for its first 43 minutes:

    git clone -q /work/main /tmp/ci2c && cd /tmp/ci2c && HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run

Exit code 0 in 100.1 minutes of wall time (11,192 s of user CPU), 140 tests passed.
signoff/dac_array.toml: SIGNOFF PASS, 528.8 s user CPU, 311 s wall. signoff/dac.toml: SIGNOFF PASS,
10,442.1 s user CPU, 5,476 s wall (91.3 minutes); every figure in spec/values.csv equals that of
3be5b0c. Against the 70 minutes aimed at for CI on two cores this is 30 minutes over; the sign-off
of dac.toml alone takes 91 minutes there. Verdict: CI green on two cores; the two-core time is
missed and stands in signoff/pending (simulation_cost).

## CI of b98ba80: the 1 mA bleed of dac_swref

Commit b98ba80 (the follower's bleed of dac_swref from 100 uA to 1 mA, runs/swref.md), cloned into
an empty folder and run as CI runs it, with an empty HOME, on 8 cores:

    git clone -q /work/main /tmp/x && cd /tmp/x && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run

The reference sines of runs/convergence.md shared the machine (tt for the first 15 minutes, ss_cold
throughout), and scratch model plays ran beside it. Exit code 0 in 42.2 minutes of wall time
(11,044 s of user CPU for the whole CI), 140 tests passed. Figures labelled by reading each run's
post.log and command.log and spec/values.csv in build/signoff of that clone.

- signoff/dac_array.toml: SIGNOFF PASS, 589.3 s user CPU, 197 s wall.
- signoff/dac.toml: SIGNOFF PASS, 16 of 16 spec items and both faults; 10,231.2 s user CPU (171
  minutes), 42.1 s system, 2,113 s wall.

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| glitch | glitch_pvs (pV s) | <= 1.0 | 0.0514 | 0.0604 | 0.0743 | 0.0491 |
| | reverse glitch (pV s) | | 0.0411 | 0.0346 | 0.0553 | 0.0427 |
| | peak_mv / energy_pvs | | 0.609 / 0.0811 | 0.531 / 0.1057 | 0.639 / 0.1463 | 0.681 / 0.0783 |
| | cell 31 least current (%) / dip (mV) | aim >= 50 / <= 50 | 74.9 / 43.2 | 85.0 / 33.2 | 76.4 / 47.7 | 60.2 / 48.5 |
| | 1 LSB cell least current (%) / dip (mV) | aim >= 50 / <= 50 | 85.8 / 20.9 | 85.7 / 17.9 | 86.1 / 24.2 | 75.5 / 21.8 |
| glitch_equal_fingers | glitch, reverse, peak, energy | reported | 0.0508, 0.0406, 0.578, 0.0804 | | | |
| settle | settle_ns (up / down) | <= 2.0 | 1.416 / 1.240 | 1.121 / 1.067 | 1.707 / 1.618 | 1.408 / 1.229 |
| | settle_clk_ns (up / down) | | 1.576 / 1.413 | 1.367 / 1.346 | 1.961 / 1.883 | 1.529 / 1.346 |
| | pre_edge_lsb / net area (pV s) | | 55.2 / 0.031 | 39.4 / 0.029 | 32.6 / 0.031 | 54.0 / 0.025 |
| | ioutn_at_fs_ua | | 4.26 | 7.66 | 5.02 | 3.52 |
| full_scale | ifs_ma | 3.88 to 4.12 | 3.988 | 3.999 | 4.015 | 3.981 |
| sine | sfdr_tran_dbc (largest spur, MHz) | >= 55 | 71.68 (105.5) | 69.41 (101.6) | 70.99 (101.6) | 69.63 (152.3) |
| | fs_drift_pct | | 0.007 | 0.001 | 0.001 | 0.010 |
| power | pa_mw (VDDA and VDDS) | <= 14, tt | 8.75 | 7.08 | 7.62 | 14.17 |
| model_agreement | sfdr_gap_db (model dBc, its spur MHz) | <= 3, tt | 2.76 (68.92, 101.6) | 2.21 (71.62, 105.5) | 0.37 (71.35, 105.5) | 1.87 (71.50, 105.5) |
| ramp | err_lsb | <= 0.5, tt | 0.031 | | | |
| bias_stability, bias_startup | as 3be5b0c | | 71.5 deg, 4.00 us | 79.0, 7.16 | 79.0, 7.16 | 65.5, 2.49 |
| sfdr | model sfdr_dbc, samples 1 and 2 | >= 55 (stretch 62) | 68.04, 69.51 | 72.14, 71.50 | 71.56, 71.31 | 72.16, 71.45 |
| linearity | lin_yield_pct, three samples | >= 95 | 100 | | | |
| datapath, setup, hold, route, D timing | | | 0, 0.066, 0.112, 0, 0 | | | |

Supply ripple, peak to peak in mV (step bench, full-scale steps / sine bench):

| corner | VDDA to board | VDDS-VSSS | VDDA-VSSA | VDDA-VSSS | VSW-VSSS |
|---|---|---|---|---|---|
| tt | 221 / 66 | 3.3 / 1.5 | 4.1 / 1.4 | 2.4 / 0.9 | 5.6 / 4.3 |
| ss_cold | 135 / 42 | 2.6 / 1.2 | 3.1 / 1.2 | 2.0 / 0.8 | 7.9 / 3.5 |
| ss_hot | 134 / 41 | 3.0 / 1.3 | 3.5 / 1.5 | 2.4 / 0.9 | 5.7 / 6.0 |
| ff_hot | 248 / 78 | 4.1 / 1.9 | 4.5 / 1.6 | 2.7 / 1.1 | 6.4 / 6.0 |

Against 3be5b0c: VSW-VSSS in the sine fell from 16 to 31 mV to 3.5 to 6.0 mV, the spurs beside the
tone are gone, and the transistors' SFDR rose by 2.0, 1.8 and 3.1 dB at tt, ss_cold and ss_hot.
sfdr_gap_db is within 3 dB at every corner, but at tt it grew from 0.71 to 2.76 dB, because the
model did not move. The equal-finger glitch at tt fell from 0.0613 to 0.0508 pV s, now below the
multi-finger array's 0.0514. The ramp's error fell from 0.058 to 0.031 LSB. The analog power rose
by 1.1 mW at tt and 1.8 mW at ff_hot. Glitch, settling and pre-edge figures moved by less than 0.01
pV s, at most 0.07 ns and less than 1 LSB.

Verdict: CI green. Both configurations signed off.

## CI of 47daef7: the model's edges and the sine at a 20 ps largest step

Commit 47daef7 (the model's flips as measured ramps, runs/convergence.md, and the sine bench at a
20 ps largest step, after the circuits of b98ba80), cloned into an empty folder and run as CI runs it,
with an empty HOME, on 8 cores:

    git clone -q /work/main /tmp/y && cd /tmp/y && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run

The machine was shared for the whole run: three single-thread power-up runs throughout
(runs/powerup.md), two hand step runs for 15 minutes (runs/settle_vsss.md), and in the last 15
minutes four hand glitch_eqf runs and two hand sine runs. Exit code 0 in 52.4 minutes of wall time
(12,388 s of user CPU for the whole CI), 148 tests passed. Figures labelled by reading each run's
post.log and command.log and spec/values.csv in build/signoff of that clone.

- signoff/dac_array.toml: SIGNOFF PASS, 597.3 s user CPU, 197 s wall.
- signoff/dac.toml: SIGNOFF PASS, 16 of 16 spec items and both faults; 11,544.4 s user CPU (192
  minutes), 49.7 s system, 2,709 s wall.

Every figure of the glitch, step, ramp and bias rows equals that of the CI of b98ba80 to the printed
digits, except glitch_eqf (below). The sine bench now runs at a 20 ps largest step, so its figures
moved (71.68, 69.41, 70.99 and 69.63 dBc before), and the model has its edges:

| corner | sfdr_tran_dbc (spur) | sfdr_model_dbc (spur) | sfdr_gap_db | pa_mw | VSW-VSSS in the sine (mV pp) |
|---|---|---|---|---|---|
| tt | 71.59 (105.5 MHz) | 71.53 (105.5 MHz) | 0.06 | 8.75 | 4.3 |
| ss_cold | 71.13 (152.3 MHz) | 69.16 (101.6 MHz) | 1.97 | 7.08 | 3.4 |
| ss_hot | 70.78 (101.6 MHz) | 71.51 (105.5 MHz) | 0.73 | 7.62 | 6.0 |
| ff_hot | 69.24 (152.3 MHz) | 71.53 (105.5 MHz) | 2.28 | 14.17 | 5.9 |

The model's SFDR over two mismatch samples: 72.13 and 71.44 dBc at tt, 68.05 and 69.44 at ss_cold,
72.15 and 71.47 at ss_hot, 72.18 and 71.47 at ff_hot; linearity yield 100 % in three samples.
Glitch at tt, ss_cold, ss_hot and ff_hot: 0.0514, 0.0604, 0.0743 and 0.0491 pV s; settling 1.416,
1.121, 1.707 and 1.408 ns; pre-edge deviation 55.2, 39.4, 32.6 and 54.0 LSB (net areas 0.031,
0.029, 0.031 and 0.025 pV s); full scale 3.988, 3.999, 4.015 and 3.981 mA; the ramp 0.031 LSB.

glitch_eqf at tt read 0.0614 pV s (reverse 0.0510, peak 0.602 mV, energy 0.0903 pV s) against
0.0508 in the CI of b98ba80 on the same circuits, and against 0.0613 in the CI of 3be5b0c. The
extraction of dac_array_eqf repeats: two more extractions in the fixed folder on a copy gave the
same file as this clone (md5 b42bc8c9, 22,390 capacitors). The b98ba80 figures of the equal-finger
array are therefore not repeated by this run; see runs/glitch_fingers.md.

Against the CI of b98ba80 the dac.toml sign-off took 1,313 s more user CPU (11,544 against 10,231 s),
from the sine's 20 ps largest step and the shared machine. Verdict: CI green; both configurations
signed off. sfdr_gap_db is within 3 dB at every corner.

## CI of 445a652: the trapezoidal rule

Commit 445a652 (signoff/dac.toml's options `method=trap reltol=1e-3 chgtol=1e-13 klu` in place of
`method=gear reltol=1e-3 klu`, runs/simulation_cost.md attempt 10; no circuit changed since 47daef7),
cloned into an empty folder and run as CI runs it, with an empty HOME, on 8 cores:

    git clone -q /work/main /tmp/z && cd /tmp/z && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run

Two single-thread power-up runs (runs/powerup.md) shared the machine throughout. Exit code 0 in 40.6
minutes of wall time (10,304 s of user CPU for the whole CI), 148 tests passed. Figures labelled by
reading each run's post.log and command.log and spec/values.csv in build/signoff of that clone.

- signoff/dac_array.toml: SIGNOFF PASS, 702.6 s user CPU, 235 s wall.
- signoff/dac.toml: SIGNOFF PASS, 16 of 16 spec items and both faults; 9,317.1 s user CPU (155
  minutes), 47.3 s system, 1,928 s wall.

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| glitch | glitch_pvs (pV s) | <= 1.0 | 0.0517 | 0.0612 | 0.0751 | 0.0495 |
| | reverse glitch (pV s) | | 0.0414 | 0.0352 | 0.0558 | 0.0428 |
| | peak_mv / energy_pvs | | 0.642 / 0.0757 | 0.551 / 0.1052 | 0.655 / 0.1487 | 0.702 / 0.0744 |
| | cell 31 least current (%) / dip (mV) | aim >= 50 / <= 50 | 75.3 / 44.5 | 85.2 / 33.5 | 77.0 / 48.9 | 60.1 / 50.006 |
| | 1 LSB cell least current (%) / dip (mV) | aim >= 50 / <= 50 | 83.8 / 21.0 | 84.6 / 18.3 | 85.7 / 24.6 | 74.4 / 22.4 |
| glitch_equal_fingers | glitch, reverse, peak, energy | reported | 0.0618, 0.0515, 0.644, 0.0805 | | | |
| settle | settle_ns (up / down) | <= 2.0 | 1.311 / 1.192 | 1.106 / 1.066 | 1.688 / 1.614 | 1.425 / 1.294 |
| | settle_clk_ns (up / down) | | 1.469 / 1.363 | 1.346 / 1.341 | 1.940 / 1.880 | 1.541 / 1.405 |
| | pre_edge_lsb / net area (pV s) | | 57.6 / 0.029 | 42.1 / 0.030 | 34.4 / 0.035 | 57.3 / 0.026 |
| full_scale | ifs_ma | 3.88 to 4.12 | 3.988 | 3.999 | 4.015 | 3.981 |
| sine | sfdr_tran_dbc (largest spur, MHz) | >= 55 | 71.64 (105.5) | 71.59 (152.3) | 70.73 (101.6) | 69.16 (152.3) |
| power | pa_mw (VDDA and VDDS) | <= 14, tt | 8.75 | 7.08 | 7.62 | 14.20 |
| model_agreement | sfdr_gap_db (model dBc, its spur MHz) | <= 3, tt | 0.11 (71.53, 105.5) | 1.38 (70.22, 101.6) | 0.79 (71.52, 105.5) | 2.36 (71.53, 105.5) |
| ramp | err_lsb | <= 0.5, tt | 0.026 | | | |
| bias_stability, bias_startup | as 47daef7 | | 71.5 deg, 4.00 us | 79.0, 7.16 | 79.0, 7.16 | 65.5, 2.49 |
| sfdr | model sfdr_dbc, samples 1 and 2 | >= 55 (stretch 62) | 72.13, 71.45 | 68.97, 70.54 | 72.15, 71.47 | 72.18, 71.47 |
| linearity | lin_yield_pct, three samples | >= 95 | 100 | | | |
| datapath, setup, hold, route, D timing | | | 0, 0.066, 0.112, 0, 0 | | | |

Supply ripple, peak to peak in mV (step bench, full-scale steps / sine bench):

| corner | VDDA to board | VDDS-VSSS | VDDA-VSSA | VDDA-VSSS | VSW-VSSS |
|---|---|---|---|---|---|
| tt | 218 / 70 | 3.3 / 1.5 | 4.1 / 1.5 | 2.5 / 0.9 | 5.6 / 4.3 |
| ss_cold | 137 / 42 | 2.6 / 1.2 | 3.2 / 1.2 | 2.0 / 0.8 | 7.9 / 3.4 |
| ss_hot | 140 / 39 | 3.0 / 1.3 | 3.5 / 1.5 | 2.4 / 0.9 | 5.7 / 5.9 |
| ff_hot | 259 / 87 | 4.1 / 1.9 | 4.5 / 1.6 | 2.7 / 1.1 | 6.5 / 6.0 |

Against 47daef7 on the same circuits: the sign-off of dac.toml took 2,227 s less user CPU (9,317
against 11,544 s, 19 %) and 13 minutes less wall time, the whole CI 40.6 against 52.4 minutes (the
earlier run shared the machine with more runs). Settling fell from 1.416 to 1.311 ns at tt, toward
the reference of runs/convergence.md, moved by less than 0.02 ns at the other corners (up at ff_hot),
and the pre-edge peak rose by 1.8 to 3.3 LSB; the glitch rose by at most 0.001 pV s; the ramp's error fell
from 0.031 to 0.026 LSB; the model's SFDR at ss_cold rose by 0.9 and 1.1 dB in the two samples. At
ff_hot the common node of cell 31 dips 50.006 mV, over the plan's 50 mV aim by 6 uV (48.5 mV under
gear, 50.83 mV in a later reference run at reltol 1e-4 and a 5 ps step, runs/convergence.md); it
stands in signoff/pending (switch_dip_ff_hot).

Verdict: CI green; both configurations signed off. The sign-off's 155 CPU minutes are over the
120 aimed at, and CI's 40.6 minutes over 30 (signoff/pending, simulation_cost).

## Two-core run of 445a652

Commit 445a652 cloned into an empty folder and run as CI runs it, with an empty HOME, pinned to two
cores:

    git clone -q /work/main /tmp/w && cd /tmp/w && HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run

Two single-thread power-up runs and, for 20 minutes, hand glitch, step and latch_timing runs
(runs/register_drive.md) shared the machine on the other six cores. Exit code 0 in 81.7 minutes of
wall time (8,948 s of user CPU), 148 tests passed. signoff/dac_array.toml: SIGNOFF PASS, 603.2 s
user CPU, 341 s wall. signoff/dac.toml: SIGNOFF PASS, 8,082.2 s user CPU (135 minutes), 4,304 s wall
(71.7 minutes); every figure in spec/values.csv equals that of the 8-core run of 445a652. Against the
100.1 minutes of 5b1829d on two cores this is 18.4 minutes less, and 11.7 minutes over the 70 aimed
at. Verdict: CI green on two cores; the two-core time is missed and stands in signoff/pending
(simulation_cost).

## CI of b20cb8c: a layout fault's build failed

Commit b20cb8c (records and documents only since 445a652), cloned and run as above on 8 cores.
signoff/dac_array.toml ended SIGNOFF FAIL: DRC, LVS, extraction and its three spec rows passed, and
the faults step read 2 of 3, because the build of layout_vdd_one_strap stopped with
"FileNotFoundError: '/tmp/via_stack_code_pre.py'" on import of the kit's PCell library, which writes
and deletes that file while the other layout fault was being built beside it. The run was stopped
during signoff/dac.toml. The Makefile now gives each layout build its own temporary folder
(doc/failures.md); the next run is below.

## CI of ea2af77: alone on the machine

Commit ea2af77 (each layout build with its own temporary folder; circuits, benches and options as
445a652), cloned into an empty folder and run as CI runs it, with an empty HOME, on 8 cores, with no
other run on the machine:

    git clone -q /work/main /tmp/g && cd /tmp/g && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run

Exit code 0 in 27.9 minutes of wall time (7,888 s of user CPU for the whole CI), 148 tests passed.
signoff/dac_array.toml: SIGNOFF PASS, 3 of 3 faults caught, 555.1 s user CPU, 174 s wall.
signoff/dac.toml: SIGNOFF PASS, 16 of 16 spec items and both faults, 7,098.6 s user CPU (118.3
minutes), 1,271 s wall. Every figure in spec/values.csv equals that of the CI run of 445a652.

The same sign-off took 9,317 s in the run of 445a652 beside two single-thread simulations and 8,082 s
pinned to two cores beside up to six, so the user CPU of one sign-off moves by about a quarter with
the machine's load. Alone, it is within the 120 minutes and CI within the 30 minutes aimed at; the
two-core run of 445a652 (81.7 minutes) is still over its 70. Verdict: CI green; both configurations
signed off.

## CI of 90ccdb4: documents only

Commit 90ccdb4 (README, datasheet, review row D3 and runs/glitch_fingers.md; circuits, benches and
options as 445a652), cloned into an empty folder and run as CI runs it, with an empty HOME, on 8
cores, with no other run of this project on the machine:

    git clone -q /work/main /tmp/ci20 && cd /tmp/ci20 && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run

Exit code 0 in 36.0 minutes of wall time (10,394 s of user CPU for the whole CI), 148 tests passed.
signoff/dac_array.toml: SIGNOFF PASS, 3 of 3 faults caught, 650.8 s user CPU, 207 s wall.
signoff/dac.toml: SIGNOFF PASS, 16 of 16 spec items and both faults, 9,516.6 s user CPU (158.6
minutes), 1,733 s wall. Figures labelled by reading spec/values.csv and the glitch_eqf post.log in
build/signoff of that clone.

Against the CI of 445a652, every figure in spec/values.csv is equal to its printed digits except:

| row | 445a652 | 90ccdb4 |
|---|---|---|
| glitch_equal_fingers, tt (pV s) | 0.0618 | 0.0512 |
| sine, ff_hot (dBc) | 69.16 | 69.14 |
| sfdr, ss_cold, samples 1 and 2 (dBc) | 68.97, 70.54 | 69.10, 70.51 |
| sfdr, ss_hot, sample 1 (dBc) | 72.15 | 72.16 |

glitch_eqf at tt read 0.0512 pV s (reverse 0.0411, peak 0.623 mV, energy 0.0729 pV s), below the
multi-finger array's 0.0517 (reverse 0.0414, peak 0.642, energy 0.0757) in the same run. The
fixed-folder extraction of dac_array_eqf in this clone wrote 22,451 capacitors (md5 969150b1)
against the 22,390 (b42bc8c9) recorded for the CI of 47daef7, on the same circuits; the build
extracts dac_array twice and compares, but not dac_array_eqf. Why this extraction differs from that
of 47daef7 was not run. The user CPU of the sign-off is a third more than in the run of ea2af77
alone (7,099 s); the machine's other load during this run was not read. Verdict: CI green; both
configurations signed off.

## CI of ddebc8c: records only

Commit ddebc8c (the record above, README, datasheet, runs/glitch_fingers.md and the
extraction_repeat row of signoff/pending; circuits, benches and options as 90ccdb4), cloned into an
empty folder and run the same way, with no other run of this project on the machine:

    git clone -q /work/main /tmp/ci21 && cd /tmp/ci21 && HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run

Exit code 0 in 36.1 minutes of wall time, 148 tests passed. signoff/dac_array.toml: SIGNOFF PASS,
662.5 s user CPU, 210 s wall. signoff/dac.toml: SIGNOFF PASS, 9,463.5 s user CPU (157.7 minutes),
1,697 s wall. spec/values.csv equals that of 90ccdb4 (compared with diff), and the fixed-folder
extraction of dac_array_eqf is the same file (md5 969150b1, 22,451 capacitors). Both runs are over
the 30 minutes and 120 CPU minutes aimed at (signoff/pending, simulation_cost). Verdict: CI green;
both configurations signed off.
