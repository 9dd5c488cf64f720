# lesser-spur

lesser-spur is a 10-bit, 500 MS/s segmented current-steering transmit DAC for IHP SG13G2, built on
sg13_lv devices at 1.2 V. Six MSBs drive 63 unary cells of 16 LSB and four LSBs drive binary cells of
1, 2, 4 and 8 LSB, for 4 mA full scale into a 50 ohm double-terminated differential load. Each unary
switch side is split into two 12 um fingers, one at L = 0.14 um and one at L + dL = 0.30 um, on the
steep part of the kit's Vth(L), so the two halves change state at different gate voltages and the
switching charge is spread out. A five-transistor OTA holds FSADJ at the 0.6 V reference across the
off-chip set resistor and sets the bias of the whole array through a global NMOS mirror and a local
PMOS cascode bias. Each cell register drives its switch gates between VSSS and an OFF level VSW
near 0.3 V, turning the new side on before the old side turns off, so one switch of every cell
conducts through each transition. VSW comes from a servo that holds an OFF switch's leak near 0.1 %
of its cell's current. The 67 cell registers, the clock driver and the servo have their own supply
pair (VDDS, VSSS), so the array's VDDA carries only steady current, and the macro holds its own
damped MOS decoupling on each pair and on VSW (about 0.68 mm^2 to be drawn).

