# lesser-spur: 10-bit 500 MS/s current-steering DAC, IHP SG13G2

lesser-spur is a transmit DAC for a radio baseband. It converts a 10-bit code at up to 500 MS/s into a
differential current of 0 to 4 mA full scale, meant for a 50 ohm double-terminated load (25 ohm to
ground on each output). It is built on the kit's sg13_lv devices at 1.2 V and has no trim.

The six MSBs drive 63 unary cells of 16 LSB and the four LSBs drive binary cells of 1, 2, 4 and 8
LSB. Each cell is a cascoded PMOS source with a PMOS switch pair. Every unary switch side is split
into two 12 um fingers, one at L = 0.14 um and one at 0.30 um, so the halves change state at
different gate voltages and the switching charge is spread out. A five-transistor OTA holds FSADJ at
the reference across the external set resistor and biases the whole array through a global NMOS
mirror and a local PMOS cascode bias. The input datapath registers the code, decodes the MSBs into
the thermometer code and registers all 67 cell bits again on the same edge. A register in each
cell drives its two switch gates between VSSS (ON) and an OFF level VSW of 0.22 to 0.40 V, and turns
the new side on before it turns the old side off, so one switch of every cell conducts through each
transition. VSW comes from a servo (dac_swref) that holds the leak of an OFF switch near 0.1 % of its
cell's current (0.06 to 0.16 % over the corners), so the OFF level rises with temperature. The registers, the clock driver and the servo
have their own supply pair (VDDS, VSSS), so the array's supply carries only steady current, and the
macro holds its own decoupling.

## Block diagram

```
 D[9:0], RST_N --> dac_datapath -- T[62:0], B[3:0] --> 67 x dac_latch -- gates --> dac_array --> IOUTP, IOUTN
                   (VDDD logic)                         (cell registers, VDDS)       ^ VBP, VBC
                        ^ CKD                                ^ CK, CKB   ^ VSW       |
 CLK -----------> dac_clkdrv --------------------------------+           |           |
                                           dac_swref (VDDS) -------------+           |
 VREF --> dac_ota --> dac_gbias --> dac_lbias ---------------------------------------+
 FSADJ <-- R_SET 4.8 kohm to the board's ground (external)
```

![drawn current-cell array](array_layout.png)

The drawn array holds the 67 sources as common-centroid quarters inside a ring of dummies, with the
cascodes and switch fingers beside the output lines.

## Pins

| Pin | Direction | Supply | Bond wires | Function |
|---|---|---|---|---|
| D[9:0] | input | VDDD | | offset-binary code, 0 to 1023 |
| RST_N | input | VDDD | | asynchronous reset, released on a CLK edge; the output holds code 512 in reset |
| CLK | input | VDDS | 1 | sample clock, rising edge |
| IOUTP, IOUTN | output | VDDA | 1 each | differential current outputs; IOUTP carries the code's current |
| FSADJ | analog | VDDA | 1 | set resistor to the board's ground, with up to 5 pF of pin capacitance |
| VREF | analog input | VDDA | 1 | 0.6 V reference, up to 1 kohm source impedance |
| VDDA, VSSA | supply | | 2 each | supply and ground of the array and the bias chain |
| VDDS, VSSS | supply | | 2 each | supply and ground of the 67 cell registers and the clock driver |
| VDDD, VSSD | supply | | | logic supply and ground of the datapath |

