# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that
showed them.

## Bias chain

- **Mirror output conductance.** Plain kit mirrors at L = 4 to 8 um changed their current by 1.5 to
  8 % for 0.3 V of drain voltage, far outside the 0.5 % budgets. Both the PMOS turn-around and the
  global NMOS mirror are now cascoded.
- **Plain five-transistor OTA.** The first sizing put VBN (0.41 V) below the input pair's saturation
  limit, a 30 mV FSADJ error at typical; resized, it still left 2.9 mV at typical and 7 mV at ff_hot,
  because NMOS gm/gds is only 35 to 65 even at L = 16 um. Self-cascoded devices (split gates sharing
  one gate node) keep the five-device topology and bring the error to 1.4 mV or less at every corner
  (bias_loop hand runs, tt, ss and ff at -40 and 125 C).
- **Turn-around cascode bias.** Its self-bias resistor was 0.42 kohm instead of about 2 kohm, leaving the
  top devices at V_SD = 0.08 V and IBL0 up to 1.9 % off. With 1.9 kohm the ff_cold error went from
  -0.92 % to -0.24 %.
- **Mirror cascode gate too low.** The NMOS mirror bottoms sat at V_DS = 0.12 V, VBN clipped near the
  supply and I_REF fell 28 % at ss_hot and 14 % at ff_hot. A triode-referenced cascode gate (VNC) fixed it.
- **Triode PMOS for the VBC drop.** It gave 0.40 V at ff_hot and pushed the VBP replica's cascode into
  triode (unary current +0.68 % against IBL0/2). An rppd reference brought that to +0.37 %.
- **Wide VBC follower.** With 8u/1u, IBL1 fell to 0.43 V at ss_hot and its current dropped 3.9 %; 2u/1u
  keeps the node at 0.52 V.
- **Phase margin at ff and -40 C.** 36 degrees at 3.7 MHz with no MIM, 58.6 degrees with 4.8 pF, and
  65.5 degrees at 1.31 MHz with 9.6 pF on VBN (bias_loop hand run at ff_cold).

## Cell register and clock driver

- **Slow register stages.** NOR or pass-gate gating and a cross-coupled pull-up gave 270 to 340 ps from
  CK to crossing at ss_hot, where a fanout-of-four delay is about 45 ps. NAND and inverter gating, a
  pull-down driven directly by the set or reset node and a pull-up one inverter later gave 148 ps with
  lumped loads and 155 ps with 67 real registers.
- **Deadlock of conditional firing.** Gating set and reset on the output state, to save power, left
  Q = QB = 0.57 V at the ss_cold operating point with neither gate able to fire. The register fires
  every cycle again, which costs power.
- **Metastable master at ss_hot.** With a 0.3 um pass gate and a heavily loaded m3 the master hung
  at 85 to 100 ps of setup. A 0.8u/1u pass gate and the keeper taken from m2 help, but setup is still
  marginal. Delaying the master's clock by one inverter cured setup but left the master open after CK
  rose, so late data fired set and reset together and both switch gates sat at 0.07 V; it was removed.
- **CK-CKB skew.** The CKB pass gate set the skew: 1u/2u gave +12.7 ps at ss_cold, 1.6u/2u -11.4 ps at
  ff_hot, and 1.3u/1.85u keeps it within 8.7 ps at every corner (clkdrv_skew hand runs).
- **Lumped clock load.** Kit gates standing in for the 67 clock pins gave a 121 ps CK rise against
  139 ps with real registers; the benches now instantiate all 67.

## Current-cell array

- **Settling tail at ss_hot (attempts 1 and 2).** With fingers at 0.3 and 0.5 um the whole DAC settled
  in 2.16 ns at ss_hot and 1.96 ns at ff_hot on the schematic. The error decayed with the common
  node's time constant through the ON switch (about 233 ps), loaded mostly by the long finger's gate.
  Wells on VDD (attempt 2) gave 1.68 ns but took the cascode out of saturation at ss_hot. Fingers at
  0.14 and 0.30 um carry more current at the same V_SG, so the common node sits 30 mV lower and the
  cascode margin rises from 48 to 77 mV. The step then settled in 1.498 ns at ss_hot and 1.162 ns at
  ff_hot with the first register (runs/settle_schematic.md).
- **Binary dummy gates under-loaded the register.** The half-width dummies were sized for the old
  finger lengths and drew 31.2 fC against 36.6 fC for a unary side. At 0.6 of the switch width they
  draw 37.1 to 37.4 fC (runs/switch_sizing.md).
