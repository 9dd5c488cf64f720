# Simulation cost of the whole sign-off

The aim is at most 120 CPU minutes for `signoff run signoff/dac.toml`, no run over 15 minutes, and
CI inside 30 minutes on 8 cores. The whole run of commit 30310d2 (runs/signoff_ci.md) took 139 CPU
minutes, with sine runs of 1,064 to 1,188 s and the ramp at 1,109 s, and CI 26 minutes. With the model,
its planted fault and the datapath added, the whole run of commit 1f464bc took 208 CPU minutes, with
sine runs of 1,432 to 1,609 s and the ramp at 1,490 s, and CI 38 minutes; every run of the same deck
was 25 to 50 % slower there than in the first. The attempts so far, each with its own record:

| attempt | record | CPU effect | figure moved |
|---|---|---|---|
| 1. reltol 1e-3 in place of 1e-4 | runs/reltol_glitch_tt.md | glitch run 2.4 times faster | glitch below 0.005 pV s, ramp below 0.001 LSB |
| 2. extracted array with its fingers merged (2,624 to 418 MOS) | runs/array_extracted.md | array alone 8.1 s to 2.0 s; whole-DAC runs no slower than the schematic | none (ifs_ma 4.0022 both) |
| 3. sine at a 50 ps maximum step | runs/sine_tt.md | sine 1,198 s to 1,082 s (-10 %) | SFDR 0.34 dB |
| 4. ramp at a 50 ps maximum step | below | ramp -3 % | err_lsb 0.040 to 0.050 |
| 5. model's runs without mismatch once per corner | below | model bench at tt 514 s to 211 s; withdrawn, 313 s (record "Model block runs in every run folder") | none |
| 6. solver tolerances: chgtol, abstol and vntol, trap, maxord | below | glitch up to -23 %, sine -34 % with chgtol 1e-13 | sine SFDR 67.86 to 63.96 dBc with chgtol 1e-13 |
| 7. a 16-MOS cell register draft, for its cost only | below | glitch run +3 %; load per iteration -19 %, iterations +11 % | not a design: crossing 0.22 V |
| 8. chgtol 1e-13 again, on the low-swing drive | below | glitch -20 %, sine -16 % | sine SFDR 71.68 to 69.53 dBc with the 1 mA bleed (third harmonic) |
| 9. method=trap with chgtol 1e-13, sine, glitch and step | below | sine -18 % against attempt 8 | model's SFDR at tt 68.92 to 67.58 dBc, sfdr_gap_db 3.76 dB |
| 10. method=trap with chgtol 1e-13, after the model's edges | below, and runs/signoff_ci.md | glitch 245 s against gear's 348 s in attempt 9 | settle at tt 1.416 to 1.311 ns, toward the reference's 1.253 |

Attempts 1 to 3 were kept. Attempt 5 was kept until a row's figure had to come from its own run
folder; every run now makes its own block runs (record "Model block runs in every run folder"). The
cell register also went from about 36 to 24 MOS in the register rounds (runs/latch_timing.md).

## Attempt 4: ramp at a 50 ps maximum step

Commit b89141e with `tran 5p 288n 0 50p` in place of 20p in benches/ramp.sp (a separate checkout,
not committed), against the same commit unchanged, run at the same time on the same machine:

```
make build
signoff sim signoff/dac.toml ramp --corner tt --out build/sim_ramp50   # 50 ps copy
signoff sim signoff/dac.toml ramp --corner tt --out build/sim_ramp20   # committed deck
```

| maximum step | timepoints written | err_lsb | worst code | CPU (user) |
|---|---|---|---|---|
| 20 ps | 18,581 | 0.0397 | 136 | 1,696 s |
| 50 ps | 14,442 | 0.0503 | 972 | 1,640 s |

Verdict: not kept. The longer step saves 3 % of the CPU time, because the solver's time goes into
the clock edges where the step is short anyway, and it moves the figure by a quarter. Both runs took
longer than in the CI record because other simulations shared the machine.

## Attempt 5: the model's runs without mismatch once per corner