The macro holds its own decoupling in MOS banks: two dac_decap_vdds on VDDS-VSSS, one dac_decap_vdda
on VDDA-VSSA and three on VDDA-VSSS, 1.61 nF bare and 4.83 nF behind damping resistors, and
dac_decap_vsw on VSW-VSSS (52,000 um^2 of NMOS with 79 pF of MIM above it). Their gate area is
564,000 um^2, about 0.68 mm^2 to be drawn beside the array (`runs/decoupling_sizing.md`,
`runs/settle_vsss.md`, `runs/swref.md`). The second VDDS bank and the three VDDA-VSSS banks are there
for settling at ss_hot: the ON switch gates sit on VSSS, and VSSS's ring against the board after a
full-scale step reaches the outputs through the cells' common nodes. VDDS must be up before the clock starts, because CLK is received on
VDDS. That order is stated. With VDDS last at tt the output is within 0.5 LSB of its code 0.107 us after
VDDS reaches 90 % (`runs/supply_order.md`).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDS, VDDD | 1.08 | 1.20 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Sample rate | | 500 | 500 | MS/s |
| VREF | | 0.60 | | V |
| R_SET | | 4.8 | | kohm |
| Load on each output (to the board's ground) | | 25 ohm with 2 pF | | |
| Package, each supply and ground bond wire | | 1 nH, 0.1 ohm | | |
| Full-scale current, I_FS = 1023 / 32 x VREF / R_SET | | 4.0 | | mA |

The output follows D three CLK periods later (input register, output register, cell register). D
must be stable from 0.10 ns to 0.75 ns after the rising edge of CLK at the pins, which is a setup of
-0.10 ns and a hold of 0.75 ns.

The corners below are those of the specification. The process, supply and temperature of each are
tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C) and ff_hot (1.32 V, 125 C). The
slow corners use the kit's worst-case resistors and capacitors and ff_hot the best-case ones.

## Performance

Each figure names its source. "Extracted" is a whole-DAC transistor run with the drawn array
extracted from its layout and the other analog blocks as schematics with junction areas and
estimated wire loads. "Schematic" is a transistor run without layout, and "model" is the real-number
SystemVerilog model with parameters from block runs of the extracted array at the same corner.

### Transistor rows

From the CI run of commit de964be in a clean clone (`runs/signoff_ci.md`); the CI runs of 79fcef1 and
2a87399 gave the same figures. Every whole-DAC figure is
behind the package: two bond wires of 1 nH and 0.1 ohm on each of VDDA, VSSA, VDDS and VSSS, with the
loads, the set resistor and the reference on the board's ground, and the macro's own decoupling. The
array is extracted with the resistance of its supply, output and source lanes. The reverse glitch,
peak and energy are printed by the glitch bench beside its row, with the least summed switch current
of the two cells that switch at mid-code and their common-node dips (CI of 2a87399,
`runs/switch_conduction.md`).

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Mid-code glitch, 511 to 512 | net area (pV s) | <= 1.0 | 0.145 | 0.198 | 0.166 | 0.121 | extracted |
| | reverse, 512 to 511 (pV s) | | 0.133 | 0.177 | 0.146 | 0.114 | extracted |
| | peak (mV) | | 1.43 | 1.68 | 1.36 | 1.20 | extracted |
| | energy (pV s) | | 0.207 | 0.302 | 0.256 | 0.159 | extracted |
| | least switch current, cell 31 (% of its current) | aim >= 50 | 0.61 | 1.14 | 4.35 | 0.15 | extracted, missed |
| | least switch current, 1 LSB cell (%) | aim >= 50 | 5.2 | 7.3 | 16.6 | 2.1 | extracted, missed |
| | common-node dip, cell 31 / 1 LSB cell (mV) | aim <= 50 | 206 / 90 | 208 / 100 | 187 / 86 | 245 / 93 | extracted, missed |
| Full-scale settling to 0.5 LSB | settle (ns) | <= 2.0 | 3.952 | 3.625 | 4.000 | 4.000 | extracted, missed |
| Full-scale current | I_FS (mA) | 3.88 to 4.12 | 3.988 | 3.998 | 4.015 | 3.982 | extracted |
| Full-scale current, array alone | I_FS (mA) | 3.88 to 4.12 | 3.990 | 4.000 | 4.016 | 3.983 | extracted with resistance |
| SFDR, 50.78 MHz, 0 dBFS | sfdr_tran (dBc) | >= 55 | 68.8 | 63.9 | 67.8 | 69.7 | extracted |
| Analog power (VDDA and VDDS), full-scale sine | P_A (mW) | <= 14 at tt | 12.04 | 9.89 | 9.97 | 16.49 | extracted |
| 64-code ramp | worst level error (LSB) | <= 0.5 at tt | 0.055 | | | | extracted |
| Bias loop phase margin, -40 / 125 C | (deg) | >= 60 | 71.5 / 83.2 | 79.0 / 86.5 | 79.0 / 86.5 | 65.5 / 79.6 | schematic |
| Bias start-up, -40 / 125 C | (us) | <= 10 | 2.78 / 4.00 | 4.74 / 7.16 | 4.74 / 7.16 | 1.72 / 2.49 | schematic |