- **VBC kick.** A full-scale flip kicked VBC by +26/-16 mV at ss_hot. 4.8 pF of MIM to VDD cuts it to
  +12/-7 mV, and the lbias loop's implied margin goes from 67 to 63 degrees (runs/settle_schematic.md).

- **Dummy gates drew twice the gate charge.** Full-width dummy gates with source and drain on VDD took
  106.5 fC per swing against 54.5 fC for a unary switch side (typical), because their channel inverts
  from about 0.8 V down. Half-width dummies give 54.6 to 55.4 fC. The binary cells' output charge then
  rose from 1.08 to 1.13 up to 1.21 to 1.23 times exact proportion, because their gate edges are now as
  fast as a unary one's (cell_charge hand runs).
- **Bias replica of the cell benches.** An ideal bench replica loop converged to VBP = 15 V at three
  corners, where gate current balances the loop. A .nodeset on VBP fixed it.

## Drawn array

- **PCell implants too close.** The PCells' own pSD boxes on neighbouring devices were 0.24 um apart
  (453 pSD.b errors). One pSD rectangle over each device row cleared them.
- **Short metal jogs and via ends.** Metal2 jogs next to their via were under the minimum area (9
  M2.d), VBP bars ended on their Via2 (16 V2.c1), and Metal3 pads of the binary dummy gates were too
  close (8 M3.b). Longer wires, bars 0.5 um past the trunk and a moved pad cleared them.
- **Equal-finger length off the grid.** 0.13/0.30 um fingers put the equal-finger array at 0.215 um,
  where the PCell draws broken contacts (3 CntB.a1, 3 V1.a). The fingers are 0.14/0.30 um (0.22 um
  equal), and the generator refuses lengths off the 10 nm grid.
- **Every finger extracted as a device.** Magic's netlist held 2,624 MOS against the schematic's 608
  (272 of them the shorted dummies) and simulated about four times slower. layout/merge_fingers.py
  merges parallel fingers and drops shorted dummies (418 MOS, 2.0 s against 8.1 s for the array's
  operating point).
- **No junction on the switch wells.** The extraction holds no well-to-substrate capacitance, and
  com31 had 11.3 fF in all. The merge adds each well's junction from the kit's diode models. The first
  estimate took 0.6 V on the common node; the measured 0.41 to 0.58 V raised it from 17.9 to 19.3 fF
  a unary well (at 12 um fingers the redrawn well gives 17.3 fF).
- **Gate lines loaded the register.** In the first drawing each gate line carried 41 to 66 fF of wire
  against the 5 fF the register was sized for, and the extracted array moved t_pd at tt from 0.48 to
  0.76 ns and settling at ss_hot from 2.47 to 2.80 ns. Gate lines on Metal3 at 1.22 um pitch with
  dummy neighbours, a 10 x 7 switch block and output trunks in corridors brought them to 17 to 20 fF,
  and IOUTP and IOUTN from 386 to 324 fF (runs/array_layout.md). Gate lines on Metal4 crossed under
  the output rows and raised IOUTP to 339 fF; trunks over the gate lines made IOUTN 3.4 % heavier than
  IOUTP.

- **Output trunks within the extraction's reach.** With the trunks 5 um from the switch block, five
  edge-column cells coupled up to 0.08 fF more to the nearer trunk (worst pair 0.241 against
  0.159 fF). At 12 um no cell is outside 2 % (runs/array_layout.md).
- **Last output line without a well below it.** IOUTN had 3.2 % more capacitance to the substrate
  than IOUTP. A VDD tie brought that to 1.8 %, and the tie plus an empty NWell below the block to
  0.48 %.
- **First DRC of the redrawn routing.** One V1.c1 error where the Metal1 of the left dummy line ended
  at its via; 0.3 um more Metal1 cleared it.

## Benches and tools

- **d_cosim with Icarus hangs on wide ports.** Any port wider than 32 bits stopped ngspice with no
  message (t[62:0] of the datapath). The bench's d_cosim top splits t into two halves; the datapath
  keeps its ports.
- **Whole-DAC operating point.** With about 3,400 PSP devices and the default solver, dynamic and true
  gmin stepping both failed and the fallback to source stepping took several minutes at 65 ms an
  iteration. Source stepping alone with KLU converged at typical in 403 iterations, but failed at
  ss_cold in the first whole run, which voided the glitch, step and sine runs there. KLU with the
  default dynamic gmin stepping converges in 10 to 15 s at all four corners.
