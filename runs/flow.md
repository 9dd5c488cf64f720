# Datapath flow

flow/run.py runs the stock OpenROAD-flow-scripts flow (OpenROAD 26Q2, Yosys 0.69 with read_slang) on
rtl/dac_datapath.sv with flow/config.mk and flow/dac_datapath.sdc, timing and repairing the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together with a 5 % derate. The timing is then
read again from 6_final.odb and the flow's RCX SPEF with the committed SDC, in one OpenROAD session with
both corners.

Commit 3474020, from the worktree root:

    signoff sim signoff/dac.toml flow --corner tt --out build/sim_flow

CPU time 164.8 s user and 14.4 s system, 136.6 s wall, of which 93 s in the ORFS stages (55 s in
detailed routing). NUM_CORES is 2.

| figure | value |
|---|---|
| setup_slack_ns | 0.066 |
| hold_slack_ns | 0.112 |
| route_violations | 0 |
| route_antenna_nets | 0 |
| pd_mw (typical, 1.20 V, 25 C) | 4.288 |
| d_timing_failures | 0 |
| cells | 362 |

Verdict: rows datapath_setup, datapath_hold, datapath_route and datapath_d_timing met.

## Slack by group and corner

From an OpenROAD session on the same results with the committed SDC (find_timing_paths, worst path of
each group).

| group | slow setup | slow hold | fast setup | fast hold |
|---|---|---|---|---|
| D[9:0] to the code register | 0.098 | 0.119 | 0.066 | 0.300 |
| register to register | 0.668 | 0.529 | 1.480 | 0.208 |
| output register to T, B | 0.814 | 0.759 | 1.388 | 0.286 |
| RST_N (max delay 1.0 ns) | 0.631 | | 0.855 | |

The worst hold slack, 0.112 ns, is a removal check of the synchronised reset. The clock tree has
three levels of sg13g2_buf_8 under an sg13g2_buf_4 root, fanout at most 8, and puts the registers
0.17 ns (fast) to 0.45 ns (slow) behind the clock port. The post-tree repair found no setup or hold
violation. The finish report lists no slew, capacitance or fanout violation.

## Size

| item | value |
|---|---|
| standard cells (no fill) | 362, of which 79 registers and 78 port buffers |
| cell area | 6,363 um^2 |
| die | 159 x 159 um (core 14,922 um^2 at 35 % utilisation) |

## Logic power

The routed netlist plays two periods of the test sine (SINE_CODES, 256 clock periods) in Icarus with
the typical SDF, D changing 1 ns after each CLK edge and CLK to CKD 203 ps (tt in runs/clkdrv_skew.md).
OpenROAD reads the VCD of those 256 periods (1,111 pins annotated) and reports at the typical corner:

| group | power (mW) |
|---|---|
| registers | 2.657 |
| combinational, with the port buffers | 0.449 |
| clock tree | 1.182 |
| total | 4.288 |

Leakage is 0.08 uW. The registers and the clock tree take about 90 % of the total, so
the figure depends little on the codes. An earlier hand run whose dump ended in unknown values gave
4.295 mW.
