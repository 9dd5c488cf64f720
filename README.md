# lesser-spur

lesser-spur is a 10-bit, 500 MS/s segmented current-steering transmit DAC for IHP SG13G2, built on
sg13_lv devices at 1.2 V. Six MSBs drive 63 unary cells of 16 LSB and four LSBs drive binary cells of
1, 2, 4 and 8 LSB, for 4 mA full scale into a 50 ohm double-terminated differential load. Each unary
switch side is split into two fingers of half width, one at L = 0.3 um and one at L + dL = 0.5 um, so
the two halves change state at slightly different times and the switching charge is spread out. A
five-transistor OTA holds FSADJ at the 0.6 V reference across the off-chip set resistor and sets the
bias of the whole array through a global NMOS mirror and a local PMOS cascode bias.

The circuits are first-cut transistor netlists at schematic level. No block is drawn yet, so every
figure below comes from the schematic with estimated wire loads.

## Block diagram

```
 D[9:0], RST_N --> dac_datapath -- T[62:0], B[3:0] --> kit buffers --> 67 x dac_latch -- Q, QB --> dac_array --> IOUTP
                   (SystemVerilog, VDDD:                                (master latch and              ^ VBP, VBC   IOUTN
                    input register, decode,                              low-crossing slave)           |
                    output register)                                         ^ CK, CKB                 |
                        ^ CKD                                                |                         |
 CLK -------------> dac_clkdrv ----------------------------------------------+                         |
 VREF --> dac_ota --> VBN --> dac_gbias -- IBL0, IBL1 --> dac_lbias -----------------------------------+
 FSADJ <------------------------+  (R_SET = 4.8 kohm to VSSA, off chip)
```

| Block | File | Contents |
|---|---|---|
| dac_ota | cells/dac_ota.sp | five-device OTA, self-cascoded NMOS input pair, PMOS mirror load, NMOS tail |
| dac_gbias | cells/dac_gbias.sp | tail bias from rppd, cascoded global NMOS mirror, cascoded PMOS turn-around, 9.6 pF MIM on VBN |
| dac_lbias | cells/dac_lbias.sp | source and cascode replica setting VBP, VBC from an rppd drop, follower sink for IBL1 |
| dac_latch | cells/dac_latch.sp | cell register: master latch, then the low-crossing slave driving the switch gates |
| dac_clkdrv | cells/dac_clkdrv.sp | CK and CKB for the 67 registers, CKD for the datapath |
| dac_array | cells/dac_array.sp | 63 unary and 4 binary cells, fingered switches, dummy gate load |
| dac_array_eqf | cells/dac_array_eqf.sp | the array with both fingers at L + dL/2, for comparison |
| dac_core, dac_top | cells/dac_core.sp, cells/dac_top.sp | the analog macro |
| dac_datapath | rtl/dac_datapath.sv | input register, row and column thermometer decode, 67-flop output register |

The two array netlists are written by `layout/gen_array_netlist.py`.

## Results

RESULTS_TABLE

## Commands

The main job simulates the whole DAC converting the 50.78 MHz test sine at the typical corner, prints
the SFDR and the analog power, and writes the spectrum to `build/spectrum_tt.png`:

```
make sine
```

The tests: the measurement tests with pytest, then the whole sign-off run on `signoff/dac.toml`:

```
make check
```

## Tools

The project needs the `signoff` command, which judges the design against the specification's limits.
Its last line is the verdict, and only SIGNOFF PASS is signed off. Today it ends SIGNOFF OPEN, because
the rows and parts listed in `signoff/pending` are not met or not built yet. It also needs ngspice 45
with d_cosim and the Icarus bridge (ivlng), Icarus Verilog with libvvp, GNU make, the IHP SG13G2 kit
under `$PDK_ROOT`, and Python 3 with numpy, pytest and matplotlib (`requirements.txt`). `.ci/run`
installs what it can and runs `make check`.