- **The equal-finger glitch run found no dac_top.** The generated equal-finger top was renamed along
  with its core, while the bench environment instantiates dac_top. Only the core is generated now, and
  it keeps its name.
- **Timepoints of the whole-DAC transient.** ngspice reduces trtol to 1 once XSPICE bridges are present.
  An 8 ns window took 1,220 timepoints and 113 s; with xtrtol = 7 it took 721 and 63 s.
- **Step settling read 4.0 ns at typical.** The last held period after the up step also carried the
  next code at the register input; the master latch follows it in that period and moves the array's
  clock feedthrough bump by about 50 ps, which is 17 to 42 LSB at the bump. Errors against that period
  never fell inside 0.5 LSB. The step pattern now holds each code one period longer at the input than
  is measured at the switches, and settle_ns read 1.58 ns in both directions (step at tt, schematic).
  A 10 pF test capacitor on VBC made it worse (2.35 ns), so the bias lines are not the cause.
- **A layout fault's build failed in CI.** In the CI run of b20cb8c signoff/dac_array.toml ended
  SIGNOFF FAIL because the build of the layout_vdd_one_strap fault stopped on import of the kit's
  PCell library: that library writes a preprocessed module to a fixed name in the temporary folder
  and deletes it, and the two layout faults were built side by side. The Makefile now gives each
  layout build its own temporary folder (TMPDIR in build/tmp).

## Cell register, second design

- **Dip on the held-high output.** A clocked pull-down at the bottom of the output stage shared charge
  with Q when the master changed (150 mV). The clocked device moved next to the output (about 10 mV).
- **Pass-gate master against its keeper.** At tt the master node reached only 0.6 to 0.78 V by the
  edge. A clocked-inverter master replaced it.
- **Shared clocked pull-up.** One clocked pull-up node for both slave sides let the master's new code
  lift QB by 35 mV (C2 again); one per side gives 3.1 mV at tt.
- **Other slaves (attempts 2 to 4 of runs/latch_timing.md).** A slave pass gate into a NOR drive was
  slower (247 ps at ss_hot); pull-ups gated by the master's nodes coupled 36 mV into the idle output;
  one shared clocked device on CK and one on CKB let the master reach the outputs (23 mV at ss_hot,
  134 mV at ff_hot). None was kept.

## Cell register, third design

- **Balanced NOR pair at the operating point.** The 24-MOS register holds the switch gates in a NOR
  pair. ngspice's operating point left every pair at its balance point (both gates near 0.6 VDD), so
  every switch was off, the common nodes rose to 1.1 V, and VBC was pulled from 0.58 to 0.40 V when
  the pairs resolved; it recovered with about 30 ns, and the step at ff_hot never settled (ss_cold
  on another build). Unequal hold devices fixed the lone register but not the whole DAC, and neither
  did a .nodeset. The whole-DAC benches now hold the switch gates at the reset code during the
  operating point (.ic): ff_hot settles in 1.597 ns (runs/latch_step.md).
- **Set and reset only on a change (attempt 3).** Static power fell to zero but the three-high PMOS
  stack put CK to crossing at 369 ps and the step at ss_hot took 3.55 ns. Reverted.
- **Bench pulse too short.** A 150 ps setup-and-hold pulse from sg13g2_buf_1 never reached full swing
  at ss_hot, and a static reference register read 10 mV that came from its history. latch_timing now
  has separate setup and hold edges and a reference register with the same history.

## Whole DAC on the drawn array

- **Even-order distortion from the drawing.** On the second drawing the sine at tt read 55.8 dBc
  (schematic 69.7 dBc) with the largest spur at 101.6 MHz. Summed over the cells the GP lines coupled
  63 fF to IOUTP and the GN lines 40 fF to IOUTN, so a cell's flip kicked the outputs unequally and
  the register's unlike rising and falling edges turned that into HD2. Point-symmetric switch modules
  couple both sides alike (50.8 and 50.7 fF) and the extracted sine reads 68.8 dBc
  (runs/sine_tt.md, runs/array_layout.md).
- **d_cosim started without ports.** One sine run whose Icarus bridge came up with 0 inputs and 0
  outputs (XSPICE warning "mismatched co-simulator input counts 1/0") held code 0 throughout; the
  sine measurement failed it on its correlation with the codes (-0.045). It ran in a second checkout
  at the same second as a step run there. Not reproduced since; the cause is not known.

