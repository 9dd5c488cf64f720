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
| 5. model's runs without mismatch once per corner | below | model bench at tt 514 s to 211 s | none |
| 6. solver tolerances: chgtol, abstol and vntol, trap, maxord | below | glitch up to -23 %, sine -34 % with chgtol 1e-13 | sine SFDR 67.86 to 63.96 dBc with chgtol 1e-13 |

Attempts 1 to 3 and 5 were kept. The cell register also went from about 36 to 24 MOS in the register
rounds (runs/latch_timing.md).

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
4 and 6). A register of 16 MOS would take about a fifth off every whole-DAC run; it is a redesign of
the cell register, with its timing at every corner and the whole-DAC rows run again, and was not
tried.

The 67 cell registers hold most of the devices of the whole-DAC decks, and every clock edge makes
each of them switch (S or R pulses every cycle, runs/latch_timing.md). The sine (138 periods) and the
ramp (139 periods) are the long records. Neither can be shortened without changing what they
measure: the sine needs 128 coherent periods, and the ramp holds each of its 64 codes two periods.
The row stays open in signoff/pending with these figures.
