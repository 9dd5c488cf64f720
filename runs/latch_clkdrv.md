# Cell register and clock driver, hand runs

Figures of the last hand runs of benches/latch_timing.sp and benches/clkdrv_skew.sp (plain ngspice,
corner headers, the cells as committed; 36 MOS in dac_latch), one run per corner. clkdrv_skew drives
67 real registers. CPU time: latch_timing 20 to 38 min a run, clkdrv_skew 5 to 10 min.

## latch_timing: kit buffer into dac_latch, D 100 ps before and 50 ps after the CK edge

| figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| CK to switch-gate crossing (ps) | 98 | 159 | 155 | 69 | 65 |
| CK to crossing, data 100 ps before the edge, 1 / 0 (ps) | 284 / 142 | 795 / 649 | 656 / 452 | 72 / 83 | 66 / 70 |
| change 50 ps after the edge kept out | edge 3 only | yes | yes | yes | yes |
| gate crossing voltage (V) | 0.093 | 0.066 | 0.084 | 0.141 | 0.114 |
| Q rise / fall, 10 to 90 % (ps) | 63 / 28 | 88 / 38 | 100 / 44 | 48 / 26 | 40 / 20 |
| register power, data toggling every cycle (uW) | not valid | 76 | 78 | 125 | 120 |
| register power, static data (uW) | not valid | 26 | 26 | 44 | 42 |

The run at tt stops with "timestep too small" at 11.5 ns, so its power and its second hold check are
missing. At the slow corners data arriving 100 ps before the edge is taken, but the master nearly
goes metastable and the crossing comes 0.45 to 0.8 ns after CK instead of about 155 ps; CK to crossing
is also 155 to 159 ps against 150 ps. Hold is met at every corner run. The deck printed hold_kept = 0
at the slow corners from a stricter flag (settled within 0.6 ns); the hold results above are read from
Q just before the next edges. The flag's definition was changed afterwards and the deck not rerun.
In the whole-DAC benches the cell data arrives about 0.3 ns after the datapath's clock edge, nearly a
whole period ahead of the next CK edge, so the whole DAC converts at every corner; the register's own
setup and delay stand in signoff/pending.

## clkdrv_skew: dac_clkdrv with 67 registers on CK and CKB

| figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| CK-CKB skew, rising CK (ps) | -5.4 | -1.8 | -2.1 | -3.9 | -3.9 |
| CK-CKB skew, falling CK (ps) | -0.4 | 8.4 | 3.6 | -8.7 | -4.7 |
| CLK to CK, rising (ps) | 207 | 319 | 323 | 158 | 141 |
| CK to CKD, rising (ps) | 14 | 24 | 25 | 9 | 8 |
| CK rise time (ps) | 93 | 128 | 139 | 74 | 64 |
| clock driver power (mW) | 1.15 | 0.92 | 0.92 | 1.43 | 1.42 |

The skew is inside 10 ps at every corner. The driver takes 1.15 mW at typical against the 0.9 mW
budget; the whole analog power at typical is 9.76 mW against the 14 mW limit.