Every sample of the model bench made the same three runs without mismatch (cell currents, admittance,
flips, about 150 s), and the sine's model half made them again at its corner. They are now made by
the first run that needs them, stored in build/blocks under a hash of the three decks with every
included project file written out, and copied by the others (model/blocks.py). The plain header no
longer carries the sample's seed or title, since no plain section reads the seed: the three tt
samples of runs/model.md had equal block figures under seeds 1 to 3.

Commit 18011de's code, `signoff sim signoff/dac.toml model --corner tt --samples 3 -j 3` (run with
the sine beside it, runs/plots_tt.md): 211 s of user CPU and 173 s of wall time against 514 s before,
with every figure equal to runs/model.md. Samples 2 and 3 copied the runs of sample 1.

In that run the sine's model half did not find the model bench's runs and made its own (137 s),
because signoff's array netlist names its bench in its first line. Comment lines are now left out of
the hash; the three decks of the sine's folder and of both model samples then give the same key
(checked by recomputing it from the decks in those run folders, not by a new run).

Withdrawn: the store shared results between runs, and each run now makes its block runs in its own
folder (record "Model block runs in every run folder").

## Attempt 6: solver tolerances

Commit 88a8fce, each variant a copy of signoff/dac.toml in build/exp differing only in its [spice]
options line (method=gear reltol=1e-3 klu, plus the change), then
`signoff sim build/exp/dac_V.toml BENCH --corner tt --out build/exp/...`. The glitch variants A to E
ran together (five single-thread runs on 8 cores), then F and G beside the step, sine and ramp runs of
A and C and the model bench of C (up to nine runs at once).

| variant | glitch CPU (s) | glitch_pvs | reverse_glitch_pvs | t_pd_ns | crossing_v |
|---|---|---|---|---|---|
| A, as committed | 375 | 0.14806 | 0.13196 | 0.51204 | 0.108 |
| B, abstol 1e-10 and vntol 1e-5 | 363 | 0.14814 | 0.13197 | 0.51204 | 0.108 |
| C, chgtol 1e-13 | 289 | 0.14809 | 0.12997 | 0.51296 | 0.124 |
| D, method=trap | 296 | 0.15574 | 0.13536 | 0.50877 | 0.112 |
| E, gear maxord 3 | 382 | 0.14806 | 0.13196 | 0.51204 | 0.108 |
| F, chgtol 1e-12 (beside other runs) | 332 | 0.14824 | 0.13013 | 0.51374 | 0.124 |
| G, chgtol 3e-14 (beside other runs) | 353 | 0.14929 | 0.13168 | 0.51236 | 0.123 |

Variant C against A on the other typical benches, run at the same time:

| bench | figure | A | C | CPU A / C (s) |
|---|---|---|---|---|
| step | settle_ns, ifs_ma, pre_edge_lsb | 1.590, 4.002, 1.324 | 1.588, 4.0023, 1.015 | 366 / 267 |
| ramp | err_lsb | 0.039719 | 0.039733 | 1,496 / 1,095 |
| sine | sfdr_tran_dbc (spur) | 67.86 (101.6 MHz) | 63.96 (152.3 MHz) | transistor part 1,601 / 1,064 |
| sine | sfdr_gap_db | 1.98 | 5.89 | |
| model, three samples | sfdr_dbc, flip charges and delays | equal to runs/model.md | equal to A | 211 / 192 |

Verdict: not kept. A charge tolerance of 1e-13 C saves about a quarter to a third of every
whole-DAC run and leaves the glitch, settling, ramp and model figures within a few thousandths, but it
moves the sine's largest spur from the second harmonic at -67.9 dBc to the third at -64.0 dBc, which
would fail model_agreement (5.89 dB against 3). The sine's third harmonic depends on small charges at
the register and switch edges that the looser tolerance no longer follows. The trap method moved the
glitch by 0.008 pV s for a 21 % saving, and the other two changes saved under 4 %.

## Where the time goes

