# Glitch bench at typical, reltol 1e-4 against 1e-3

Two runs of `signoff sim signoff/dac.toml glitch --corner tt` on the same netlists (schematic, first-cut
cells), method=gear, KLU, gminsteps=0, xtrtol=7, tmax 20 ps, differing only in reltol. One thread each.

| figure | reltol 1e-4 | reltol 1e-3 |
|---|---|---|
| glitch_pvs | 0.0444 | 0.0454 |
| reverse_glitch_pvs | 0.0295 | 0.0255 |
| t_pd_ns | 0.4709 | 0.4747 |
| fs_step_mv | 200.04 | 200.02 |
| mid_step_lsb | 0.9611 | 0.9613 |
| crossing_v (cell 31 gates) | 0.049 | 0.056 |
| com_v, cascode_vsd_v, source_vsd_v | 0.512, 0.420, 0.268 | 0.512, 0.420, 0.268 |
| wall time | 14 min 25 s | 6 min 3 s |

The configuration uses reltol 1e-3 for every bench; decks that need more set their own.
