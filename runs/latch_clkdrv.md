# Cell register and clock driver, hand runs

Figures read from the logs of the last hand runs of benches/latch_timing.sp and
benches/clkdrv_skew.sp (plain ngspice, corner headers, the cells as committed), one run per corner.
The latch_timing run at tt predates the setup and hold checks of the deck, so it has no such line.

## latch_timing: kit buffer into dac_latch, D 100 ps before and 50 ps after the CK edge

| figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| data 100 ps before the edge taken on that edge (1 = yes) | not run | 0 | 0 | 1 | 1 |
| data changing 50 ps after the edge kept out (1 = yes) | not run | 0 | 0 | 1 | 1 |
| CK to switch-gate crossing (ps) | 98 | 159 | 155 | 69 | 65 |
| CK to crossing, data 100 ps before the edge (ps) | 284 | 795 | 656 | 72 | 66 |
| gate crossing voltage (V) | 0.093 | 0.066 | 0.084 | 0.141 | 0.114 |
| register power, data toggling every cycle (uW) | 114 | 76 | 78 | 125 | 120 |
| register power, static data (uW) | 37 | 26 | 26 | 44 | 42 |

At the slow corners the register does not meet its 100 ps setup and 50 ps hold, and CK to crossing
is 155 to 159 ps against 150 ps. In the whole-DAC benches the cell data arrives about 0.3 ns after the
datapath's clock edge, nearly a whole period ahead of the next CK edge, so the whole DAC converts at
every corner; the register's own setup and hold stand in signoff/pending.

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
