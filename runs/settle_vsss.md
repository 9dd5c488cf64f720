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
