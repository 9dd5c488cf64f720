# Switch conduction through the mid-code transitions

The glitch bench prints, from benches/glitch.sp and meas/glitch.py, the least summed current of the
four switch fingers of unary cell 31 (which turns on at 511 to 512) and of the 1 LSB cell (binary cell
63, which turns off there) through both mid-code transitions, as a share of the cell's steady
current, and the largest fall of each cell's common node below its level in the period before the
edge. The plan's aim is at least 50 % and at most 50 mV (the plan, section
'Changes after the signed-off macro').

## tt, behind the package (tree of commit 79fcef1 with the measure added, committed as 2a87399)

One run on a copy of the tree:

    signoff sim signoff/dac.toml glitch --corner tt

| figure | unary cell 31 | 1 LSB cell |
|---|---|---|
| least summed switch current | 0.61 % | 5.20 % |
| common-node dip | 206 mV | 90 mV |

The glitch itself reads 0.145382 pV s, as in the CI run of 79fcef1, so the added probes leave the
run unchanged. Both cells nearly stop conducting through the transition while their common nodes
fall. A likely mechanism, not yet tested by a run: the gate of the switch that turns on falls from
VDDS to VSSS and pulls the common node down through its gate-source capacitance faster than the
cell's current (62.5 uA, 3.9 uA for the 1 LSB cell) can follow, so both switches are off for a moment.

## Every corner, CI of 2a87399 (runs/signoff_ci.md)

| corner | cell 31 least current | cell 31 com dip | 1 LSB cell least current | 1 LSB cell com dip | crossing_v |
|---|---|---|---|---|---|
| tt | 0.61 % | 206 mV | 5.20 % | 90 mV | 0.111 V |
| ss_cold | 1.14 % | 208 mV | 7.33 % | 100 mV | 0.055 V |
| ss_hot | 4.35 % | 187 mV | 16.6 % | 86 mV | 0.083 V |
| ff_hot | 0.15 % | 245 mV | 2.11 % | 93 mV | 0.187 V |

The equal-finger array's glitch run at tt (glitch_eqf, same CI) reads a cell 31 dip of 210 mV.

## The waveform at tt

From the tt record above, at the 511 to 512 edge (times after the clock edge): GP31 starts to fall at
290 ps and reaches 0.41 V at 350 ps while GN31 is still low; com31 falls with it from 0.49 V to
0.30 V although the P switch carries no current yet, and GN31 is pulled to -0.16 V. At 370 ps GP31 is
at 0.13 V, GN31 at 0.04 V and com31 at 0.30 V: neither switch has more than 0.27 V of source-gate
voltage, and the cell's summed current is 0.6 uA. The P switch takes the current from 390 ps and
overshoots to 88 uA at 490 ps while com31 recovers to 0.52 V. So the common node is dragged down by
the falling gate before that switch conducts, and the low crossing then finds both switches off.

## Probe e1: the switch wells of cell 31 on VDD (tt)

The switch wells sit on the common node (cells/dac_array.sp) so that the back gate does not raise
the switches' threshold, which with the wells on VDD took the cascode out of saturation at ss_hot. An
off switch's gate then couples into the common node through its gate-to-well capacitance as well as
its overlap. To see how much of the dip that is, a copy had the four switch fingers of cell 31 alone
with their bulk on VDD, in the merged array netlist and in the schematic it is compared with:

    sed -i -E 's/^(XM[PN]31[ab] \S+ G[PN]31 com31) com31 /\1 VDD /' build/merged/dac_array.spice
    sed -i -E 's/^(XM[PN]31[ab] IOUT[PN] G[PN]31 com31) com31 /\1 VDD /' build/schematic/dac_array.sp cells/dac_array.sp
    signoff sim signoff/dac.toml glitch --corner tt

| figure | as built | e1 |
|---|---|---|
| cell 31 least current | 0.61 % | 3.34 % |
| cell 31 com dip | 206 mV | 125 mV |
| com31 held | 0.489 V | 0.578 V |
| cascode V_SD held / least | 0.442 / 0.397 V | 0.355 / 0.328 V |
| glitch | 0.145 pV s | 0.076 pV s |
| peak / energy | 1.43 mV / 0.207 pV s | 1.41 mV / 0.170 pV s |

The wells carry about 40 % of the dip; the rest comes through the overlap and the off switch's own
gate charge. The probe changes one cell of 67, at one corner, and costs the cascode 87 mV of
headroom, so it is not a design: it shows that a drive which keeps the cell conducting has to hold
the common node against the falling gate (a smaller or slower fall of the gate that turns on, or a
crossing set against the common node), and that the glitch falls when the cell keeps conducting.

## What a drive has to do (reasoning from the records above, no run)

The register's NOR pair lowers the gate that turns on first and raises the other only once that gate
is low, which keeps the crossing low (0.11 V at tt). Were both edges at once, the falling gate's and
the rising gate's coupling into the common node would largely cancel, since the two switches are
alike; with the rising edge held back, the falling gate's charge (its overlap and, with the wells on
the common node, its gate-to-well capacitance, about 1.2 V times some tens of fF) lands on the common
node alone, and the cell's 62.5 uA cannot return it within the fall. A drive that keeps a switch
conducting has then to lower that charge (a smaller swing of the gate that turns on), balance it (the
rising gate moving while the other falls, with a crossing that still lies below the common node less
a threshold), or both; the finger sizes follow from the swing chosen.

Verdict: the aim is missed at every corner. In signoff/pending (switch_conduction); the probe is not
counted as a drive attempt.

## Pre-edge deviation as a peak and a net area (d10)

The step bench prints the net area of the deviation in the period before each full-scale edge
beside its peak (meas/settle.py). One run at tt on a copy of the same tree:

    signoff sim signoff/dac.toml step --corner tt

| step | peak (LSB) | net area (pV s) |
|---|---|---|
| up | 54.6 | +0.049 |
| down | 66.6 | -0.149 |

Settle and full scale read 3.952 ns and 3.988 mA, as in the CI run of 79fcef1. At every corner, CI
of 2a87399:

| corner | peak up / down (LSB) | net area up / down (pV s) |
|---|---|---|
| tt | 54.6 / 66.6 | +0.049 / -0.149 |
| ss_cold | 27.8 / 48.4 | +0.012 / -0.132 |
| ss_hot | 20.3 / 37.6 | +0.022 / -0.191 |
| ff_hot | 58.5 / 58.2 | +0.114 / -0.225 |

Behind the package the pre-edge deviation is the data edges' ring (runs/settle_package.md) with a
net area of up to 0.23 pV s, against at most 0.0055 pV s in the ideal-supply records of 5172157.
