# Runs behind the datasheet's glitch and step plots

Commit b89141e (the arrays extracted as in runs/signoff_ci.md; no circuit, deck or measure changed
since 9d43242), after `make build`:

```
signoff sim signoff/dac.toml glitch --corner tt --out build/sim_glitch_tt
signoff sim signoff/dac.toml step --corner tt --out build/sim_step_tt
python3 -m meas.plots glitch build/sim_glitch_tt/spec/glitch/tt/glitch.txt doc/glitch_tt.png --title "extracted array, tt"
python3 -m meas.plots step build/sim_step_tt/spec/step/tt/step.txt doc/step_tt.png --title "extracted array, tt"
```

| bench | figures | CPU (user) |
|---|---|---|
| glitch | glitch_pvs 0.148, crossing 0.108 V | 504 s |
| step | settle_ns 1.590 (up 1.590, down 1.579), start 202 / 201 ps, pre_edge_lsb 1.32, ifs_ma 4.002 | 429 s |

Both equal the tt figures of runs/signoff_ci.md. Verdict: glitch and settle met at tt. Other
simulations shared the machine, so the CPU times are higher than in the CI record.

## Spectrum and linearity plots

Commit 18011de (its model/, benches/ and meas/ as run; the runs were made from the working tree just
before that commit), after `make build`, both started together:

```
signoff sim signoff/dac.toml model --corner tt --samples 3 -j 3 --out build/sim_model_cache_tt
signoff sim signoff/dac.toml sine --corner tt --out build/sim_sine_tt
python3 -m meas.plots linearity build/sim_model_cache_tt/spec/model/tt_sample_1 doc/linearity_tt.png --title "model, tt sample 1"
python3 -m meas.plots spectrum build/sim_sine_tt/spec/sine/tt/sine.txt doc/spectrum_tt.png --title "extracted array, tt"
```

| run | figures | CPU (user) |
|---|---|---|
| model, tt, three samples | sfdr_dbc 66.83, 67.37, 71.08; lin_yield_pct 100; unit sigma 1.267, 1.383, 1.189 % | 211 s |
| sine, tt | sfdr_tran_dbc 67.86 (101.6 MHz), sfdr_model_dbc 69.84, sfdr_gap_db 1.98, pa_mw 11.93 | 1,585 s |

The linearity plot of sample 1 reads max INL 0.30 and DNL 0.10 LSB from its own cell currents, and
1000 draws at its unit sigma give a yield of 100 % (95th percentiles 0.53 and 0.22 LSB). The spectrum
plot reads the same 67.86 and 69.84 dBc as the bench. Every figure equals runs/model.md (commit
f6990f0) and runs/sine_model_tt.md (commit c60d95e). Verdict: sfdr, linearity, model_agreement,
sine and power met at tt.

## Plots behind the package (commit de964be)

Every plot in doc/ but the layout was redrawn from the records that the CI run of commit de964be left
in its clone (runs/signoff_ci.md), at tt, behind the package:

```
R=/tmp/ci/build/signoff/dac/spec
python3 -m meas.plots glitch $R/glitch/tt/glitch.txt doc/glitch_tt.png --title "extracted array behind the package, tt"
python3 -m meas.plots step $R/step/tt/step.txt doc/step_tt.png --title "extracted array behind the package, tt"
python3 -m meas.plots spectrum $R/sine/tt/sine.txt doc/spectrum_tt.png --title "extracted array behind the package, tt"
python3 -m meas.plots linearity $R/model/tt_sample_1 doc/linearity_tt.png --title "model, tt sample 1"
```

The plot scripts printed the same figures as the CI run: glitch_pvs 0.1454, settle 3.79 / 3.95 ns,
sfdr_tran_dbc 68.80 with the model at 66.21 dBc, and for sample 1 max INL 0.33 and DNL 0.15 LSB with
a yield of 100 % (95th percentiles 0.54 and 0.23 LSB). The step plot shows the error staying outside
the 0.5 LSB band into the second period after either step.

## Plots of commit 3be5b0c

All four plots were redrawn from the records of the CI run of commit 3be5b0c in its clean clone
(runs/signoff_ci.md), with R=build/signoff/dac/spec in that clone:

```
python3 -m meas.plots glitch $R/glitch/tt/glitch.txt doc/glitch_tt.png --title "extracted array, tt"
python3 -m meas.plots step $R/step/tt/step.txt doc/step_tt.png --title "extracted array, tt"
python3 -m meas.plots spectrum $R/sine/tt/sine.txt doc/spectrum_tt.png --title "extracted array, tt"
python3 -m meas.plots linearity $R/model/tt_sample_1 doc/linearity_tt.png --title "model, tt sample 1"
```

They print the CI figures: glitch 0.0512 pV s, settle 1.42 ns (up) and 1.242 ns (down), transistor
SFDR 69.66 dBc with the model at 68.95 dBc, and for model sample 1 max INL 0.33 and DNL 0.14 LSB with
a yield of 100 % (95th percentiles 0.54 and 0.23 LSB).

## Plots of commit 445a652

All four plots were redrawn from the records of the CI run of commit 445a652 in its clean clone
(runs/signoff_ci.md), with R=build/signoff/dac/spec in that clone, by the four commands above. They
print the CI figures: glitch 0.0517 pV s, settle 1.311 ns (up) and 1.192 ns (down), transistor SFDR
71.64 dBc with the model at 71.53 dBc, and for model sample 1 max INL 0.33 and DNL 0.14 LSB with a
yield of 100 % (95th percentiles 0.54 and 0.23 LSB).
