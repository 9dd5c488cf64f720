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
| VDDS, VSSS | supply | | 2 each | supply and ground of the 67 cell registers, the clock driver and the OFF-level servo |
| VDDD, VSSD | supply | | | logic supply and ground of the datapath |

The macro holds its own decoupling in MOS banks: two dac_decap_vdds on VDDS-VSSS, one dac_decap_vdda
on VDDA-VSSA and three on VDDA-VSSS, 1.61 nF bare and 4.83 nF behind damping resistors, and
dac_decap_vsw on VSW-VSSS (52,000 um^2 of NMOS with 79 pF of MIM above it). Their gate area is
564,000 um^2, about 0.68 mm^2 to be drawn beside the array (`runs/decoupling_sizing.md`,
`runs/settle_vsss.md`, `runs/swref.md`). The second VDDS bank and the three VDDA-VSSS banks are there
for settling at ss_hot: the ON switch gates sit on VSSS, and VSSS's ring against the board after a
full-scale step reaches the outputs through the cells' common nodes. VDDS must be up before the clock starts, because CLK is received on
VDDS. That order is stated. With VDDS last at tt the output was within 0.5 LSB of its code 0.107 us
after VDDS reached 90 % (`runs/supply_order.md`), in a run made before the switch OFF level was
added and not repeated since. The OFF-level servo alone reaches its level 1.7 to 3.9 us after its
supply ramp starts (`runs/swref.md`).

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

From the CI run of commit 445a652 in a clean clone (`runs/signoff_ci.md`). Every whole-DAC figure is
behind the package: two bond wires of 1 nH and 0.1 ohm on each of VDDA, VSSA, VDDS and VSSS, with the
loads, the set resistor and the reference on the board's ground, and the macro's own decoupling. The
array is extracted with the resistance of its supply, output and source lanes. The glitch bench
prints the reverse glitch, peak and energy beside its row, and the least summed switch current of the
two cells that switch at mid-code with their common-node dips.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| Mid-code glitch, 511 to 512 | net area (pV s) | <= 1.0 | 0.052 | 0.061 | 0.075 | 0.049 | extracted |
| | reverse, 512 to 511 (pV s) | | 0.041 | 0.035 | 0.056 | 0.043 | extracted |
| | peak (mV) | | 0.64 | 0.55 | 0.65 | 0.70 | extracted |
| | energy (pV s) | | 0.076 | 0.105 | 0.149 | 0.074 | extracted |
| | least switch current, cell 31 (% of its current) | aim >= 50 | 75.3 | 85.2 | 77.0 | 60.1 | extracted |
| | least switch current, 1 LSB cell (%) | aim >= 50 | 83.8 | 84.6 | 85.7 | 74.4 | extracted |
| | common-node dip, cell 31 / 1 LSB cell (mV) | aim <= 50 | 44.5 / 21.0 | 33.5 / 18.3 | 48.9 / 24.6 | 50.006 / 22.4 | extracted |
| Full-scale settling to 0.5 LSB | from the start of the transition (ns) | <= 2.0 | 1.311 | 1.106 | 1.688 | 1.425 | extracted |
| | from the CLK edge (ns) | | 1.469 | 1.346 | 1.940 | 1.541 | extracted |
| Full-scale current | I_FS (mA) | 3.88 to 4.12 | 3.988 | 3.999 | 4.015 | 3.981 | extracted |
| Full-scale current, array alone | I_FS (mA) | 3.88 to 4.12 | 3.990 | 4.000 | 4.016 | 3.983 | extracted with resistance |
| SFDR, 50.78 MHz, 0 dBFS | sfdr_tran (dBc) | >= 55 | 71.6 | 71.6 | 70.7 | 69.2 | extracted |
| Analog power (VDDA and VDDS), full-scale sine | P_A (mW) | <= 14 at tt | 8.75 | 7.08 | 7.62 | 14.20 | extracted |
| 64-code ramp | worst level error (LSB) | <= 0.5 at tt | 0.026 | | | | extracted |
| Bias loop phase margin, -40 / 125 C | (deg) | >= 60 | 71.5 / 83.2 | 79.0 / 86.5 | 79.0 / 86.5 | 65.5 / 79.6 | schematic |
| Bias start-up, -40 / 125 C | (us) | <= 10 | 2.78 / 4.00 | 4.74 / 7.16 | 4.74 / 7.16 | 1.72 / 2.49 | schematic |

Settling is counted to the last time the output is more than 0.5 LSB from its final waveform. The
transition starts where the output first leaves the initial code's waveform after the CLK edge, 0.12
to 0.28 ns after it, so the figure from the CLK edge is the larger one. Each figure is the worse of
the step up and the step down. Before the edge the output already moves (34 to 58 LSB peak, 0.026 to
0.035 pV s net area) when the data lines take the new code. Their charge enters through the data
pins and leaves through the macro's ground wires, so the whole die moves against the board, and the
outputs, loaded on the board, follow it. With that charge returned on the die the step bench reads
0.21 LSB at tt (`runs/settle_vsss.md`). This stands in `signoff/pending`.