The current-cell array is drawn (`layout/array.py`, kit PCells, common-centroid sources, a supply
grid on the upper metals fed at its centre) and passes DRC and LVS. Its own rows run on Magic's
extraction with the resistance of every wire. Every whole-DAC bench puts the macro behind its package
(two bond wires of 1 nH and 0.1 ohm on each supply and ground pin, the loads on the board's ground)
and simulates the extracted array with the resistance of its supply, output and source lanes; the
other blocks are schematics with kit junction areas and estimated wire loads. A real-number SystemVerilog model
(`model/dac_model.sv`) carries the SFDR and the linearity yield over corners and mismatch. Its
parameters come from block runs of the extracted array that the model bench makes at the same corner
and sample. The datapath goes through the kit's stock OpenROAD flow (`flow/`).

## Block diagram

```
 D[9:0], RST_N --> dac_datapath -- T[62:0], B[3:0] --> kit buffers --> 67 x dac_latch -- Q, QB --> dac_array --> IOUTP
                   (SystemVerilog, VDDD:                                (master latch and              ^ VBP, VBC   IOUTN
                    input register, decode,                              low-swing slave)              |
                    output register)                                         ^ CK, CKB   ^ VSW         |
                        ^ CKD                                                |           |             |
 CLK -------------> dac_clkdrv ----------------------------------------------+           |             |
                                                       dac_swref (VDDS) -----------------+             |
 VREF --> dac_ota --> VBN --> dac_gbias -- IBL0, IBL1 --> dac_lbias -----------------------------------+
 FSADJ <------------------------+  (R_SET = 4.8 kohm to the board's ground, off chip)
```

| Block | File | Contents |
|---|---|---|
| dac_ota | cells/dac_ota.sp | five-transistor OTA; each device but the tail is a self-cascode pair (nine MOS) |
| dac_gbias | cells/dac_gbias.sp | tail bias from rppd, cascoded global NMOS mirror, cascoded PMOS turn-around, 9.6 pF MIM on VBN |
| dac_lbias | cells/dac_lbias.sp | source and cascode replica setting VBP, VBC from an rppd drop with 4.8 pF to VDD, follower sink for IBL1 |
| dac_latch | cells/dac_latch.sp | cell register of 22 MOS: pass-gate master, slave set and reset through NMOS while CK is high, NMOS pull-downs to VSSS and pull-ups from VSW, make-before-break |
| dac_clkdrv | cells/dac_clkdrv.sp | CK and CKB for the 67 registers, CKD for the datapath |
| dac_decap_vdds | cells/dac_decap_vdds.sp | 605 pF of MOS capacitance and 1.81 nF behind 1.28 ohm; two from VDDS to VSSS |
| dac_decap_vdda | cells/dac_decap_vdda.sp | 101 pF and 302 pF behind 2.2 ohm; one from VDDA to VSSA, three from VDDA to VSSS |
| dac_swref | cells/dac_swref.sp | OFF level VSW of the switch gates: leak servo on a replica switch pair, NMOS follower from VDDS, 1 mA bleed |
| dac_decap_vsw | cells/dac_decap_vsw.sp | 52,000 um^2 of NMOS with MIM above, VSW to VSSS |
| dac_array | cells/dac_array.sp | 63 unary and 4 binary cells, fingered switches, dummy gate load |
| dac_array_eqf | cells/dac_array_eqf.sp | the array with both fingers at 0.22 um, for comparison |
| dac_core, dac_top | cells/dac_core.sp, cells/dac_top.sp | the analog macro |
| dac_datapath | rtl/dac_datapath.sv | input register, row and column thermometer decode, 67-flop output register |

The two array netlists are written by `layout/gen_array_netlist.py`. `layout/array.py` draws both
arrays from the same sizes: each unary source is four quarters mirrored about the array centre
inside a ring of dummies, the binary sources are built from the same 3.5 um finger, and each switch
module is point-symmetric so that GPk couples to IOUTP exactly as GNk couples to IOUTN.
`layout/merge_fingers.py` turns Magic's RC extraction into the simulated netlist: parallel fingers become
one device, shorted dummies are dropped, the resistance of the supply, output and source-lane nets is
reduced to DC-equivalent stars (one resistor for each device that carries the current), and each
switch well gets its junction to the substrate, which the extraction leaves out. `make extracted`
then compares the merged netlist with the schematic in netgen and stops on any mismatch.

![drawn array](doc/array_layout.png)

## Results

The datasheet (`doc/datasheet.md`) gives every figure at every corner with its source and the run
that made it, the pins and operating conditions, the curves and what is not met. In short, every row
below as printed by the CI run of commit 445a652 (`runs/signoff_ci.md`), which ended SIGNOFF PASS on
both `signoff/dac_array.toml` and `signoff/dac.toml`. Every whole-DAC figure is behind the package,
on the extracted array with the resistance of its supply, output and source lanes. Every row is met
at every corner. Only SIGNOFF PASS is signed off.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| glitch (pV s) | <= 1.0 | 0.052 | 0.061 | 0.075 | 0.049 | extracted |
| glitch, equal fingers (pV s) | reported | 0.062 | 0.071 | 0.084 | 0.059 | extracted, other corners by hand under gear |
| settle (ns) | <= 2.0 | 1.311 | 1.106 | 1.688 | 1.425 | extracted |
| full scale (mA) | 3.88 to 4.12 | 3.988 | 3.999 | 4.015 | 3.981 | extracted |
| full scale of the array alone, RC extraction (mA) | 3.88 to 4.12 | 3.990 | 4.000 | 4.016 | 3.983 | extracted |
| sine, transistors (dBc) | >= 55 | 71.6 | 71.6 | 70.7 | 69.2 | extracted |
| power, VDDA and VDDS (mW) | <= 14 at tt | 8.75 | | | | extracted |
| ramp (LSB) | <= 0.5 at tt | 0.026 | | | | extracted |
| bias phase margin (deg), worst of -40 and 125 C | >= 60 | 71.5 | 79.0 | 79.0 | 65.5 | schematic |
| bias start-up (us), worst of -40 and 125 C | <= 10 | 4.00 | 7.16 | 7.16 | 2.49 | schematic |
| SFDR, worst of two samples (dBc) | >= 55 | 71.45 | 68.97 | 71.47 | 71.47 | model |
| linearity yield (%), three samples | >= 95 | 100 | | | | model |
| model against transistors (dB) | <= 3 at tt | 0.11 | 1.38 | 0.79 | 2.36 | model, extracted |
| datapath failures | 0 | 0 | | | | RTL |
| setup / hold slack, slow and fast (ns) | >= 0 | 0.066 / 0.112 | | | | routed |

`signoff/dac_array.toml` runs on Magic's extraction with the resistance of every wire. It passes DRC
and LVS on both drawn arrays (608 devices, 139 ports), and its three planted faults are caught: a
switch finger drawn onto the wrong output line fails LVS, and the supply grid removed (one Metal1
strap, 2.770 mA) and a PMOS turn-around of 1:1.05 fail the array's full-scale row. In
`signoff/dac.toml` a binary source of seven units in place of eight fails the model's linearity row,
and a column thermometer off by one fails the datapath row.

Through the mid-code transitions one switch of each switching cell keeps conducting (at least 60.1 %
of its current, common-node dips of 33 to 50 mV). The runs show no effect of the finger lengths on
the glitch: the two arrays differ by at most 0.0105 pV s, no more than two extractions of one layout
moved it, and the CIs of b98ba80 and 90ccdb4 read the equal-finger array lower
(`runs/glitch_fingers.md`).

`signoff/pending` lists what is measured and not met, all aims of the plan: the output moves 34 to 58
LSB before the switching edge, because the data lines' charge returns through the macro's ground
wires and lifts the die against the board (`runs/settle_vsss.md`), the cell register and clock
driver miss their budgets, the common node of the switching cell dips 50.0 to 50.8 mV at ff_hot against
the 50 mV aim, the power-up and supply-order runs with the switch OFF level were stopped at 3.0 us,
signoff's own extraction does not repeat from run to run (`runs/extraction_repeat.md`), and the
whole CI takes 81.7 minutes pinned to two cores against 70 (27.9 minutes on 8 cores with the machine
to itself and 118 CPU minutes for the sign-off in the CI of ea2af77, within their aims; 36.0 and 36.1
minutes with 158 to 159 CPU minutes in those of 90ccdb4 and ddebc8c, over them).
`doc/design_review.rst` keeps the review findings and what covers each, and `doc/failures.md` the
design failures met.

## Commands

The main job simulates the whole DAC converting the 50.78 MHz test sine at the typical corner, plays
the same codes through the model, prints both SFDRs and the analog power, and writes the spectrum to
`build/spectrum_tt.png`:

```
make sine
```

The tests: the measurement tests with pytest, then the whole sign-off run on both configurations in
`signoff/`:

```
make check
```

`make mismatch` remakes the unit-cell mismatch record, `make logic` and `make flow` run the datapath's
bench and its flow alone, and `signoff sim benches/blocks.toml BENCH` and
`signoff sim benches/crossings.toml BENCH` run the block benches and the crossings by hand.

## Tools

The project needs the `signoff` command, which judges the design against the specification's limits.
Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with
d_cosim and the Icarus bridge (ivlng), Icarus Verilog with libvvp, Magic, Netgen, KLayout with its
Python module (`$PYTHON_EXE`), Yosys with read_slang and OpenROAD with the stock
OpenROAD-flow-scripts (`$FLOW_HOME`) for the datapath, GNU make and time, the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3 with numpy, pytest and matplotlib (`requirements.txt`). `.ci/run` installs
what it can and runs `make check`.