The glitch run at tt of the CI run of commit 60d2cdb was repeated by hand in a copy of its run folder,
with `rusage all` added after its last write and the bench's own .spiceinit (`ngspice -b run.sp`, 359 s
of user CPU):

| figure | value |
|---|---|
| circuit equations | 8,416 |
| transient timepoints | 5,644 (4,853 accepted, 791 rejected) |
| transient iterations | 17,469 (3.1 a timepoint) |
| transient analysis | 342.3 s |
| device load | 303.1 s (89 %) |
| factor / solve / truncation | 19.2 / 3.4 / 11.0 s |

Device evaluation is nearly all of it, 17 ms an iteration. The deck holds about 2,400 MOS: the 67 cell
registers 1,608 (24 each), the merged array 418, the 67 kit data buffers about 270, the bias chain 61
and the clock driver 16. The CPU time of a whole-DAC run therefore goes with the register's device
count times the iterations, and neither the solver nor the step limit has much to give (attempts 3,
4 and 6). From the device count, a register of 16 MOS was expected to take about a fifth off every
whole-DAC run; attempt 7 below measured 19 % less load time an iteration, and no saving in its draft.

The 67 cell registers hold most of the devices of the whole-DAC decks, and every clock edge makes
each of them switch (S or R pulses every cycle, runs/latch_timing.md). The sine (138 periods) and the
ramp (139 periods) are the long records. Neither can be shortened without changing what they
measure: the sine needs 128 coherent periods, and the ramp holds each of its 64 codes two periods.

## Attempt 7: a register of 16 MOS, for its cost

To measure how much of a whole-DAC run goes with the register's device count, before designing a
leaner register, the glitch run at tt was repeated with a draft register of 16 MOS in place of 24.
The draft keeps the master (8 MOS) and replaces the set and reset gates and the NOR pair (16 MOS)
with two clocked NMOS stacks into a cross-coupled inverter pair. Its CK pins then carry the stacks,
so the draft also swaps the output stages of the CK and CKB paths of dac_clkdrv. It was sized for
nothing but switching; it is not a design, and it was not committed. Its slave, in a separate
checkout of commit 2cdca8f:

```
XMS1 a1 x VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMS2 QB CK a1 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMS3 a2 xb VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMS4 Q CK a2 VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMS5 QB Q VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
XMS6 QB Q VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMS7 Q QB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4
XMS8 Q QB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
```

Commands, one after the other on an otherwise idle machine (pytest ran beside the draft for 70 s
of its 389 s):

```
signoff sim signoff/dac.toml glitch --corner tt --out /tmp/exp/glitch_alone   # 2cdca8f as committed
signoff sim signoff/dac.toml glitch --corner tt --out /tmp/exp/g16            # the draft checkout
```

| register | user CPU (s) | timepoints written | glitch_pvs | t_pd_ns | crossing_v | mid_step_lsb |
|---|---|---|---|---|---|---|
| committed, 24 MOS | 376 | 4,853 | 0.14806 | 0.512 | 0.108 | 0.998 |
| draft, 16 MOS | 388 | 4,963 | 0.10386 | 0.581 | 0.219 | 0.990 |

The committed run's figures equal the CI records. Both run folders were then copied and run again by
hand with `rusage all` after the last write, beside the kit's .spiceinit (`ngspice -b run.sp`, both
at the same time; with the kit's .spiceinit both take about twice the timepoints of the signoff runs):

| figure | committed, 24 MOS | draft, 16 MOS | change |
|---|---|---|---|
| circuit equations | 8,416 | 6,540 | -22 % |
| transient timepoints (accepted / rejected) | 10,193 (7,752 / 2,441) | 11,193 (8,282 / 2,911) | +10 % |
| transient iterations | 30,625 | 33,866 | +11 % |
| transient load time (s) | 346.9 | 312.4 | -10 % |
| load time an iteration (ms) | 11.3 | 9.2 | -19 % |
| transient analysis time (s) | 424.0 | 406.8 | -4 % |