## Model and sign-off runs

- **Flips with the sample's mismatch.** The first model bench measured the one-cell flips in each
  mismatch sample, so one flipping cell's mismatch moved the delay of all 63 unary cells alike and the
  SFDR spread from 58.3 to 70.4 dBc. The admittance and flips now run without mismatch, and only the
  cell currents carry the sample's (runs/model.md).
- **The planted 8-LSB fault was refused.** Its first patch changed only the array generator, and the
  extraction refused it because the committed schematic still held the 8-unit source. The patch now
  carries the generated netlists too (runs/model.md).
- **Sign-off time-outs.** The CI run of commit 6df60a4 failed on the sine at three corners and on the
  ramp, which hit their 45 and 30 minute time-outs with 21,395 s of CPU spread over 8 cores
  (runs/signoff_ci.md). Each model sample had repeated the block runs without mismatch of its corner.
  Those runs were then made once per corner and netlist and copied by the other samples and by the
  sine's model half, which cut the model bench at tt from 514 to 211 s. The ramp now has 45 minutes,
  like the sine (runs/simulation_cost.md). The copies went again, because a row's figure has to come
  from its own run folder: every model sample and every sine run makes its own block runs, and the
  model bench at tt costs 313 s again (record "Model block runs in every run folder").
- **The sine's model half missed the stored runs.** Its first run with the store made its own runs
  without mismatch (137 s) in place of copying the model bench's, because signoff's array netlist
  names its bench in its first line and that line was in the key. Comment lines were then left out
  of the key, and in both later CI runs every sine corner copied the model bench's runs
  (runs/simulation_cost.md, runs/signoff_ci.md). There is no key now: each run makes its own.
- **Looser charge tolerance.** chgtol 1e-13 cut a quarter to a third of every whole-DAC run and
  kept the glitch, settling and ramp within a few thousandths, but the sine at tt read 63.96 dBc with
  the third harmonic on top instead of 67.86 dBc, and the model gap grew to 5.89 dB. Not kept
  (runs/simulation_cost.md).

## Supply grid and package

- **One Metal1 supply strap.** Extracted with resistance, the array gave 2.77 mA of full scale at tt,
  because VDD reached the 16 source rows through one 2 um Metal1 trunk. A grid on the upper metals,
  fed at its centre, brought it to 3.990 mA (runs/array_grid.md).
- **Source-lane resistance.** The first grid left a systematic INL of 0.150 LSB at tt against 0.1
  LSB. The 0.2 um Metal4 lanes to the last cells of the thermometer order were the longest; with the
  lane resistors shorted it read 0.004 LSB. Lanes of 0.9 um and the channel in reverse thermometer
  order give 0.050 LSB (runs/array_grid.md).
- **Merged netlist and bulks.** The first merge with the supply resistance tied every device bulk
  to the VDD pin, which hid part of the grid drop (about 0.1 % of full scale). It was mended in the
  merge before any figure of runs/array_grid.md was taken.
- **Full resistor network in the whole-DAC benches.** Keeping every supply, output and lane resistor
  made the glitch run at tt take 716 s against 266 s. The merge reduces those nets to DC-equivalent
  stars, exact at DC for the supply and lanes, and the run takes 270 s (runs/array_grid.md).
- **Supply pairs ringing against each other.** With VDDS/VSSS split off and no capacitance between
  the domains, the two pairs rang near 4.8 GHz and VDDA-VSSS swung 1.1 V. A damped bank from VDDA to
  VSSS holds it to 12 to 14 mV (runs/decoupling_sizing.md).
- **Settling behind the package.** Every whole-DAC row but settling holds behind the package. The
  step reads 3.6 to 4.0 ns against 2.0 ns at every corner, because the bounce of the registers' and
  clock driver's supply after the full-scale cycle's extra 13 pC reaches the outputs through the
  switch gates. A larger VDDS bank (3.40 ns), more VDDA-VSSS capacitance (3.44 ns), bond wires on the
  signal pins (4.0 ns) and the datapath's returns on the die (3.92 ns) do not close it. Resistive
  feeds of the register supply turn its 150 MHz ring into a slow recovery and, with a doubled bank,
  reach 1.68 and 2.14 ns at tt, but the step's charge still shifts the register supply and with it
  the CK delay under a feedthrough of 25 LSB (runs/settle_package.md). No feed was taken into the
  design. In signoff/pending.
