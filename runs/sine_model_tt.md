# Sine bench with its model half at typical

`make build`, then `signoff sim signoff/dac.toml sine --corner tt --out build/sim_sine_tt`, one run.
After the transistor run the bench runs the model's block simulations again at the same corner (cell
currents, admittance, flips; no mismatch at this corner, so no second cell-current run) and plays the
same codes through the model. CPU from `/usr/bin/time`, the split from the run folder's file times.

| commit | sfdr_tran_dbc (spur) | sfdr_model_dbc (spur) | sfdr_gap_db | pa_mw | CPU (s) |
|---|---|---|---|---|---|
| 74192b3 | 67.86 (101.6 MHz), read from the record | none | none | 11.93 | 1801, stopped |
| c60d95e | 67.86 (101.6 MHz) | 69.84 (101.6 MHz) | 1.98 | 11.93 | 1782 |

The first run was stopped by signoff at the bench's 30 minutes: the transistor run alone took 1,781 s
of wall time, against 1,064 to 1,188 s in the last whole CI run, and the model half was still in its
flips run. Its sine record gives the same transistor figures through meas/spectrum.py. The bench now
has 45 minutes. In the second run the transistor part took 1,629 s and the model half 143 s.

Verdict: model_agreement (at most 3 dB at tt) is met with 1.98 dB, and both spectra have their largest
spur at the second harmonic. The model's figure equals the one found by hand with the same flips at
a 10 ps step (runs/model.md), and 5 ps with reltol 1e-4 moves it to 69.50 dBc (gap 1.64 dB). The
model half is the same code at commit f6990f0 for a corner without mismatch, so f6990f0 was not rerun.

The other corners were not run with the model half, so their transistor spurs (ss_cold 63.61 dBc at
101.6 MHz, ss_hot 67.27 dBc at 203.1 MHz, ff_hot 65.01 dBc at 152.3 MHz, runs/signoff_ci.md) have no
model figure beside them yet.
