# Settling at ss_hot and the ring of VSSS

The CI run of commit 2eae79b (runs/signoff_ci.md) read full-scale settling of 1.862, 1.752, 2.103 and
1.837 ns at tt, ss_cold, ss_hot and ff_hot, so the row was missed at ss_hot alone. The runs below
find the cause and size the decoupling that meets it.

## Commands

Each run is a copy of the tree of commit 2eae79b in its own folder under /tmp/var, with its own
`make build` (one at a time, because the kit's via generator writes a fixed file in /tmp and two
parallel builds broke each other), then

    signoff sim signoff/dac.toml step --corner ss_hot --out build/sim_NAME

with up to six simulations sharing the 8 cores. The probe copy added saves of cell 31's gates,
common node, source node, cascode and finger currents and the bias lines to benches/step.sp and wrote
them to probe.txt; its printed figures equal those of CI. The decoupling changes are instances added
to cells/dac_top.sp (and to benches/decap_z.sp for its run).

## What the tail is

In the probe run, after the up step at ss_hot the output is 2.4 LSB above its final value 1.5 ns
after the CLK edge and crosses 0.5 LSB at 2.10 ns. Cell 31's cascode current has settled by then
(0.06 uA off), but its ON switch still delivers 0.29 uA more, because the common node is falling at
about 4.4 mV/ns. The switch's source-gate voltage has settled to 0.05 mV/0.1 ns, so the common node
follows its gate, which sits on VSSS, and VSSS on the die moves from +1.3 mV at 1.1 ns to -0.85 mV at
2.0 ns against the board. The common nodes' capacitance (about 60 fF a unary cell) turns that motion
into output current on the ON side. With the VSSS bond wires made almost ideal (1 pH and 1 mohm,
diagnosis only) the same bench reads settle 1.47 ns and a pre-edge deviation of 0.14 LSB, against
2.10 ns and 32.8 LSB.

## Runs

| run | change | settle up / down (ns) | start up / down (ps) | from CLK (ns) | pre-edge (LSB) / area (pV s) | VDDA-VSSS pp (mV) |
|---|---|---|---|---|---|---|
| CI, probe | none | 2.103 / 2.082 | 0 / 0 | 2.103 | 32.8 / 0.128 | 7.2 |
| e4 | VSSS bond wires 1 pH, 1 mohm (diagnosis) | 1.470 / 1.467 | 264 / 262 | 1.734 | 0.14 / 0.002 | 3.2 |
| e1 | second VDDA-VSSS bank | 2.142 / 2.244 | 0 / 0 | 2.244 | 32.4 / 0.067 | 3.5 |
| e3 | three VDDA-VSSS banks | 1.863 / 2.049 | 255 / 264 | 2.313 | 32.4 / 0.045 | 2.4 |
| e6 | second VDDS bank | 2.069 / 2.056 | 0 / 0 | 2.069 | 33.0 / 0.122 | |
| e7 | second VDDS bank and three VDDA-VSSS banks | 1.715 / 1.652 | 254 / 265 | 1.969 | 32.5 / 0.034 | |

Neither bank alone meets 2.0 ns. With both, the pre-edge deviation's net area falls to a quarter, the
transition starts 0.25 ns after the edge instead of at it, and the tail after it is shorter.

e7 at the other corners (same commands with `--corner C`):

| corner | settle up / down (ns) | from CLK up / down (ns) | pre-edge peak (LSB) |
|---|---|---|---|
| tt | 1.420 / 1.242 | 1.581 / 1.415 | 54.3 |
| ss_cold | 1.187 / 1.084 | 1.433 / 1.364 | 39.3 |
| ff_hot | 1.425 / 1.233 | 1.546 / 1.350 | 54.7 |

`signoff sim signoff/dac.toml decap_z --corner tt` before and with e7's banks:

