# Whole-DAC rows at every corner behind the package

Commit 8c9e077, every run on its own with the decoupling of runs/decoupling_sizing.md and the package
on the supply pins (two bond wires of 1 nH and 0.1 ohm on each of VDDA, VSSA, VDDS and VSSS):

    /usr/bin/time signoff sim signoff/dac.toml BENCH --corner CORNER --out build/signoff/BENCH_CORNER

The arrays are the extracted ones (make build), the other blocks schematics. At most four runs shared
the machine at once, one thread each.

| row | figure | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| glitch | glitch_pvs (pV s) | <= 1.0 | 0.1490 | 0.2001 | 0.1661 | 0.1208 |
| | verdict | | met | met | met | met |
| | reverse_glitch_pvs | | 0.1325 | 0.1758 | 0.1457 | 0.1141 |
| | peak_mv / energy_pvs | | 1.16 / 0.164 | 1.24 / 0.243 | 1.05 / 0.207 | 1.06 / 0.128 |
| | crossing_v | | 0.113 | 0.054 | 0.083 | 0.192 |
| | cascode_vsd_v, least over the run (V) | | 0.442, 0.384 | 0.232, 0.199 | 0.296, 0.259 | 0.677, 0.607 |
| | cell_current_min_pct | | 0.49 | 1.18 | 3.60 | 0.11 |
| glitch_equal_fingers | glitch_pvs (pV s) | reported | 0.1143 | | | |
| settle | settle_ns | <= 2.0 | 3.967 | 3.607 | 4.000 | 4.000 |
| | verdict | | missed | missed | missed | missed |
| | pre_edge_lsb | | 66.4 | 39.7 | 28.9 | 65.0 |
| full_scale | ifs_ma | 3.88 to 4.12 | 4.002 | 4.014 | 4.028 | 3.995 |
| | verdict | | met | met | met | met |
| sine | sfdr_tran_dbc | >= 55 | 67.26 | 62.42 | 66.57 | 70.47 |
| | largest spur (MHz) | | 101.6 | 101.6 | 101.6 | 105.5 |
| | verdict | | met | met | met | met |
| power | pa_mw | <= 14 at tt | 12.03, met | 9.88 | 9.97 | 16.48 |
| model_agreement | sfdr_gap_db | <= 3 at tt | 2.59, met | 1.09 | 1.39 | 0.68 |
| ramp | err_lsb | <= 0.5 at tt | 0.046, met | | | |

Every row but settle is met at every corner where it is specified. The ff_hot power (14.60 mW with
ideal supplies) grows by the banks' gate leakage, about 1.8 mW at 1.32 V and 125 C. The power row is
specified at tt only.

## Supply ripple

Peak to peak in mV, each rail against the board ground and each pair's difference. The step bench
holds the full-scale steps, the sine bench the 128 measured periods.

| bench, corner | VDDA | VSSA | VDDS | VSSS | VDDA-VSSA | VDDS-VSSS | VDDA-VSSS |
|---|---|---|---|---|---|---|---|
| step, tt | 420 | 425 | 406 | 411 | 5.5 | 25.2 | 12.2 |
| step, ss_cold | 227 | 230 | 214 | 219 | 4.7 | 20.4 | 11.8 |
| step, ss_hot | 166 | 168 | 153 | 158 | 6.2 | 23.8 | 13.0 |
| step, ff_hot | 574 | 579 | 562 | 566 | 6.9 | 31.4 | 14.3 |
| sine, tt | 133 | 134 | 130 | 131 | 2.7 | 10.4 | 5.1 |
| sine, ss_cold | 70 | 71 | 66 | 67 | 2.0 | 8.0 | 4.3 |
| sine, ss_hot | 54 | 55 | 50 | 51 | 2.5 | 8.6 | 4.4 |
| sine, ff_hot | 180 | 181 | 177 | 178 | 3.0 | 13.1 | 5.6 |

The full-scale drift over the sine record (FSADJ's mean in each period) is 0.034, 0.005, 0.003 and
0.040 % at tt, ss_cold, ss_hot and ff_hot.

## CPU seconds

| bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| glitch | 328.1 | 357.7 | 259.9 | 348.2 |
| step | 291.7 | 303.6 | 218.7 | 279.6 |
| sine | 1,599.9 | 1,630.5 | 1,349.5 | 1,546.9 |
| ramp | 1,254.0 | | | |
| glitch_eqf | 302.0 | | | |