Verdict: not kept, and no leaner register was designed from it. A third fewer register devices
(23 % fewer MOS in the deck) saves 19 % of the load time an iteration; the rest of the load goes with what the draft did not
change (the array's 418 MOS and 6,671 extracted capacitors, the kit buffers and the other blocks). The draft's ratioed slave
needed 11 % more iterations and gave back all of it. A register of 16 MOS that kept today's
timepoints would save at best about 15 % of every whole-DAC run.

## Why CI cannot reach 30 minutes with the sine measured as specified

The CI run of 60d2cdb (runs/signoff_ci.md), read from the first and last file of each run folder:
the runs start in the order of the specification's rows (glitch, glitch_eqf, step, sine, ramp, the
bias benches, model, logic, flow), eight at a time, so the four sines start at 369 to
428 s, when the first glitch and step runs end, and end at 1,899 to 2,123 s. The two planted faults
run after every row, from 2,124 to 2,324 s. The other CI steps (build, 95 tests in 70 s,
signoff/dac_array.toml in 56 s, installs) add about 150 s.

- With today's register, CI takes at least the longest sine (1,710 s) plus the fault runs (about
  180 s) plus those 150 s: about 2,040 s or 34 minutes, even if the sine started at once. Shorter glitch
  and step records, which the review's C9 names as a lever, cannot go below that.
- With a register that saves 15 % of every whole-DAC run (attempt 7, at best), the same sum is
  1,450 + 155 + 150 s, about 29 minutes if the sines started at once; as signoff orders the runs,
  they start after the first glitch and step runs, and the estimate is about 0.85 x 2,123 + 170 +
  150 s, about 35 minutes.
- A sine record split over parallel runs and joined would take the longest run down, but the bias
  chain settles in microseconds (start-up 1.7 to 7.2 us, runs/signoff_ci.md) where the ten periods
  ahead of each part last 20 ns, so the parts would not join as one continuous record, and the SFDR
  would be a different measurement from the one the specification gives (10 periods ahead of 128
  measured ones).
- The 120 CPU minutes: the transistor benches alone (four sines, the ramp, four glitch runs,
  glitch_eqf and four step runs) took about 11,900 s, 198 minutes; 15 % off leaves 168 minutes.
- The 15 minutes a run: the sine takes 1,523 to 1,710 s a corner; 15 % off leaves 1,290 to 1,450 s.

The machine's own speed moves all of these by about a third: the same glitch deck took 267 to 337 s
in the CI run of 30310d2 (eight runs at once), 373 to 485 s in the CI run of 60d2cdb, and 376 s alone on an idle
machine (this record). At the speed of the 30310d2 run the sine took 1,064 to 1,188 s and CI 26
minutes.

The row stays open in signoff/pending with these figures and its seven attempts, as a row that the
analysis above and the attempts show out of reach on this machine with the sine measured as the
specification gives it.

## The package and the resistance of the array (commit 3addf4e)

Baseline: commit 5172157 in a clean clone, `make build` and then

    /usr/bin/time signoff run signoff/dac.toml

on this machine at nice 19 while other simulations shared it: SIGNOFF PASS, 8,355 s user CPU (139
minutes), 2,033 s wall.

The CI run of 3addf4e on the same machine, alone (runs/signoff_ci.md): 10,151 s user CPU for
signoff/dac.toml (169 minutes), 21.5 % more, against the 15 % allowed. Where it goes, from the
bench runs at tt of commit 8c9e077 (runs/package_corners.md): the package's modes add timepoints,
so glitch, step and sine take 23, 30 and 32 % more CPU than with ideal supplies. The merged array
with its resistance reduced to DC-equivalent stars costs 1.6 % on the glitch run; with every resistor
kept it cost 132 % (runs/array_grid.md), which is why the stars were made.

Verdict: missed. The wall time of CI fell to 37 minutes (from 38 to 42), because this run had the
machine to itself. The row stays in signoff/pending (simulation_cost).

## Stand-in output cells and the repeatable extraction (commit de964be)

Baseline measured again on this machine: commit 5172157 in a clean clone, `make build`, then

    /usr/bin/time signoff run signoff/dac.toml