- **Cost of the package.** The package's modes add timepoints: glitch, step and sine at tt take 23,
  30 and 32 % more CPU than with ideal supplies (runs/package_corners.md).
- **Power-up run.** The whole macro from ramping supplies needs a record of about 5 us at tt and 7 us
  at ss_cold (the bias chain's start-up to 0.05 %), at about 3.2 CPU s a simulated ns, so about 4.5
  and 6 hours a corner. The tt run, stopped at 5.0 us, gives 3.54 us; the ss_cold run was stopped
  at 4.5 us with the bias chain still rising (runs/powerup.md). In signoff/pending.
- **Array netlist changed between builds.** Two builds of one commit gave a glitch of 0.147 and
  0.158 pV s and a model SFDR of 64.87 and 65.96 dBc at tt, because Magic's RC netlist of one GDS
  followed the process's address layout. The arrays are now extracted in a fixed folder and
  environment with address randomisation off, and a second extraction must give the same file
  (runs/extraction_repeat.md). signoff's own extraction keeps the spread; in signoff/pending.
- **Power-up measure's LSB.** meas/powerup.py took the LSB as the full-scale v_diff over 1023, half
  the 195 uV of one code on the differential output, so its band of 0.5 LSB was 0.25 LSB. Its tests shared
  the mistake. The first record it read, the supply-order run, showed it; the LSB is now two unit
  currents across the load and the tests expect the times of that LSB (runs/supply_order.md).
- **Power-up run stopped by the clock's board supply.** With the board-side clock buffer's supply
  ramping with the macro's, its full-swing input met 0.13 V of supply and both power-up runs (tt,
  ss_cold) stopped at 131 ns with a timestep too small on that supply's branch. The clock runs from
  the start in the deck now, its board driver supplied, as in the supply-order decks (runs/powerup.md).
- **Measurement slips judged on a broken copy.** tests/mutate_meas.py copied only meas/ and tests/,
  and once the tests also read benches/ every slip failed the copy's collection and was recorded as
  caught. Seen on its first run after the glitch measure grew; that record was not kept. The tool
  now copies the whole project and judges no slip unless the tests pass on an unchanged copy.

## Low-swing switch drive

- **Shared clock foot joined the slave nodes.** The first slave set its two NMOS stacks through one
  CK device, so the two data devices joined s and r for a moment whenever the master took a new
  code, and Q moved 6.9 mV at tt. Each stack now has its own CK device next to its slave node
  (0.02 mV, runs/register_drive.md).
- **Pull-downs that dipped the common node.** With 4 um pull-downs the ON gate fell so fast that
  the common node of cell 31 dipped 54 mV at ff_hot before the other switch let go; 3 um keeps it
  at 50.8 mV there.
- **Weak pull-up at ss_hot.** A 2.5 um pull-up from VSW let the OFF gate rise too late at ss_hot and
  the summed current fell under half; 5 um fixed it.
- **Slow slave node held Q's pull-down on.** The late-rising slave node kept Q's pull-down and
  pull-up on together for too long; a stronger slave PMOS shortened it.
- **Clock driver put CKB ahead.** The old CKB stages, sized for 25.5 fF a register, put CKB 60 ps
  ahead of CK on the new 2.2 fF pins; the stages were resized (runs/register_drive.md).
- **Setup not fixed.** Setup needs 130 ps at tt and 190 ps at ss_hot against 100 ps, and CK to
  crossing is 237 to 283 ps at ss_hot against 150 ps; in signoff/pending.
- **OFF-level servo oscillated.** In the first dac_swref the compensation device was wired to the
  wrong node and the loop oscillated; about 10 pF of NMOS on the follower's gate is now its dominant
  pole, with 73 degrees or more of phase margin (runs/swref.md).
- **Leak mirror lost to DIBL.** Unmatched drain voltages gave the mirror of the replica's leak 30 to
  50 % more current; a device now holds the mirror's drain near the diode's.
- **Low loop gain.** The bare reference unit held the DC loop gain near 40; a cascode was added
  there. At 125 C on the ff corners it is still only 17 to 27 dB, and 3.6 mA moves VSW 14 to 17 mV
  (open, runs/swref.md).
- **Leak ratio tied to the current.** The leak ratio followed the replica's current, so the replica
  now runs near the array's current density (18 uA against 15.6 uA at tt) and only moderate
  inversion at ss_cold still moves the ratio (0.062 to 0.158 % over the corners).