The specification states analog power at typical only. At ff_hot the decoupling banks leak through their
gates at 1.32 V and 125 C: the banks added for settling raised pa_mw there by 1.9 mW, and the earlier
half of the banks took about 1.8 mW (`runs/decoupling_sizing.md`). The OFF-level servo's follower
carries a 1 mA bleed at tt, 2.0 mW of standing power at ff_hot, which is where the analog power
reaches 14.2 mW, above the figure that the specification sets at typical. The ramp is specified at
typical, and the sine is the every-corner function row. The largest spur of the transistors' sine is
bin 27 (105.5 MHz) at tt, where the ideal codes alone give 71.8 dBc as a zero-order hold, the third
harmonic at ss_cold and ff_hot and the second at ss_hot. A busy code that starts from a held one takes
VSW 5 to 7 mV down before the servo's loop answers (`runs/swref.md`); with the earlier 100 uA bleed
it was 28 to 35 mV, which put the largest spur beside the tone.

Each output's capacitance is 0.95 pF with every cell steered away from it. It falls by about 1.7 fF
for each unary cell steered onto it, to 0.85 pF at full scale. A conducting switch hides its drain
junction and its wiring to the cell's common node behind its own channel, and these outweigh the
larger gate overlap of a conducting switch, so the per-cell figure is negative on the extracted array
although it is positive on the schematic (`runs/cell_capacitance.md`).

With the macro behind the package, each die rail moves against the board by 137 to 259 mV peak to
peak on the full-scale steps, almost all of it common to every rail. The supply pairs stay closer:

| Ripple, peak to peak (mV) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| VDDS-VSSS, full-scale steps / sine | 3.3 / 1.5 | 2.6 / 1.2 | 3.0 / 1.3 | 4.1 / 1.9 |
| VDDA-VSSA, full-scale steps / sine | 4.1 / 1.5 | 3.2 / 1.2 | 3.5 / 1.5 | 4.5 / 1.6 |
| VDDA-VSSS, full-scale steps / sine | 2.5 / 0.9 | 2.0 / 0.8 | 2.4 / 0.9 | 2.7 / 1.1 |
| VSW-VSSS, full-scale steps / sine | 5.6 / 4.3 | 7.9 / 3.4 | 5.7 / 5.9 | 6.5 / 6.0 |

With ideal supplies and the capacitance-only array (commit 5172157) the earlier full-swing design
read 0.148 pV s, 1.590 ns, 4.002 mA, 67.9 dBc, 11.93 mW and 0.040 LSB at tt (`runs/package_tt.md`).

### Model rows

The model bench runs its block simulations on the extracted array at each corner and mismatch
sample (the 67 cell currents with the sample's mismatch and without it, the output admittance at
50.78 MHz, and one-cell flips of each weight through their own registers), then plays the test sine
through the model and draws 1000 arrays at the sample's unit sigma, each centred on the corner's
cell currents without mismatch. The block runs use the merged array with the resistance of its
supply, output and source lanes. Every figure is from the CI run of commit 445a652, two fixed-seed
samples at each corner and three at tt (`runs/signoff_ci.md`).

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| SFDR | sfdr (dBc), worst of the samples | >= 55 (stretch 62) | 71.45 | 68.97 | 71.47 | 71.47 | model |
| Linearity | draws within INL 1.5 and DNL 0.5 LSB (%) | >= 95 | 100 | 100 | 100 | 100 | model |
| | 95th percentile of max INL (LSB) | | 0.51 to 0.60 | 0.60 to 0.67 | 0.48 to 0.52 | 0.48 to 0.54 | model |
| | 95th percentile of max DNL (LSB) | | 0.22 to 0.25 | 0.25 to 0.28 | 0.20 to 0.22 | 0.21 to 0.23 | model |
| Unit sigma | (%) | | 1.19 to 1.39 | 1.39 to 1.55 | 1.10 to 1.22 | 1.12 to 1.24 | extracted, mismatch |