SIGNOFF PASS, 9,184 s of user CPU (153 minutes), 1,710 s wall. The supply-order hand run
(runs/supply_order.md) shared the machine for all but the last few minutes, as it did for the CI run
of de964be.

The CI run of de964be (runs/signoff_ci.md): 11,299 s of user CPU for signoff/dac.toml (188 minutes),
23.0 % more than the baseline against the 15 % allowed, and 43.1 minutes of wall time for the whole
CI. The stand-in for the datapath's output cells takes 15 to 21 % off a glitch or step run at tt in
pairs run side by side (runs/data_source.md), but the whole sign-off did not fall with it: against
3addf4e's 10,151 s on the machine of that record, with its own baseline of 8,355 s, the growth is
about the same (21.5 % then). The runs of this section were not repeated alone, and the array
netlist differs from that of 3addf4e (runs/extraction_repeat.md), so which part of the whole run
took the saving back is not known.

Verdict: missed. It stays in signoff/pending (simulation_cost).

The CI run of cb6c320 (the same benches and cells as de964be), alone on the machine, took 10,126 s of
user CPU for signoff/dac.toml, 10.3 % more than the baseline's 9,184 s, but the baseline shared the
machine with one hand simulation and this run did not, so the two are not measured alike; the
comparison of equal conditions is de964be's 23.0 %. The row stays in signoff/pending.

## Baseline and CI under the same load (commit 79fcef1)

Commit 5172157 measured a third time, in a clean clone with `make build` and then

    /usr/bin/time signoff run signoff/dac.toml

while two, and for its last 12 minutes four, single-thread hand simulations shared the machine:
SIGNOFF PASS, 8,475 s of user CPU (141 minutes), 1,692 s wall. The CI run of 79fcef1 followed it
with the four hand simulations running throughout (runs/signoff_ci.md): 9,901 s of user CPU for
signoff/dac.toml (165 minutes), 16.8 % more than this baseline, against the 15 % allowed.

The measures of 5172157 recorded here are 8,355 s (the record of 3addf4e above, at nice 19 beside
other simulations, on the machine of that record), 9,184 s (beside one hand simulation) and 8,475 s
(beside two to four). The last two, on this machine, differ by 8 %, about the margin being judged,
and 5172157 extracts its array afresh in each build, with Magic's run-to-run variation
(runs/extraction_repeat.md), so each of its builds simulates a slightly different netlist. Against
9,184 s and 8,475 s, 79fcef1's 9,901 s is 7.8 % and 16.8 % more, and cb6c320's 10,126 s, alone on
the machine, 10.3 % and 19.5 %.

Verdict: missed against the baseline measured under the same load (16.8 %), met against one other
measure; the comparison is not decided by these runs. The row stays in signoff/pending.

The CI run of 2a87399 (the same benches, with eight more saved vectors in the glitch bench), beside
three or four hand simulations: 9,449 s of user CPU for signoff/dac.toml (157 minutes), 11.5 % more
than 8,475 s and 2.9 % more than 9,184 s. The spread of the runs of one set of benches (9,449 to
10,126 s over the last three CI runs) is as large as the margin judged. The row stays in
signoff/pending.

## Attempts 8 and 9: chgtol and the trapezoidal method on the low-swing drive

