# The macro behind its package against ideal supplies, at tt

The ideal-supply figures come from commit 5172157 (one supply pair, no decoupling, ideal VDDA), run in
a clone of it with its own build; the ramp and glitch_eqf figures of that commit are the CI run's
(runs/signoff_ci.md). The package figures come from commit 8c9e077: VDDA/VSSA and VDDS/VSSS each reach
the board through two bond wires of 1 nH and 0.1 ohm, the loads, set resistor and reference return to
the board ground, the banks of runs/decoupling_sizing.md are in dac_top, and the clock buffer has its
own board supply. Each run is

    signoff sim signoff/dac.toml BENCH --corner tt [--out build/signoff/BENCH_tt]

under /usr/bin/time, one thread, at most four at once.

| row | figure | limit | ideal, 5172157 | package, 8c9e077 | verdict behind the package |
|---|---|---|---|---|---|
| glitch | glitch_pvs (pV s) | <= 1.0 | 0.1481 | 0.1490 | met |
| | reverse_glitch_pvs, peak_mv, energy_pvs | | 0.1320, 1.15, 0.165 | 0.1325, 1.16, 0.164 | |
| | t_pd_ns, crossing_v | | 0.512, 0.108 | 0.514, 0.113 | |
| | least summed current of cell 31 (%) | | 0.22 | 0.49 | |
| | least cascode V_SD (V) | | 0.415 | 0.384 | |
| glitch_equal_fingers | glitch_pvs (pV s) | reported | 0.111 | 0.1143 | reported |
| settle | settle_ns | <= 2.0 | 1.590 | 3.967 | missed |
| | pre_edge_lsb | | 1.32 | 66.4 | |
| full_scale | ifs_ma | 3.88 to 4.12 | 4.002 | 4.002 | met |
| sine | sfdr_tran_dbc (largest spur) | >= 55 | 67.86 (101.6 MHz) | 67.26 (101.6 MHz) | met |
| power | pa_mw | <= 14 | 11.93 | 12.03 | met |
| model_agreement | sfdr_gap_db | <= 3 | 1.98 | 2.59 | met |
| ramp | err_lsb | <= 0.5 | 0.040 | 0.046 | met |

pa_mw now counts VDDA and VDDS from the board. The ideal figure also held the kit clock buffer, which
was fed from VDDA and is now outside the macro, and the new one holds about 0.14 mW of gate leakage of
the banks.

## Supplies behind the package

Peak-to-peak ripple in mV, over the pattern from its first switching edge (glitch, step) or over the
128 measured periods (sine). Each rail is taken against the board ground.

| bench | VDDA | VSSA | VDDS | VSSS | VDDA-VSSA | VDDS-VSSS | VDDA-VSSS | FS drift |
|---|---|---|---|---|---|---|---|---|
| glitch | 417 | 421 | 404 | 409 | 5.5 | 24.8 | 12.1 | |
| step | 420 | 425 | 406 | 411 | 5.5 | 25.2 | 12.2 | |
| sine | 133 | 134 | 130 | 131 | 2.7 | 10.4 | 5.1 | 0.034 % |

The pairs hold together, and VDDA-VSSS stays inside the ON switch's 15 mV budget. The large figures
against the board are the whole die ringing near 7 GHz on its eight supply wires after the full-scale
steps, with the 2 pF loads on the board ground as its capacitance (runs/decoupling_sizing.md). That
common motion, and the supplies' recovery over the two periods after a full-scale cycle, leave the
output 1.5 to 3.5 LSB off its final waveform one period after the step, so settle_ns reads the end of
its window.

## CPU time

| bench | ideal, 5172157 | package, 8c9e077 | change |
|---|---|---|---|
| glitch | 267.5 s | 328.1 s | +22.7 % |
| step | 224.1 s | 291.7 s | +30.2 % |
| sine (with its model half) | 1,211.8 s | 1,599.9 s | +32.0 % |

User CPU seconds from /usr/bin/time. The ringing of the package modes costs timepoints, and every
whole-DAC bench grows by more than the 15 % that the sign-off may take.
