# Full-scale settling behind the package: where the error comes from, and supply feeds tried

The step bench at tt on copies of commit 7c0bd02, each copy changed as its row says, every run
behind the package of `benches/dac_package.inc`:

    signoff sim signoff/dac.toml step --corner tt    # in each copy

The error is v_diff against the final code's steady waveform (the fifth period after the step, at
the same clock phase), in LSB, and settling must end 2.0 ns after the transition starts (about 0.2 ns
after the CK edge). Ripple is peak to peak at the pins. CPU is user seconds with five to seven runs
sharing the machine, so it compares only roughly.

## Where the error comes from

With the bond wires of 7c0bd02 (run s0) and with every wire made 1 mohm and 1 pH (run s1), the error
in 50 ps bins after the up step, largest in the bin:

| time after the CK edge | 1.5 ns | 1.8 ns | 2.1 ns | 2.3 ns | 2.5 to 2.9 ns | 3.0 to 4.0 ns |
|---|---|---|---|---|---|---|
| s0, package | 4.7 | 3.5 | 1.6 | 2.3 | 0.1 to 0.6 | 0.6 to 1.2 |
| s1, ideal | 0.8 | 0.4 | 0.1 | 0.1 | 0.0 | 0.0 |

Three things keep s0 outside the band.

- The full-scale step flips 67 switch-gate pairs at once, and the registers draw about 13 pC more
  than in a held cycle. VSSS moves about 7 mV against VDDA and rings back through the VDDS-VSSS
  package mode (about 150 MHz). Each ON switch's gate follows VSSS and its common node follows the
  gate, so the common nodes of the ON side draw C dV/dt from the output. The error follows the slope
  of VSSS against VDDA: 4.4 LSB (34 uA on the ON side) at 13 mV/ns near 1.5 ns, which corresponds to
  about 2.6 pF, the order of 67 common nodes with their wire, switch wells and junctions.
- The bond-wire currents (run c0, the same circuit with the wire, CLK and data pin currents saved)
  show that in a held period the die moves by only 4 mV against the board. At the step, the output
  current into the loads swings from -5 mA to +14 mA within 150 ps, because every cell's common node
  is dragged down while its gates cross, and the data edges a period earlier inject about 0.7 pC
  through the data pins. Both ring the whole die against the board by about 0.2 V. That ring
  decays by about 1.5 ns after the edge.
- The clock feeds through every period by about 25 LSB at each CK edge (also with ideal supplies),
  with slopes near 1 LSB a picosecond. When the register supply sits a millivolt away from its held
  level, CK arrives about 0.25 ps later (u3 below) and the feedthrough of the periods after the step no longer
  matches that of the fifth: 0.5 to 1 LSB at 2.3 ns and 3.3 ns.

The pre-edge deviation (57 to 68 LSB in every run) is the data edges' ring; where it has not died by
the CK edge, the transition is taken to start at the edge itself (start 0 ps below) and the settling
time grows by 0.2 ns.

## Supply feeds and banks tried

Series resistors between the VDDS and VSSS pins and an on-die island that carries the registers, the
clock driver, XDECS and XDECX, so the package mode becomes an RC recovery. Ideal resistors in the
copies.