Attempt 6 was made on the full-swing drive, whose cells cut off at every transition. With the
low-swing drive the cells keep conducting, so the charge tolerance was tried again. Copies of the
tree, each with its own build, differing only in the [spice] options line of signoff/dac.toml, run
with `signoff sim signoff/dac.toml BENCH --corner tt --out build/sim_BENCH_tt` (under
`/usr/bin/time -v` where a whole-command time is given; the transistor part's CPU is the ngspice
process's, read from `ps` every 20 s, so within 20 s). Up to eight runs shared the machine.

Commit 7de2e85 (the 100 uA bleed), the two copies started together:

| options | glitch CPU (s) | glitch_pvs | sine transistor CPU (s) | sfdr_tran_dbc (spur) | sfdr_gap_db |
|---|---|---|---|---|---|
| method=gear reltol=1e-3 klu (as committed) | 348 | 0.05120 | 1,383 | 69.64 (46.9 MHz) | not read |
| the same with chgtol=1e-13 | 280 | 0.05085 | 1,164 | 69.28 (46.9 MHz) | 0.35 |

The circuits of b98ba80 (the 1 mA bleed, runs/swref.md), three copies started together beside the
gear sines at ss_hot and ff_hot and the reference sine of runs/convergence.md:

| options | sine transistor CPU (s) | whole command (s) | sfdr_tran_dbc (spur) | sfdr_model_dbc | sfdr_gap_db |
|---|---|---|---|---|---|
| gear, as committed (tt, run earlier with other load) | 1,435 | not timed | 71.68 (105.5 MHz) | 68.92 | 2.76 |
| gear, ss_hot and ff_hot in the same window | 1,149 and 1,329 | 1,282 and 1,441 | | | |
| gear with chgtol=1e-13 | 1,114 | 1,236 | 69.53 (152.3 MHz) | 68.92 | 0.61 |
| trap with chgtol=1e-13 | 915 | 1,045 | 71.34 (105.5 MHz) | 67.58 | 3.76 |

The trap copy also ran the glitch (230 s, glitch_pvs 0.0517) and the step (198 s, settle_ns 1.311,
pre_edge_lsb 57.6) at tt.

Verdict: neither kept. With the spur beside the tone gone, the charge tolerance again raises the
third harmonic (69.53 against 71.68 dBc, 2.2 dB, against the 1 dB of the convergence aim), as it did
in attempt 6. The trapezoidal method holds the transistor figure within 0.34 dB and saves about a
sixth of the sine against the charge tolerance alone, but the model's flip runs, which run under the
same options, move the model's SFDR at tt by 1.3 dB and sfdr_gap_db to 3.76 dB, over the locked 3 dB.
Together they took 34 % off the glitch run and about 36 % off the sine's transistor part (915
against 1,435 s, not in the same window); a third off the 10,119 to 10,931 s of the last CI runs
would be about 6,700 to 7,300 s, near the 120 minutes, but neither change keeps its figures.

## Attempt 10: the trapezoidal rule again, after the model's edges

Attempt 9 was not kept only because the model's flip runs, under the same options, moved the model's
SFDR at tt by 1.3 dB and sfdr_gap_db to 3.76 dB. Since the model's flips ramp over their measured
edges (commit 96107f2), the model reads 71.53 dBc at tt under gear, trap and both tolerances
(runs/convergence.md). On the circuits of 47daef7 the trapezoidal rule with chgtol 1e-13 took 245 s
for the glitch and 203 and 205 s for the step at tt and ss_hot, and 1,047 and 1,122 s for the whole
sine command at tt and ss_cold, beside two to eight other runs; attempt 9's gear runs took 348 s for
the glitch, and the gear step 366 s in attempt 6 (variant A, on an older circuit). Every glitch and step figure at tt moved
toward a reference run at reltol 1e-4 and a 5 ps step (runs/convergence.md), and the sine stayed
within 0.3 dB of its reference.

Verdict: kept. signoff/dac.toml runs method=trap reltol=1e-3 chgtol=1e-13 from the commit after
47daef7. In the CI run of 445a652 the sign-off of signoff/dac.toml took 9,317 s of user CPU (155
minutes) and 1,928 s of wall time, against 11,544 s and 2,709 s for 47daef7 on the same circuits, and
the whole CI 40.6 minutes (runs/signoff_ci.md). That is 1.4 and 9.9 % over the two measures of
5172157 on this machine (9,184 and 8,475 s), within the 15 % of the package change, and still 35
minutes over the 120 minutes aimed at. Pinned to two cores the whole CI of 445a652 took 81.7 minutes, and the
sign-off of dac.toml 71.7 minutes and 8,082 s of user CPU, against 100.1 and 91.3 minutes for
5b1829d.

