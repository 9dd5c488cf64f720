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

## Where the time goes

The 67 cell registers hold most of the devices of the whole-DAC decks, and every clock edge makes
each of them switch (S or R pulses every cycle, runs/latch_timing.md). The sine (138 periods) and the
ramp (139 periods) are the long records. Neither can be shortened without changing what they
measure: the sine needs 128 coherent periods, and the ramp holds each of its 64 codes two periods.
The row stays open in signoff/pending with these figures.