| run | change from 7c0bd02 | settle up / down (ns) | pre_edge (LSB) | VDDS-VSSS (mV) | VDDA-VSSS (mV) | CPU |
|---|---|---|---|---|---|---|
| s0 | none | 3.81 / 4.0 | 62.7 | 25.5 | 13.3 | 399 s |
| s1 | bond wires 1 mohm and 1 pH | 1.53 / 1.53 | 1.34 | 6.7 | 4.0 | 306 s |
| r1 | 1 ohm in VDDS and in VSSS | 3.27 / 3.37 | 60.1 | 19.0 | 18.6 | 364 s |
| r2 | 2 ohm each | 3.40 / 3.31 | 58.6 | 16.5 | 31.6 | 363 s |
| r4 | 4 ohm each | 3.45 / 3.26 | 57.3 | 12.3 | 54.6 | 365 s |
| r2x | 2 ohm each, three XDECX | 3.38 / 3.29 | 60.6 | 16.5 | 30.1 | 376 s |
| r2s | 2 ohm in VDDS only | 3.26 / 3.39 | 60.3 | 36.9 | 13.5 | 369 s |
| q1 | 1 ohm in VDDS only | 3.25 / 3.39 | 61.2 | 28.8 | 13.2 | 303 s |
| q2 | 3 ohm in VDDS only | 3.25 / 3.39 | 59.4 | 44.4 | 13.8 | 309 s |
| q3 | 2 ohm in VDDS, 1 ohm in VSSS | 3.28 / 3.33 | 59.3 | 24.0 | 18.3 | 311 s |
| q4 | 4 ohm each, two XDECS | 2.35 / 2.22 | 56.7 | 6.3 | 55.0 | 301 s |
| q5 | 4 ohm each, XDECS without its damping resistors | 3.34 / 3.32 | 57.7 | 3.2 | 54.6 | 389 s |
| q6 | q5 with two XDECS | 3.43 / 2.35 | 56.8 | 1.7 | 55.1 | 378 s |
| q7 | 2 ohm each, two XDECS | 3.24 / 3.24 | 58.2 | 8.2 | 31.8 | 395 s |
| q8 | 6 ohm in VDDS, 2 ohm in VSSS, two XDECS | 1.68 / 2.14 | 56.7 | 50.5 | 29.6 | 340 s |
| u1 | 0.5 ohm each, two XDECS | 3.29 / 3.34 | 61.4 | 10.6 | 13.2 | 381 s |
| u2 | 1 ohm each, two XDECS | 3.24 / 3.32 | 60.2 | 9.5 | 18.7 | 371 s |
| u3 | u1 without the damping resistors | 3.29 / 3.29 | 61.6 | 3.0 | 13.4 | 370 s |
| u4 | two XDECS, no resistors | 3.31 / 3.44 | 62.2 | 12.6 | 13.7 | 383 s |
| t1 | switch-drive stage (the NOR pair) on its own island, 4 ohm and its own XDECS; the rest on 4 ohm | 3.22 / 3.26 | 60.5 | 7.6 | 103 | 326 s |
| t2 | t1 with 1 ohm for the rest | 3.13 / 3.26 | 61.1 | 6.0 | 113 | 328 s |
| k1 | registers on an island behind 1 ohm each with its own XDECS, clock driver on the pins | 3.30 / 3.44 | 60.4 | 4.7 | 13.7 | 348 s |
| k2 | k1 with 4 ohm | 3.13 / 3.28 | 53.4 | 3.3 | 12.8 | 357 s |
| x1 | switch-gate high level 0.35 V below VDDS (ideal source in each register) | 3.81 / 4.0 | 67.3 | 16.6 | 12.7 | 342 s |
| x2 | 0.5 V below VDDS | 3.21 / 3.40 | 68.8 | 11.4 | 11.8 | 351 s |

A resistive feed turns the 150 MHz ring into a slow recovery, and the error between 1.5 and 2.2 ns
falls from 4.7 to 0.2 to 0.6 LSB (r4). Most of these runs also took less CPU than s0 (1 to 25 %), since
the damped modes need fewer timepoints, though the shared machine blurs the figure. What stays is the register supply's shift by the
step's charge divided by the bank, with its CK delay and gate levels. Only a doubled bank brings that
under the band for most of the window (q4, q8), and even there the next CK edge (2.3 ns) reads 0.4 to
0.9 LSB. The figure then depends on where a sub-LSB bump falls, as q4, q6 and q8 show. In the runs
with a long feed time constant (q4, q8: 38 ns) the island is still drifting from the operating
point of the run's .ic, by about 0.4 mV a period, which shows in the CK delay. A gate-drive high level
below VDDS (x1, x2) slows the switching and does not help.

## Verdict

Missed in every copy: the best is q8 with 1.68 / 2.14 ns at tt, against the 2.0 ns limit, and no
copy was run at other corners. No change is taken into the design. The figure
needs the registers' supply charge not to depend on the code, or a drive whose switch-gate charge
returns to the supply it came from within the cycle, and a transition that does not drag the common
nodes down. Both belong to the register and switch-drive design. A bank larger than two XDECS (more
than 0.5 mm^2 of decoupling) was not tried.