The stretch goal of 62 dBc is met at every corner. On the sine bench's codes the model gives 71.53,
70.22, 71.52 and 71.53 dBc at tt, ss_cold, ss_hot and ff_hot against 71.64, 71.59, 70.73 and 69.16
dBc from the transistors behind the package, gaps of 0.11, 1.38, 0.79 and 2.36 dB against the limit
of 3 dB, which the specification sets at typical. The model moves each cell's current as a ramp over
the 10 to 90 % time of its measured flip and delivers the flip's switching charge over the same ramp,
so its spectrum does not depend on where the 32 samples a period fall; with instant moves it read
66.33 to 68.92 dBc at tt depending on the solver settings of its block runs, and now 71.53 dBc under
every setting tried (`runs/convergence.md`). In a reference run with reltol 1e-4 and a 10 ps step the
transistors read 71.47 dBc at tt and 71.30 dBc at ss_cold, 0.17 and 0.29 dB from the CI figures.
The sign-off runs the trapezoidal rule with a charge tolerance of 1e-13 and reltol 1e-3, which
reads the glitch and the settling closer to a reference at reltol 1e-4 and a 5 ps step than gear at
reltol 1e-3 did (settling at tt 1.311 against 1.253 ns, gear 1.416 ns).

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
run of commit 47daef7, every corner by hand on the same circuits).

| Corner | Net area, multi / equal (pV s) | Reverse (pV s) | Peak (mV) | Energy (pV s) |
|---|---|---|---|---|
| tt | 0.0514 / 0.0614 | 0.0411 / 0.0510 | 0.609 / 0.602 | 0.0811 / 0.0904 |
| ss_cold | 0.0604 / 0.0709 | 0.0346 / 0.0448 | 0.531 / 0.531 | 0.1057 / 0.1185 |
| ss_hot | 0.0743 / 0.0844 | 0.0553 / 0.0653 | 0.639 / 0.631 | 0.1463 / 0.1546 |
| ff_hot | 0.0491 / 0.0589 | 0.0427 / 0.0526 | 0.681 / 0.674 | 0.0783 / 0.0863 |

In these runs the multi-finger array reads about 0.010 pV s lower in both directions at every
corner (0.0098 to 0.0105 pV s). Two extractions of one layout moved the glitch by 0.011 pV s (0.147
and 0.158 pV s on an earlier circuit, `runs/extraction_repeat.md`), and the CI of b98ba80 and three
hand runs read the equal-finger array 0.2 to 1.6 % lower on the same circuits, as did the CI of
90ccdb4 at tt (0.0512 against 0.0517 pV s, `runs/glitch_fingers.md`). A stagger of the fingers
moves the injected charge in time and leaves the net area alone, so these runs show no effect of the
finger lengths on the glitch.

## Curves

The curves below are drawn from the records of the CI run of commit 445a652 at typical, behind the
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

Every row of the specification's limits is met at every corner. The items below are aims of the
plan, measured and not met, and they are listed in `signoff/pending`.

| Item | Aim | Best figure | Record |
|---|---|---|---|
| Output movement before the switching edge | 0.5 LSB | 34.4 LSB at ss_hot, net area 0.026 to 0.035 pV s; 0.21 LSB at tt with the data edges returned on the die | `runs/signoff_ci.md`, `runs/settle_vsss.md` |
| Common-node dip of the switching cell | 50 mV | 50.006 mV at ff_hot (50.83 mV at reltol 1e-4 and a 5 ps step), 33.5 to 48.9 mV at the other corners | `runs/signoff_ci.md`, `runs/convergence.md` |
| Cell register setup | 100 ps | about 150 ps at tt, 200 ps at ss_hot | `runs/register_drive.md` |
| CK to switch crossing | 150 ps at ss_hot | 237 to 283 ps at ss_hot | `runs/register_drive.md` |
| CK to CKB skew | 10 ps | -10.4 ps at ff_hot_low | `runs/register_drive.md` |
| Register and clock driver power | about 1.0 and 0.9 mW at tt | 1.80 and 1.22 mW at tt | `runs/register_drive.md` |
| Power-up of the whole macro | a recorded run at tt and ss_cold | tt: valid output 3.54 us after the supplies reach 90 %, on a record stopped at 5.0 us; ss_cold stopped at 4.5 us before the output came up; both before the switch OFF level; with it, tt stopped at 3.0 us with the bias chain on the same course | `runs/powerup.md` |
| Supply order (VDDS before the clock) | a recorded run of each order | VDDS last at tt: within 0.5 LSB 0.107 us after VDDS reaches 90 %; VDDA last: stopped at 5.0 us before the output settled; both before the switch OFF level; with it, VDDS last stopped at 3.0 us with the output still rising with VSW | `runs/supply_order.md` |
| CPU time of the whole sign-off | 120 minutes, CI within 30 minutes on 8 cores and 70 minutes on two | 118 minutes alone on 8 cores (ea2af77), 155 beside other runs, 158 and 159 in the CIs of 90ccdb4 and ddebc8c; CI 27.9 minutes alone on 8 cores (36.0 and 36.1 in those two) and 81.7 minutes on two | `runs/signoff_ci.md`, `runs/simulation_cost.md` |

The cell register and clock driver miss their plan budgets, yet the whole DAC meets the glitch,
settling and SFDR rows with them at every corner. The stretch goals, a glitch of 0.5 pV s and a model
SFDR of 62 dBc, are met at every corner.
