# D[9:0] timing at the pins

The datapath samples D on CKD, which reaches its registers through dac_clkdrv and the routed clock
tree, so the window in which D must be stable lies after the CLK edge at the IP's pins. The setup and
hold at the pins are set in flow/dac_datapath.sdc (d_setup, d_hold), the input delays follow from them
and from the range of CLK to CKD, and the flow must meet them at its slow and fast corners.

## CLK to CKD at the fastest crossing

runs/clkdrv_skew.md (third round) gives CLK to CKD from 151 ps (ff_hot) to 319 ps (ss_hot). The
fastest point the specification allows, ff at 1.32 V and -40 C, was not run there, so clkdrv_skew was
run once more at the crossing corner ff_cold_high of benches/blocks.toml, on commit b89141e (the
driver and registers of the third round):

    signoff sim benches/blocks.toml clkdrv_skew --corner ff_cold_high --out build/sim_clkdrv_ffcold

350 s of CPU, no "timestep too small".

| figure | ff, 1.32 V, -40 C |
|---|---|
| CLK to CK, rising (ps) | 137.9 |
| CLK to CKD, rising (ps) | 135.9 |
| CK to CKD, rising / falling (ps) | -2.1 / -3.0 |
| CK-CKB skew, rising / falling (ps) | -1.6 / -0.7 |
| CK rise, 10 to 90 % (ps) | 62 |
| clock driver power (mW) | 2.83 |

The SDC takes CLK to CKD as 0.135 to 0.320 ns and CK 2 to 4 ps after CKD. The bench loads CKD with an
sg13g2_buf_16 input and 20 fF, and the routed tree's root is an sg13g2_buf_4, so the routed CKD may
be a few ps faster than measured; the 0.066 ns setup slack below covers that.

## Figures at the pins

| figure | value |
|---|---|
| D setup before the rising edge of CLK | -0.10 ns |
| D hold after the rising edge of CLK | 0.75 ns |

D must be stable from 0.10 ns to 0.75 ns after each rising edge of CLK. A source launching D on the
falling edge of CLK meets this with a clock-to-D delay of 0 to 1.1 ns, board skew included. The
routed flow (runs/flow.md) meets them with 0.066 ns of setup slack (fast corner, CLK to CKD 0.135 ns)
and 0.119 ns of hold slack (slow corner, CLK to CKD 0.320 ns), the 5 % derate included. The output
delays hold the cell register's needs at ss_hot, setup 200 ps and hold 50 ps against CK
(runs/latch_timing.md), with 23 fF on each output.

## Gate-level run at the window

Part of the flow bench, run of commit 3474020 as in runs/flow.md (`signoff sim signoff/dac.toml flow
--corner tt`). The routed netlist (6_final.v) runs in Icarus with the kit's cell models and the SDF
that OpenSTA writes at the slow and at the fast corner. CKD is CLK delayed by 0.135 or by 0.320 ns.
D carries each code only over its window after the CLK edge and is unknown elsewhere. The codes are
ten of 512 while reset is released, 511 and 512 in turn 64 times, 0 and 1023 in turn 32 times, and
64 codes of a fixed 10-bit LFSR. At every CK edge each output must hold the code of two edges before
over 200 ps before to 50 ps after CK, with no change in between (171 checks a run).

Icarus does not apply the SDF's setup and hold checks, so its registers sample at the clock edge
alone. The window given to D is therefore narrowed by the largest register setup and hold in each
SDF (0.234 and 0.000 ns at slow, 0.085 and 0.000 ns at fast, negative holds counted as 0). The SDF
carries no derate.

| SDF | CLK to CKD 0.135 ns | CLK to CKD 0.320 ns |
|---|---|---|
| slow | 0 failures | 0 failures |
| fast | 0 failures | 0 failures |

Verdict: d_timing_failures = 0, row datapath_d_timing met.

### Margin of the run

To see that the run fails where the timing does, the D window was shifted later or earlier by 25 ps
steps on the same results (hand run, build/sim_flow/spec/flow/tt, 35 s of CPU), calling
`simulate` of flow/run.py with d_start and d_end both moved by the shift and all else as in the bench.

| SDF, CLK to CKD | shifts that pass (ps) | first failing shifts |
|---|---|---|
| slow, 0.135 ns | -275 to +75 | +100 (165 of 171 checks) |
| slow, 0.320 ns | -75 to +250 | -100 (99), +275 (90) |
| fast, 0.135 ns | -175 to +50 | +75 (165) |
| fast, 0.320 ns | -175 to +250 | -200 (165), +275 (165) |

The run's setup margin is 50 to 75 ps at fast with the fastest driver, where the STA gives 0.066 ns.
Its hold margin is 75 to 100 ps at slow with the slowest driver, where the STA gives 0.119 ns. The
run is the stricter there because it counts the registers' negative hold (-0.04 to -0.14 ns at slow) as 0.