- **VSW bank too small at ss_cold.** A MOS bank has about a quarter of its density at 0.22 V, so it
  was sized at ss_cold: 52,000 um^2 of NMOS with 79 pF of MIM drawn over it.
- **Settling missed at ss_hot through VSSS.** With the low-swing drive the whole sign-off read
  settling of 2.103 ns at ss_hot. The ON gates sit on VSSS and the common nodes follow them, so
  VSSS's ring against the board after a full-scale step left a 2 LSB tail. A second VDDS bank and
  three VDDA-VSSS banks took it to 1.72 ns; either alone did not (runs/settle_vsss.md).
- **Parallel builds broke each other.** Two `make build` runs in separate copies failed, because the
  kit's via generator writes a fixed file in /tmp and `make extracted` uses a fixed folder. Copies
  are now built one at a time.
- **VSW sags under a busy code.** In the sine record VSW falls 28 to 35 mV over the first 200 ns
  and only then turns back, because the follower takes the gate charge at once and the loop corrects
  it over microseconds. The output's amplitude drifts with it, which set the transistors' largest
  spur beside the tone at tt, ss_cold and ss_hot. The follower's bleed went from 100 uA to 1 mA, so
  its VGS moves 5 to 7 mV for the same load (runs/swref.md, the bleed).
- **Model set by where its jumps fell between samples.** The model moved each cell's current as an
  instant step and its switching charge as an instant jump, and the spectrum samples 32 points a
  period, so a common 2 ps shift of every delay moved the model's SFDR at tt by 2.5 dB, and the
  flips runs' tolerance by 2.6 dB. Each flip is now a ramp of its measured 10 to 90 % time with its
  charge spread over it (runs/convergence.md, the model's edges).
- **Ramps left current behind.** The first ramped model took its slope from the exact ramp length
  while the simulator rounded the wait to a femtosecond, so every flip left a little current, and a
  held code after 400 full-scale toggles read 0.8 % of its value. The ramp is now a whole number of
  femtoseconds.

## Open

- **Output movement before the switching edge (C2).** The step bench's pre_edge_lsb is 33 to 55 LSB
  behind the package (net area 0.025 to 0.031 pV s). The 63 thermometer lines' charge enters through
  the data pins and leaves through the macro's ground wires, so the die moves against the board and
  the outputs, loaded on the board, follow it. With the data stand-ins referred to the die's VSSS it
  reads 0.21 LSB at tt (runs/settle_vsss.md). Putting the switch gates' pull-downs on a ground of
  their own made it worse (69 LSB), because the ON gates then stay with the board while the sources
  move with the die. Data input buffers were read before design work and not built
  (doc/design_review.rst, B1 to B7). The earlier attempts are in runs/latch_step.md. In
  signoff/pending.
- **Common-node dip at ff_hot.** Under the trapezoidal rule cell 31's common node dips 50.006 mV
  at ff_hot, and 50.83 mV in a reference run at reltol 1e-4 and a 5 ps step, over the plan's 50 mV
  aim (48.5 mV under gear at reltol 1e-3, which read it short). Pull-downs of 2.5 um in place
  of 3 um gave 47.2 mV at the cost of 4 to 8 ps of CK to crossing, and were not committed
  (runs/register_drive.md). In signoff/pending.
- **Cell register budgets.** Setup needs about 150 ps at tt and 200 ps at ss_hot against 100 ps, CK
  to crossing is 237 to 283 ps at ss_hot against 150 ps, the skew is -10.4 ps at ff_hot_low, and the
  registers take 1.80 mW and the clock driver 1.22 mW at tt (runs/register_drive.md). Hold is met.
  In signoff/pending.
- **Simulation cost.** The whole sign-off of dac.toml took 169 CPU minutes in the CI run of 3be5b0c
  and 192 in that of 47daef7 (sine at a 20 ps largest step, shared machine). Under the trapezoidal
  rule with chgtol 1e-13 it took 155 in that of 445a652 beside other runs and 118 in that of ea2af77
  alone on the machine, against 120, with CI 27.9 minutes against 30. Pinned to two cores CI took
  81.7 minutes (100 before that change) against 70. The sine runs (25 to 30 minutes each) set
  the wall time, and every model sample now makes its own block runs (runs/model_block_runs.md).
  Earlier attempts are in runs/simulation_cost.md. In signoff/pending.