Settling is missed at every corner. The full-scale step draws about 13 pC of switch-gate charge
from VDDS more than a held cycle, and the register supply's shift moves the ON switches' gates and
common nodes and the CK delay under a clock feedthrough of about 25 LSB. The switching transition
also rings the whole die against the board. The output stays 1 to 5 LSB off its final waveform
for a period and about 1 LSB in the next; with every bond wire made ideal it settles in 1.53 ns
(`runs/settle_package.md`). Resistive feeds of VDDS and a doubled bank came to 1.68 and 2.14 ns at
tt in hand runs and were not taken into the design. It stands in `signoff/pending`.

The specification states analog power at typical only. The 16.49 mW at ff_hot includes about 1.8 mW
of gate leakage in the decoupling banks at 1.32 V and 125 C. The ramp is specified at typical, and
the sine is the every-corner function row. The largest spur of the sine is the fourth harmonic
(203.1 MHz) at tt and ss_hot, the second (101.6 MHz) at ss_cold and the third (152.3 MHz) at
ff_hot.

With the macro behind the package, each die rail moves against the board by 158 to 544 mV peak to
peak on the full-scale steps, almost all of it common to every rail. The supply pairs stay closer:

| Ripple, peak to peak (mV) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| VDDS-VSSS, full-scale steps / sine | 25.5 / 10.5 | 20.6 / 8.0 | 24.1 / 8.6 | 31.7 / 13.2 |
| VDDA-VSSA, full-scale steps / sine | 5.5 / 2.6 | 4.8 / 1.9 | 6.4 / 2.4 | 6.9 / 2.9 |
| VDDA-VSSS, full-scale steps / sine | 13.2 / 5.1 | 12.7 / 4.7 | 14.0 / 4.5 | 14.5 / 5.6 |

With ideal supplies and the capacitance-only array (commit 5172157) the same rows read 0.148 pV s,
1.590 ns, 4.002 mA, 67.9 dBc, 11.93 mW and 0.040 LSB at tt (`runs/package_tt.md`).

### Model rows

The model bench runs its block simulations on the extracted array at each corner and mismatch
sample (the 67 cell currents with the sample's mismatch and without it, the output admittance at
50.78 MHz, and one-cell flips of each weight through their own registers), then plays the test sine
through the model and draws 1000 arrays at the sample's unit sigma, each centred on the corner's
cell currents without mismatch. The block runs use the merged array with the resistance of its
supply, output and source lanes. SFDR, yield and unit sigma are from the CI run of commit de964be,
two fixed-seed samples at each corner and three at tt (`runs/signoff_ci.md`). The INL and DNL
percentiles are from the three samples a corner of commit f6990f0, on the capacitance-only array
(`runs/model.md`), and were not rerun.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| SFDR | sfdr (dBc), worst of the samples | >= 55 (stretch 62) | 65.67 | 60.16 | 65.14 | 71.03 | model |
| Linearity | draws within INL 1.5 and DNL 0.5 LSB (%) | >= 95 | 100 | 100 | 100 | 100 | model |
| | 95th percentile of max INL (LSB) | | 0.50 to 0.58 | 0.56 to 0.65 | 0.44 to 0.51 | 0.44 to 0.52 | model |
| | 95th percentile of max DNL (LSB) | | 0.21 to 0.24 | 0.23 to 0.27 | 0.18 to 0.21 | 0.18 to 0.22 | model |
| Unit sigma | (%) | | 1.19 to 1.39 | 1.40 to 1.56 | 1.10 to 1.22 | 1.12 to 1.24 | extracted, mismatch |

