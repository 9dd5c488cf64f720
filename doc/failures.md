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

- **Dummy gates drew twice the gate charge.** Full-width dummy gates with source and drain on VDD took
  106.5 fC per swing against 54.5 fC for a unary switch side (typical), because their channel inverts
  from about 0.8 V down. Half-width dummies give 54.6 to 55.4 fC. The binary cells' output charge then
  rose from 1.08 to 1.13 up to 1.21 to 1.23 times exact proportion, because their gate edges are now as
  fast as a unary one's (cell_charge hand runs).
- **Bias replica of the cell benches.** An ideal bench replica loop converged to VBP = 15 V at three
  corners, where gate current balances the loop. A .nodeset on VBP fixed it.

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

## Open

- **Full-scale settling at ss_hot, attempt 1.** settle_ns is 2.16 ns at ss_hot against the 2.0 ns limit
  (1.58 at tt, 1.65 at ss_cold, 1.96 at ff_hot; whole run on the schematic). The switch gates of a
  flipping cell finish about 0.61 ns after the CLK edge at ss_hot, and the error against the final
  code's waveform then decays with about 0.25 ns, slower than the 90 ps output pole. The likely second
  pole is the switch common node, loaded by the switch well tied to it and recovering through the ON
  switch. Not fixed yet; the row stands in signoff/pending.
- **Full-scale settling at ss_hot, attempt 2.** With every switch well on VDD instead of the common node
  (a copy of the array, step bench at ss_hot) settle_ns fell from 2.16 to 1.68 ns, which confirms the
  common node, loaded by the switch drain-to-well junctions that the tied well puts between each
  output and the common node. The back-gate bias raises the common node by 65 to 85 mV, though, and
  with the output at 100 mV the cascode is then 12 mV out of saturation at ss_hot and 9 mV inside it at
  ss_cold (cell_headroom hand runs), against 70 and 75 mV with the tied well. Not adopted; the headroom
  has to be found first (for example a wider cascode or switch), so the row stays pending.
- **Cell register at the slow corners.** In the latch_timing hand runs at ss_cold and ss_hot, CK to
  crossing is 155 to 159 ps against 150 ps, and data arriving 100 ps before the edge is taken only
  after 0.45 to 0.8 ns because the master nearly goes metastable. Hold is met. The register takes
  about 1.5 times its power budget and the clock driver 1.15 mW against 0.9 mW (runs/latch_clkdrv.md).
  Not fixed yet; it stands in signoff/pending.
- **Run time of the whole-DAC benches.** The 67 cell registers hold 2,400 of the about 3,400 MOS of
  the whole DAC, and the sine bench takes 22 to 26 min a corner, over the 20 min planned; the whole
  spec check took 33 min on 8 cores. A leaner register is the fix; not done yet.