| pair | before: peak, frequency, Q | e7: peak, frequency, Q |
|---|---|---|
| VDDA-VSSA | 2.44 ohm, 254 MHz, 1.05 | 2.23 ohm, 550 MHz, 0.92 |
| VDDS-VSSS | 1.22 ohm, 151 MHz, 0.81 | 0.73 ohm, 86 MHz, 0.99 |
| VDDA-VSSS | 1.91 ohm, 767 MHz, 1.07 | 1.14 ohm, 174 MHz, 1.19 |

Each bank keeps its own damping resistors, so two banks in parallel halve the resistance with the
capacitance doubled, and the Q of the VDDS and VDDA-VSSS modes rises to about one. Both stay below
1.2.

## Result

Commit after 2eae79b: cells/dac_top.sp holds XDECS1 and XDECS2 (dac_decap_vdds) and XDECX1 to XDECX3
(dac_decap_vdda on VDDA and VSSS). The decoupling's gate area grows from 256,000 to 512,000 um^2
(384,000 um^2 of dac_decap_vdds and 128,000 um^2 of dac_decap_vdda), about 0.61 mm^2 drawn with 20 %
for taps and spacing, and 0.68 mm^2 with the VSW bank. The whole sign-off with it is in
runs/signoff_ci.md.

## The pre-edge deviation and the return of the data edges (commit 47daef7)

Two diagnosis copies of commit 47daef7 (the circuit of the CI run of 47daef7 in runs/signoff_ci.md),
each with its own build folders copied from that clone, ran

    signoff sim signoff/dac.toml step --corner tt --out build/sim_NAME

beside the CI run and three power-up runs on the 8 cores.

| run | change | settle up / down (ns) | from CLK up / down (ns) | pre-edge up / down (LSB) | net area up / down (pV s) | VDDA to board (mV) | VDDS-VSSS (mV) |
|---|---|---|---|---|---|---|---|
| CI of b98ba80 | none | 1.416 / 1.240 | 1.576 / 1.413 | 55.2 (worst) | 0.031 (worst) | 221 | 3.3 |
| g1 | the gate pull-downs of the 67 registers (XMN12, XMN14) on a ground of their own, 1 pH and 1 mohm to the board | 2.152 / 1.135 | 2.313 / 1.307 | 52.4 / 68.9 | -0.0129 / -0.0223 | 153 | 2.9 |
| r1 | the 67 data stand-ins' ramps referred to the die's VSSS through a unity VCVS, in place of the board ground | 1.182 / 1.183 | 1.349 / 1.348 | 0.10 / 0.21 | -0.0090 / -0.0048 | 88 | 3.2 |

g1 was meant to split the switch gates' ON level from the registers' ground, and made the deviation
and the settling worse: with the gates held to the board while the die moves against it, each ON
switch's gate-source voltage follows the die's whole motion. r1 keeps the data edges' charge on the
die. The deviation falls from 55 to 0.21 LSB, and settling from 1.42 to 1.18 ns. So nearly all of the
pre-edge deviation in the current circuit is the 63 thermometer lines' charge entering through the
data pins and leaving through the macro's ground wires, which lifts the die against the board. The
outputs, loaded on the board, take that motion through their capacitance to the die. In the earlier
circuit of runs/decoupling_sizing.md the same change left 20 of 66 LSB, because the die then also
rang on its own.

r1 is a bench change, not a design. A datapath on the same die as the macro would return much of this
charge on the die, but the benches keep the datapath's supply ideal and on the board, as the package
rule of the plan sets. Data input buffers inside the macro on VDDS and VSSS were proposed as the
design change and read by one reader before design work (doc/design_review.rst, review of the data
input buffers). The reading found that the buffers would draw the lines' charge from the rails that
hold the switch gates, that about 12 fF rather than 20 fF of each pin's load moves to the die at the
data edge, so the deviation would fall to about 11 LSB and not to 0.5, and that the figure is not yet
defined in the plan. The buffers were not built. pre_edge_deviation stays in signoff/pending.