The stretch goal of 62 dBc is missed at ss_cold on both samples (60.16 and 60.62 dBc) and met
elsewhere. At typical the model gives 66.21 dBc on the sine bench's codes against 68.80 dBc from the
transistors behind the package, a gap of 2.59 dB against the limit of 3 dB. The model's largest spur
is the second harmonic and the transistors' the fourth. The gap is 3.43, 2.25 and 1.38 dB at
ss_cold, ss_hot and ff_hot, where no row judges it (`runs/signoff_ci.md`). Two builds of one commit
gave model SFDRs 1.1 dB apart at tt before the arrays' extraction was made repeatable
(`runs/extraction_repeat.md`).

The unit-cell mismatch run of the array on its bias chain, 30 draws at tt and 10 at each other
corner (`runs/mismatch.md`), gives a unit sigma of 1.42 % at tt, 1.53 % at ss_cold and 1.20 to 1.22 %
at the hot corners. Every draw's own INL and DNL are within the limits, at worst 0.62 and 0.30 LSB
(ss_cold).

### Input datapath

| Row | Figure | Limit | Value | Source |
|---|---|---|---|---|
| Datapath against the model | failures, 1024 codes both ways and reset | 0 | 0 | RTL in Icarus (`runs/logic.md`) |
| Setup slack, slow and fast, 5 % derate | (ns) | >= 0 | 0.066 | routed, ORFS (`runs/flow.md`) |
| Hold slack, slow and fast, 5 % derate | (ns) | >= 0 | 0.112 | routed, ORFS (`runs/flow.md`) |
| Routing violations | count | 0 | 0 | routed, ORFS (`runs/flow.md`) |
| D at the pins against CLK | failures in the gate-level runs | 0 | 0 | routed, with SDF (`runs/d_timing.md`) |
| Logic power, typical, test sine | (mW) | reported | 4.288 | routed, ORFS (`runs/flow.md`) |

The datapath is 362 standard cells. Its logic power comes from the flow's power report at the
typical Liberty corner (1.20 V, 25 C) with the switching activity of the test sine, and it is not
part of the analog power above.

## Multi-finger and equal-finger switches

The glitch bench was also run with an array whose two fingers are both 0.22 um long, drawn and
extracted the same way, behind the package at every corner (`runs/glitch_fingers.md`: tt in the CI
run of commit 2eae79b, the other corners by hand on the same circuits).

| Corner | Net area, multi / equal (pV s) | Reverse (pV s) | Peak (mV) | Energy (pV s) |
|---|---|---|---|---|
| tt | 0.0517 / 0.0618 | 0.0408 / 0.0508 | 0.603 / 0.596 | 0.0814 / 0.0906 |
| ss_cold | 0.0604 / 0.0709 | 0.0336 / 0.0439 | 0.524 / 0.526 | 0.1037 / 0.1172 |
| ss_hot | 0.0743 / 0.0844 | 0.0549 / 0.0649 | 0.636 / 0.630 | 0.1464 / 0.1549 |
| ff_hot | 0.0500 / 0.0597 | 0.0430 / 0.0527 | 0.682 / 0.680 | 0.0791 / 0.0878 |

