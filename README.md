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

Every figure is from the schematic (first-cut transistor netlists with kit junction areas and estimated
wire loads, no extraction) and was printed by the whole `signoff run signoff/dac.toml` of commit 7158483,
run by `.ci/run` in a clean clone on 2026-12-21. That run ended SIGNOFF OPEN after 32 minutes, and the
same run of commit 25a00bb printed the same figures; the circuits and benches have not changed since. Corners are those of the specification's limits: tt (1.2 V, 27 C),
ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C) and ff_hot (1.32 V, 125 C); the bias rows run each
corner's process and supply at -40 and 125 C.

| Row | Figure | Limit | tt | ss_cold | ss_hot | ff_hot | State |
|---|---|---|---|---|---|---|---|
| glitch | glitch.glitch_pvs (pV s) | <= 1.0 (stretch 0.5) | 0.034 | 0.016 | 0.013 | 0.047 | met |
| | reverse glitch 512 to 511 (pV s) | | 0.036 | 0.050 | 0.042 | 0.049 | printed |
| glitch_equal_fingers | glitch_eqf.glitch_pvs (pV s) | reported, tt | 0.034 | | | | printed |
| settle | step.settle_ns (ns) | <= 2.0 | 1.58 | 1.65 | **2.16** | 1.96 | missed at ss_hot, pending |
| full_scale | step.ifs_ma (mA) | 3.88 to 4.12 | 4.002 | 4.013 | 4.027 | 3.994 | met |
| sine | sine.sfdr_tran_dbc (dBc) | >= 55 | 69.0 | 69.2 | 69.9 | 71.1 | met |
| power | sine.pa_mw (mW) | <= 14, tt | 9.76 | 8.29 | 8.32 | 11.73 | met |
| ramp | ramp.err_lsb (LSB) | <= 0.5, tt | 0.134 | | | | met |
| bias_stability | bias_loop.pm_deg (deg), -40 / 125 C | >= 60 | 71.5 / 83.2 | 79.1 / 86.5 | 79.1 / 86.5 | 65.5 / 79.6 | met |
| bias_startup | startup.t_on_us (us), -40 / 125 C | <= 10 | 2.8 / 4.0 | 4.7 / 7.2 | 4.7 / 7.2 | 1.7 / 2.5 | met |
| sfdr, linearity, model_agreement | model | | | | | | not built, pending |
| datapath, datapath_setup, datapath_hold, datapath_route | logic bench and flow | | | | | | not built, pending |

Beside each figure the benches print the operating points a designer checks. At tt the cell that turns
on at 511 to 512 has its switch common node at 0.51 V, source V_SD 0.27 V and cascode V_SD 0.42 V, and
its switch gates cross at 56 mV (35 mV at ss_cold, 94 mV at ff_hot). The output moves 0.48 ns after the
CLK edge at tt and 0.67 ns at ss_hot. I_REF is 124.7 to 125.2 uA at every corner and temperature.

The glitch run with equal-length fingers gives nearly the same area as the staggered fingers at
typical (0.034 against 0.034 pV s). The lv models leave only 14 to 16 mV of threshold between the two
finger lengths, so the stagger is under 1 ps at the register's edge (cell_charge hand runs), and the
mid-code glitch is small with either array because the binary switches are scaled and every register
drives the same gate load.

The R_SET step of the review (4.8 to 4.9 kohm) moves ifs_ma by -2.06 % (`runs/rset_4k9.md`).

![mid-code transition at tt](doc/glitch_tt.png)

![spectrum at tt](doc/spectrum_tt.png)

Both plots are drawn by `meas/plots.py` from the records of that run at typical. The mid-code
transition shows the falling gate of cell 31 reaching ground before the rising one leaves it, and a
doublet at the output whose net area is 0.034 pV s. In the spectrum the largest spur sits at 152 MHz,
69.0 dB below the 50.78 MHz fundamental.

## Open items

`signoff/pending` lists what is not met or not built. Measured and not met: full-scale settling at
ss_hot (2.16 ns against 2.0 ns), and the cell register's CK-to-crossing delay (155 to 159 ps against
150 ps), marginal setup and power at the slow corners (`runs/latch_clkdrv.md`). Not built yet: the real-number model and its rows (model SFDR, linearity yield, agreement
with the transistors), the datapath's self-checking bench and reset test, the datapath flow with its
SDC, the drawn and extracted array, the planted faults, and the datasheet. `doc/design_review.rst`
keeps the review findings and what covers each, and `doc/failures.md` the design failures met so far.

### CPU time

One thread a run, wall time of each run in the whole sign-off run, where up to eight runs shared the
eight cores. The spec check took 32 minutes (1,924 s) and the whole of `.ci/run` 32 minutes, over the
30 minutes aimed at.

| Bench | Simulated | Time a run |
|---|---|---|
| sine (command) | 147 clock periods, whole DAC with datapath | 22 to 26 min |
| ramp | 143 periods | 23 min |
| glitch, glitch_eqf | 37 periods | 7 to 8 min |
| step | 30 periods | 6 to 7 min |
| bias_loop | operating point and AC | under 1 s |
| startup | 40 us of the bias chain | 7 to 8 s |

The sine bench alone passes 20 minutes at every corner. Its record already ends right after the 128
measured periods, and what it simulates besides them is the reset, the pipeline latency and the 10
lead-in periods. The whole DAC has about 3,400 MOS, of which the 67 cell registers hold 2,400, so a
leaner register is the way to a shorter run.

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