The multi-finger array is lower at every corner: 12 to 17 % in net area, 15 to 23 % in the reverse
glitch and 5 to 11 % in energy, while the peaks are the same within about 1 %. The two finger
lengths give thresholds 23 to 57 mV apart. The low-swing gates move about 0.3 V in 100 to 200 ps, so
the short finger turns on 2 to 31 ps before the long one and the long finger turns off 1 to 42 ps
before the short one, most at ss_cold. The charge that the switches take from the common node and
the outputs is spread over that time instead of arriving at once, and because one switch of the cell
conducts throughout, the common node can supply it. With the earlier full-swing drive both switches
were off at the crossing, the fingers reached half current within 6 ps of each other, and the two
arrays read the same within the build-to-build spread of that time.

## Curves

The curves below are drawn from the records of the CI run of commit de964be at typical, behind the
package, with the extracted array and its wire resistance (`runs/plots_tt.md`).

Mid-code transition at typical, extracted (`runs/plots_tt.md`):

![mid-code glitch](glitch_tt.png)

Full-scale step both ways at typical, extracted (`runs/plots_tt.md`):

![full-scale step](step_tt.png)

Spectrum of the test sine at typical, transistors with the extracted array and the model on the
same codes (`runs/plots_tt.md`):

![spectrum](spectrum_tt.png)

INL and DNL of the first mismatch sample at typical, and the worst INL and DNL of the 1000 model
draws at its unit sigma (`runs/plots_tt.md`):

![linearity](linearity_tt.png)

## Not met

These are measured, not met and listed in `signoff/pending`. Settling is a row of the
specification's limits, and it is missed at every corner behind the package. The other items are
aims of the plan.

| Item | Aim | Best figure | Record |
|---|---|---|---|
| Full-scale settling behind the package | 2.0 ns | 3.625 ns at ss_cold; 1.68 / 2.14 ns at tt in a hand run with resistive VDDS feeds | `runs/signoff_ci.md`, `runs/settle_package.md` |
| Output movement before the switching edge | 0.5 LSB | 37.6 LSB at ss_hot behind the package (1.13 LSB at tt with ideal supplies); net area up to 0.149 pV s at tt, 0.225 at ff_hot | `runs/signoff_ci.md`, `runs/data_source.md`, `runs/switch_conduction.md` |
| One switch of each cell conducting through a transition | least current >= 50 %, common-node dip <= 50 mV | 16.6 % and 86 mV (1 LSB cell, ss_hot); cell 31 0.15 to 4.35 % and 187 to 245 mV | `runs/switch_conduction.md` |
| Cell register setup | 100 ps | 150 ps at tt, 200 ps at ss_hot | `runs/latch_timing.md` |
| CK to switch crossing | 150 ps at ss_hot | 308 ps at ss_hot | `runs/latch_timing.md` |
| CK to CKB skew | 10 ps | -13 ps at ss_cold, -15 ps at ss_hot | `runs/clkdrv_skew.md` |
| Clock driver power | 0.9 mW at tt | 2.26 mW at tt | `runs/clkdrv_skew.md` |
| Power-up of the whole macro | a recorded run at tt and ss_cold | tt: valid output 3.54 us after the supplies reach 90 %, on a record stopped at 5.0 us; ss_cold stopped at 4.5 us before the output came up | `runs/powerup.md` |
| Supply order (VDDS before the clock) | a recorded run of each order | VDDS last at tt: within 0.5 LSB 0.107 us after VDDS reaches 90 %; VDDA last: run stopped at 5.0 us before the output settled | `runs/supply_order.md` |
| CPU time of the whole sign-off | 120 minutes, at most 15 % over the ideal-supply sign-off, CI within 30 minutes on 8 cores | 157 to 169 minutes in the last three CI runs, 2.9 to 19.5 % over the baseline's measures; CI 40 to 44 minutes | `runs/signoff_ci.md`, `runs/simulation_cost.md` |

The cell register and clock driver miss their plan budgets, yet the whole DAC meets the glitch and
SFDR rows with them at every corner. The stretch goals are a glitch of 0.5 pV s, met at
every corner, and a model SFDR of 62 dBc, missed at ss_cold.
