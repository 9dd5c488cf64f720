Design review
=============

The plan of the DAC was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. Each finding below has its failing case, its severity, what was changed,
and the test or run that shows the fix. Where that test belongs to a part not built yet, the row names
the step and the part stands in ``signoff/pending``. A second reading of the plan later added S1 and S2.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Glitch and step drove the core with ideal 125 uA sinks, so the full-scale current never saw
       VREF, the OTA, the turn-around, the global mirror or R_SET, and an OTA settling FSADJ 12 mV off
       would have passed.
     - serious
     - Every whole-DAC bench instantiates ``dac_top`` through ``benches/dac_env.inc``: VREF through
       1 kohm, R_SET 4.8 kohm with 5 pF, a kit clock buffer from a 50 ps edge, the cell data through
       a stand-in for the datapath's kit output cells with their delay, edge and output resistance
       (``runs/data_source.md``), 25 ohm and 2 pF on each output.
     - The step bench at every corner (``step.ifs_ma``). R_SET at 4.9 kohm moves I_REF and the lbias
       and unary currents by -2.04 to -2.05 % at typical (``benches/bias_rset.sp``, hand run) and
       ``step.ifs_ma`` by -2.06 % (``runs/rset_4k9.md``). The planted fault
       ``tests/faults/turnaround_1_105.patch`` (turn-around 1:1.05) fails ``array_full_scale`` in
       ``signoff/dac_array.toml`` (3.83 mA at tt in a hand run of the patched copy).
   * - R2
     - A register-free datapath launched on the falling edge had 0.9 ns for 1.1 to 1.8 ns of logic at
       the slow corner, and a transparent cell latch would pass the row-3 decoder hazard at 511 to 512.
     - serious
     - ``rtl/dac_datapath.sv`` registers its 67 outputs; ``dac_latch`` is a master latch (open while
       CK is low) ahead of set and reset gates that fire only while CK is high, so the switches move
       only just after CK rises.
     - ``benches/latch_timing.sp`` (``runs/latch_timing.md``): kit buffer into ``dac_latch`` with
       data 100 ps before one edge and changing 50 ps after another, at every corner and both
       crossings. Hold is met everywhere; setup needs 150 to 200 ps at tt and ss_hot, which stands in
       pending (``cell_register_timing``). The glitch, step, ramp and sine benches run the datapath and
       the 67 registers together at every corner, with the data arriving at the corner's clock-to-Q.
       Setup and hold of the routed datapath are the flow's rows (``flow`` in pending).
   * - R3
     - The last entry into the 0.5 LSB band fell at the last clock edge of the record, because each
       CK edge kicks v_diff by several LSB at code 1023, so settle_ns read the hold length.
     - serious
     - ``meas/settle.py`` takes errors against the steady waveform of each code at the same clock
       phase and searches only the two periods after the launching edge. The steady waveforms are
       taken from periods in which the code is held at the register input too, because the master
       latch follows the next code one period early and shifts the clock feedthrough.
     - ``tests/test_meas.py``: RC step with a spike every 1 ns reads 0.48 ns, a slow second pole misses
       2 ns, a record with no transition fails.
   * - R4
     - Opening the loop at VBN, the dominant-pole node, moves the dominant pole, so pm_deg is not the
       loop's margin.
     - serious
     - ``benches/bias_loop.sp`` breaks the loop at the OTA's FSADJ-sense gate (1 GH from FSADJ, AC
       through 1 F), with lbias and a lumped array stand-in as load.
     - ``benches/bias_step.sp`` (hand runs, ``runs/bias_step.md``; ff at -40 C): a 10 mV VREF step overshoots 3.32 %, which a
       second-order loop has at 66.9 degrees, against pm_deg = 65.5. With half the compensation,
       11.9 % (56.5 degrees) against pm_deg = 56.5.
   * - R5
     - The FSADJ pole is fixed by the bench parts while the crossover rises with mobility, so a loop
       tuned at ff_hot has 42 to 49 degrees at ff, 1.32 V, -40 C, which no corner ran.
     - serious
     - The limits run bias_stability and bias_startup at -40 and 125 C at every corner. The loop is
       compensated at ff and -40 C (9.6 pF of MIM on VBN).
     - bias_stability and bias_startup at every corner and both temperatures; the ff at -40 C
       crossing gives 65.5 degrees (hand run).
   * - R6
     - Kind models has no DRC, LVS or extraction, so a layout fault would have nothing to fail.
     - serious
     - Once drawn, the array gets its layout key and its own configuration of kind analog.
     - ``signoff/dac_array.toml`` (kind analog) runs drc, lvs and pex on both arrays with their own
       full-scale rows; the planted fault ``tests/faults/layout_finger_swap.patch`` (two fingers of
       cell 31 drawn onto IOUTN) fails lvs (``runs/array_layout.md``).
   * - R7
     - Binary switches of unary size leave 60 fC (1.5 pV s) at mid-code, where one unary pair flips
       one way and four binary pairs the other.
     - serious
     - Binary switch fingers are 1, 2, 4 and 8 sixteenths of the unary ones at the same L and L + dL,
       and half-width dummy gates give every register the load of a unary switch side.
     - ``benches/cell_charge.sp`` (hand runs at tt, ss_cold, ss_hot, ff_hot, ``runs/cell_charge.md``): output charge per flip
       of 1.27, 2.55, 5.12, 8.96 and 16.6 fC for 1, 2, 4, 8 and 16 LSB at typical, so the binary cells
       sit 1.08 to 1.28 times above exact proportion and the mid-code residual is 1.1 to 1.9 fC against
       40 fC. The glitch bench runs both directions at every corner.
   * - R8
     - ss at 1.08 V and 125 C needs about 1.01 V of the 1.08 V for one cell and has the slowest
       registers, and no corner ran it.
     - serious
     - The limits add the ss_hot corner.
     - Every row at ss_hot; ``benches/cell_headroom.sp`` shows every device of an ON cell saturated
       with the output at 100 mV there.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - m1
     - A datapath in d_cosim draws no power, so pa_mw cannot include logic.
     - minor
     - Logic power comes from the flow's power report with the sine's activity.
     - Later step (``flow`` in pending).
   * - m2
     - Averaging v_512 over the periods right after the edge puts the glitch into its own reference
       (28 % low).
     - minor
     - v_511 is the period ending at the edge, v_512 the third and fourth periods after it.
     - ``tests/test_meas.py``: a 1-LSB step with a 1.0 pV s pulse reads 1.00 +- 0.02.
   * - m3
     - The decoder did not state R_7 = C_7 = 0, so the RTL and the model could differ.
     - minor
     - Stated in ``rtl/dac_datapath.sv``.
     - The datapath bench against the model (``datapath_bench`` in pending); the glitch and ramp runs
       pass every row boundary through the RTL.
   * - m4
     - The sine record was read as 128 sine periods.
     - minor
     - 10 lead-in and 128 measured clock periods (13 sine cycles), in ``meas/patterns.py``.
     - ``tests/test_meas.py`` plays the sine schedule through the measurement.
   * - m5
     - A 20 to 60 ps finger stagger is out of reach with quasi-static models and 0.11 V of
       short-channel span.
     - minor
     - dL = 0.2 um takes most of the available threshold step (14 to 16 mV); the stagger is a few ps.
     - ``benches/cell_charge.sp`` prints each finger's half-current time (0.4 to 0.9 ps apart).
       The glitch bench prints the crossing and the common node, but not the finger currents, which
       signoff's renumbered devices do not expose.
   * - m6
     - One LSB of offset is 54 dB below the fundamental, so bin 0 must not count as a spur.
     - minor
     - ``meas/spectrum.py`` skips DC.
     - ``tests/test_meas.py``: a large DC offset leaves 71.8 dBc.
   * - m7
     - VBC is 0.12 to 0.24 V at ss_cold, too low for an NMOS sink.
     - minor
     - IBL1 sinks at a follower node one V_GS above VBC, IBL0 at VBP.
     - ``bias_loop`` prints both nodes: 0.51 V or more at every corner and temperature.
   * - m8
     - The array adds 1.3 to 1.5 pF per output, not 0.5 pF.
     - minor
     - The array netlist carries 300 fF of output line per side; the devices add 1.05 to 1.32 pF.
     - ``benches/cell_zout.sp``; the model takes the extracted value later.
   * - m9
     - 1,023 unit sources would nearly double the devices and the CPU time.
     - minor
     - Unary sources are four quarters.
     - 608 MOS in ``dac_array``, 418 in the simulated extraction (``runs/array_extracted.md``).
   * - m10
     - 150 kohm per LSB at 50 MHz leaves 1 dB of SFDR.
     - minor
     - The target is 200 kohm per LSB (12.5 kohm for a unary cell).
     - ``benches/cell_zout.sp``: 196 to 238 kohm for an ON unary cell at the four corners.
   * - m11
     - At the crossing each switch carries half the current, so at ss_cold the gate crossing must be
       no higher than about 0.09 V.
     - minor
     - The register's NOR pair lets each switch gate rise only once the other is low.
     - The glitch bench prints the crossing, the common node and the cascode V_SD of cell 31 at every
       corner.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - D[9:0] had no setup or hold against CLK. The input register samples on CKD, after the clock
       driver and the clock tree, so with 0.2 to 0.5 ns of insertion delay a baseband flop launching
       on CLK can change D just as it is sampled. At 511 to 512 all ten bits change, and a mixed
       sample is a full-scale error. The flow's hold row and the d_cosim benches, which have no clock
       tree, would both pass.
     - serious
     - D is specified at the pins against the rising edge of CLK: setup -0.10 ns and hold 0.75 ns, so D
       must be stable from 0.10 to 0.75 ns after the edge. The SDC (``flow/dac_datapath.sdc``) derives
       the input delays from them and from CLK to CKD of 0.135 to 0.320 ns, the fastest figure from a
       new clkdrv_skew run at ff, 1.32 V, -40 C.
     - The flow meets them at its slow and fast corners with 0.066 ns of setup and 0.119 ns of hold
       slack. The flow bench also runs the routed netlist with each corner's SDF, CKD delayed by either
       end of the driver's range and D known only inside its window, at 511 to 512 and 0 to 1023 among
       other codes, and checks every output at the cell registers (``flow.d_timing_failures``, row
       ``datapath_d_timing``). Moving the window 75 to 100 ps makes it fail (``runs/d_timing.md``).
   * - S2
     - The linearity yield drew ideal weights plus random error, so a systematic binary-to-unary
       error (binary cells 3 % low gives +0.45 LSB DNL at every 16k+15 to 16k+16 step) would pass at
       100 % while only one array in ten really meets DNL.
     - serious
     - Each draw is centred on the 67 cell currents measured without mismatch at that corner, with
       the random error at the sample's unit sigma added (``model/run_model.py``, ``draw_arrays``).
     - ``tests/test_model.py``: the tt parameters meet the linearity row, and the same parameters
       with the binary cells 4 % low fail it. The planted fault of a binary source of seven units
       (``binary8_seven_units``) fails the linearity row with 0 % yield at tt (``runs/model.md``).

Review of the first circuit
---------------------------

The first transistor circuit was read as a design review (netlists, benches, measurements, records,
and the waveforms of the glitch, glitch_eqf and step runs). Each finding below has its failing case,
its severity, what was changed and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The settling tail at ss_hot was the switch common node, loaded mostly by the 0.5 um finger's
       gate: tau 235 ps, settle_ns 2.16 ns (ff_hot 1.96 ns).
     - serious
     - Switch fingers at L = 0.14 and 0.30 um (12 um each), so the ON fingers carry more current at
       the same V_SG and the common node sits 30 mV lower, with 77 mV of cascode margin at ss_hot.
     - Step at every corner on the schematic: 1.06 to 1.50 ns with the first register
       (``runs/settle_schematic.md``). On the extracted array with the 24-MOS register: 1.59, 1.62, 1.68 and 1.60 ns at tt, ss_cold, ss_hot and ff_hot (``runs/signoff_ci.md``).
   * - C2
     - The output moved 14.7 LSB (tt) to 23 LSB (ss_hot) before the switching edge, because the
       switch gates were held only by keepers while the masters took the next code.
     - serious
     - A cell register of 24 MOS that drives both switch gates from the supplies in both
       clock phases and keeps its slave shut while the master moves.
     - ``benches/latch_timing.sp`` prints the switch-gate movement while the master takes a new code
       (``runs/latch_timing.md``); the step bench prints ``pre_edge_lsb`` and ``start_up_ps`` at every
       corner. It reads 1.2 to 2.4 LSB against 0.5 LSB (``runs/latch_step.md``), so it stands in
       ``signoff/pending`` (``pre_edge_deviation``).
   * - C3
     - The 0.3/0.5 um fingers stepped |Vth| by 13 to 15 mV, a stagger under 1 ps, and the equal-finger
       array gave the same net area; net area conserves charge and cannot show spreading.
     - serious
     - The fingers sit on the steep part of Vth(L) (0.14/0.30 um, 23 to 57 mV apart), and the glitch
       benches print the peak and the glitch energy (0.5 x height x impulse time) beside the net area.
     - ``runs/switch_sizing.md`` (sizing sweep with stagger, peak, net area and energy per candidate);
       glitch and glitch_eqf print ``peak_mv`` and ``energy_pvs``. The stagger is still only 1.5 to
       2.5 ps, and the equal-finger array gives the same peak and energy within 2 %.
   * - C4
     - The glitch measurement read zero for a record one period late, for a missing mid-code step and
       for a 511 to 510 step; its tests passed with the ideal step at the edge or at 2 t_pd and with
       a window late, short or long.
     - serious
     - ``meas/glitch.py`` fails when t_pd reaches the 2 ns window, when the mid-code step is not 0.5
       to 1.5 LSB the right way, and when the output polarity is reversed.
     - ``tests/test_meas.py`` with t_pd near 0.5 ns, clock feedthrough, pulses just after the edge,
       near 1.9 ns and past the window; each listed slip applied to a copy is caught
       (``runs/meas_mutations.md``, generated by ``tests/mutate_meas.py``).
   * - C5
     - The tests computed their own worst cases or reused the code under test, so the smaller
       settling direction, a ramp without its absolute value, a latency of 2 or 4 and p_i taken at the
       edge all passed.
     - serious
     - The tests assert on what each measure returns, with unequal values in both orders, and write
       the latency themselves. Every measure fails on a reversed output polarity.
     - ``runs/meas_mutations.md``: every slip caught.
   * - C6
     - The benches probed inner array nets and devices that extraction renames.
     - serious
     - The drawn array labels every port and every ``src{k}`` and ``com{k}``; the benches probe nets
       only.
     - The glitch run on the extracted array prints every figure it printed on the schematic
       (``runs/array_extracted.md``). layout/merge_fingers.py gives each merged device the name of
       the schematic device it stands for, so the glitch bench also prints the half-current times of
       cell 31's four fingers on the extracted array (``runs/signoff_ci.md``).
   * - C7
     - Extraction adds common-node capacitance that neither the model nor a capacitance-only
       extraction fully holds; each 30 fF adds about 0.2 ns of settling.
     - serious
     - C1 first; the switch wells' junction to the substrate, which Magic's extraction leaves out, is
       added on each ``com{k}`` by ``layout/merge_fingers.py`` from the kit's diode models (19.3 fF for
       a unary well at 0.4 V).
     - ``runs/array_extracted.md``; settle on the extracted array at every corner.
   * - C8
     - The 36-MOS register was 2,400 of the 3,400 MOS, and its timing was not shown at every corner.
     - serious
     - A register of 24 MOS with the same clocking, so no datapath change was needed.
     - ``benches/latch_timing.sp`` at every corner and at both crossings, each run in seconds
       (``runs/latch_timing.md``). Setup, CK to crossing and hold against their budgets:
       hold is met at every corner; setup needs 150 ps at tt and 200 ps at ss_hot against 100 ps, and CK to crossing is 308 ps at ss_hot against 150 ps, so both stand in ``signoff/pending`` (``cell_register_timing``).
   * - C9
     - The whole run took 32 minutes with the extracted array, mismatch, model and flow still to
       come.
     - serious
     - Fewer register devices and a merged extracted array (parallel fingers as one device, shorted
       dummies dropped: 418 MOS instead of 2,624).
     - The CPU time of each whole sign-off run is printed by ``make signoff`` and recorded
       in ``runs/signoff_ci.md``: with the model and datapath added, 208 to 223 CPU minutes for ``signoff/dac.toml`` against 120, sine and ramp runs of 24 to 30 minutes against 15, and 38 to 42 minutes for the whole of CI on 8 cores against 30 (commits 1f464bc, 60d2cdb and d57598f). Seven attempts, among them a 16-MOS register draft measured for its cost, are in ``runs/simulation_cost.md``; all three figures stand in ``signoff/pending`` (``simulation_cost``).
   * - C10
     - Figures in the documents had no recorded run.
     - serious
     - Every figure in README.md and doc/ names a record in ``runs/`` with its commit, command and
       verdict.
     - The records in ``runs/``.
   * - c11
     - The cell benches set VBP and VBC through ideal replica loops.
     - minor
     - cell_headroom, cell_zout and cell_charge run on the real bias chain.
     - ``runs/settle_schematic.md``: margins of an ON cell at every corner from the real chain.
   * - c12
     - CKD drove only a bridge, and the datapath's clock-to-Q was 150 ps at every corner.
     - minor
     - CKD drives a kit clock-tree root buffer (``sg13g2_buf_16``) with wire, and the d_cosim delay is
       the kit Liberty clock-to-Q at the corner's supply (0.24, 0.36, 0.53 ns).
     - ``benches/dac_env.inc`` in every whole-DAC bench.
   * - c13
     - VBC took a 68 mV kick at a full-scale step and recovered with about 50 ns.
     - minor
     - 4.8 pF of MIM from VBC to VDD in ``dac_lbias``.
     - ``runs/settle_schematic.md``: the kick falls from 26 to 12 mV at ss_hot, and the lbias loop's
       step response implies 63 to 73 degrees.
   * - c14
     - No whole-DAC run at fast and -40 C, and no output polarity check.
     - minor
     - Every measure fails on reversed polarity; the step runs at ff, 1.32 V, -40 C.
     - ``tests/test_meas.py``; ``runs/crossings.md``.
   * - c15
     - The OTA's five devices are self-cascode pairs, nine MOS with the tail.
     - minor
     - The topology stays the five-transistor OTA; the documents say how it is built.
     - README.md, block table.

Review of the signed-off macro
------------------------------

The macro that passed its sign-off with ideal supplies was read again as it will sit on a chip, with
copies run behind a package and on an array extracted with resistance. The rows below are the
findings that concern the supplies, the array's wiring, the merge step and the start-up, and the two
switch drive (D3 and d10), the model and its block runs (D5, D8, d13), the convergence of the
transistor SFDR (D6) and the settling figure (d12). D4 and D7 concern drawn registers, a clock spine
and the views a customer needs, and are not covered here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The array's VDD was one 2 um Metal1 trunk with 0.6 um ties. Extracted with resistance, the array
       gave 2.77 mA of full scale at tt against 3.88 mA, and the trunk carried twice the kit's Metal1
       current density.
     - serious
     - A supply grid over the source rows on Metal2, Metal4, Metal5, TopMetal1 and TopMetal2 with via
       arrays into every row, nine TopMetal columns and the pin at the centre; Metal4 source lanes
       widened to 0.9 um and the channel tracks in reverse thermometer order. The pin-to-source drop is
       0.14 to 0.16 mV, so the bias replica stays on the pin.
     - ``signoff/dac_array.toml`` on Magic's RC extraction: 3.990, 4.000, 4.016 and 3.983 mA at tt,
       ss_cold, ss_hot and ff_hot. The cells bench prints the systematic spread of the unary cells
       (0.020 % RMS) and the systematic INL (0.050 LSB) at tt. The planted fault
       ``layout_vdd_one_strap`` (the grid removed) fails ``array_full_scale`` with 2.770 mA at tt. The
       current-density table is in ``runs/array_grid.md``.
   * - D2
     - Behind 1 nH and 0.1 ohm per pin with no decoupling, VDDA swung 0.88 to 1.56 V and the glitch
       could not be measured; with 1 nF behind 0.5 ohm the settling read 4.0 ns and the registers and
       clock driver drew their switching charge from the sources' supply.
     - serious
     - Every whole-DAC bench has the package (``benches/dac_package.inc``): two bond wires on each of
       VDDA, VSSA, VDDS and VSSS, the loads and references on the board's ground. The registers and
       clock driver are on their own pair VDDS/VSSS. Three damped MOS banks (``dac_decap_vdds``,
       two ``dac_decap_vdda``) hold 3.2 nF in about 0.31 mm^2. The power row counts VDDA and VDDS.
     - Every whole-DAC row at every corner behind the package (``runs/package_corners.md`` and the CI
       record). Glitch, full scale, sine, power, ramp and model agreement are met. Settling was missed
       at every corner (3.6 to 4.0 ns, ``runs/decoupling_sizing.md``) until the low-swing drive and
       the added VDDS and VDDA-VSSS banks: 1.42, 1.19, 1.72 and 1.43 ns in the CI of 3be5b0c
       (``runs/settle_vsss.md``, ``runs/signoff_ci.md``). The banks now hold 6.4 nF in about
       0.61 mm^2.
   * - D3
     - The switching cell's summed finger current collapses at every transition (0.1 to 2.4 % of
       62.5 uA in the records of 5172157) and its common node drops 0.18 to 0.24 V; crossing_v
       compares gate with gate and reads well.
     - serious
     - The glitch bench prints the least summed switch current of unary cell 31 and of the 1 LSB
       cell through both mid-code transitions and each cell's common-node dip. The switch gates now
       swing between VSSS and an OFF level VSW from a leak servo (``dac_swref``), and the register
       drives them make-before-break (review rows W1 to W9 below).
     - ``tests/test_meas.py`` holds finger and common-node records with known answers, a cell that
       does not switch back, late transitions and unequal dips in both orders. CI of 2eae79b behind
       the package: cell 31 least current 74.9, 86.4, 76.6 and 59.4 % at tt, ss_cold, ss_hot and
       ff_hot, dips 43.1, 32.9, 47.8 and 49.0 mV; 1 LSB cell 75.4 to 86.2 %, dips 17.7 to 24.2 mV
       (``runs/signoff_ci.md``), against the plan's 50 % and 50 mV. CI of 445a652, under the
       trapezoidal rule: cell 31 at ff_hot 60.1 % and 50.006 mV, and 50.83 mV at reltol 1e-4 and a
       5 ps step (``runs/convergence.md``), over the dip's aim (``signoff/pending``,
       switch_dip_ff_hot). No effect of the staggered fingers on the glitch is
       shown (``runs/glitch_fingers.md``).
   * - d10
     - The pre-edge deviation is a doublet whose peak reads large while its net area is small.
     - minor
     - The step bench prints the deviation's net area over the period before each edge beside its
       peak.
     - ``tests/test_meas.py`` holds a held deviation of known area, a doublet of zero area and unequal
       areas in both orders. CI of 445a652: peak 57.6, 42.1, 34.4 and 57.3 LSB at tt, ss_cold, ss_hot
       and ff_hot, net area 0.026 to 0.035 pV s (``runs/signoff_ci.md``). The data edges' return
       through the macro's ground wires carries it: 0.21 LSB at tt with that return on the die
       (``runs/settle_vsss.md``, r1). The peak stays in ``signoff/pending`` (pre_edge_deviation), and
       the buffers that would move the return are rows B1 to B7 below.
   * - d8
     - The extracted devices run with pre_layout=0, which removes part of the PMOS overlap.
     - minor
     - None. The kit's convention for extracted netlists is kept, because forcing pre_layout=1 lowers
       the glitch, so the convention does not flatter it.
     - A glitch run at tt behind the package with pre_layout=1 forced on the merged array: 0.127
       against 0.147 pV s (``runs/pre_layout_glitch_tt.md``).
   * - d9
     - The merge step dropped every device whose terminals share a net and was never compared with
       the schematic.
     - minor
     - ``make extracted`` compares each merged netlist with its schematic in netgen
       (``layout/compare_merged.py``) and fails on a mismatch or a property error.
     - Two merges broken by hand on scratch copies fail the comparison: devices dropped (which also
       stops ``make extracted``) and fingers merged across lengths (``runs/array_grid.md``).
   * - d11
     - No run showed the whole macro powering up with the clock running and no .ic.
     - minor
     - ``benches/powerup.sp`` ramps every supply in 1 us behind the package with the clock running,
       and ``meas/powerup.py`` gives the time to the first output within 0.5 LSB.
     - tt: valid output 3.54 us after the supplies reach 90 %, on a record stopped at 5.0 us;
       ss_cold stopped at 4.5 us before the output came up (``runs/powerup.md``). It stands in
       ``signoff/pending`` (powerup).
   * - d14
     - The sine bench wrote the absolute path of its cosimulation build into its deck, and ngspice
       lowercased it, so ``make sine`` failed in a checkout whose path holds capitals.
     - minor
     - The sine bench links the build into its run folder and names it there.
     - ``tests/test_cosim_path.py`` runs d_cosim from a folder named with capitals.
   * - D5
     - The model agreed with the transistors at tt only and was 6.1 dB optimistic at ff_hot, where
       the transistors' largest spur was the third harmonic.
     - serious
     - No third-harmonic term was added. With the cells no longer cut off (D3) the ff_hot gap
       closed. The spur beside the tone at ss_cold and ss_hot came from VSW drifting through the
       sine record, and went with the 1 mA bleed of ``dac_swref``. The model's flips now ramp over
       their measured edge, so its spectrum no longer hangs on where instant moves fall between
       the samples (review rows M1 to M8 below).
     - The sine bench prints sfdr_gap_db at every corner. CI of 445a652: 0.11, 1.38, 0.79 and
       2.36 dB at tt, ss_cold, ss_hot and ff_hot (``runs/signoff_ci.md``).
   * - D6
     - The transistor SFDR was not shown converged.
     - serious
     - One reference sine at tt and at ss_cold outside CI with reltol 1e-4 and a 10 ps largest step.
     - ``runs/convergence.md``: on the circuits of b98ba80, 71.47 dBc at tt and 71.30 dBc at
       ss_cold with reltol 1e-4 and a 10 ps largest step. The sine bench now runs at a 20 ps largest
       step, and the CI of 47daef7 on the same circuits read 71.59 and 71.13 dBc, 0.12 and 0.17 dB
       apart; under the trapezoidal rule the CI of 445a652 read 71.64 and 71.59 dBc, 0.17 and
       0.29 dB apart. With the model's edges the model reads 71.53 dBc at tt under every solver
       setting tried.
   * - D8
     - The model's block runs were shared between runs through a store in build/blocks.
     - serious
     - Every model sample and every sine run makes the block runs it reads in its own folder. The
       store, its lock and its copies are gone.
     - ``runs/model_block_runs.md``: before and after at tt, with the block figures unchanged. The
       cost is part of ``signoff/pending`` (simulation_cost).
   * - d12
     - The datasheet gave settling only from the start of the transition.
     - minor
     - The step bench prints settling from the CLK edge (settle_clk_ns) beside it, and the datasheet
       gives both.
     - CI of 3be5b0c: 1.581, 1.433, 1.969 and 1.546 ns from the CLK edge at tt, ss_cold, ss_hot and
       ff_hot, beside 1.420, 1.187, 1.715 and 1.425 ns from the start of the transition
       (``runs/signoff_ci.md``).
   * - d13
     - The model's per-cell capacitance was negative on the extracted array and positive on the
       schematic, unexplained.
     - minor
     - None needed. An ON switch hides its drain junction and, after extraction, its wiring to the
       cell's common node behind its channel, and these outweigh its larger gate overlap.
     - Variant netlists of the admittance deck, each with one suspect removed or added
       (``runs/cell_capacitance.md``); the datasheet explains the sign.

Review of the supply change
---------------------------

The split supplies, the decoupling and the supply grid were reviewed before design work by one
reader who had only the specification, the plan and a description of the change, and who worked the
cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The ON switch's gate sits on VSSS while its source stack hangs from VDDA. A VSSS rise of 21 to
       37 mV in a full-scale cycle, and up to 99 mV with one pin and 300 pF, takes most of the
       cascode's 50 mV margin at ss_cold.
     - serious
     - A damped bank between VDDA and VSSS (``XDECX``) holds the two domains together, with separate
       ground pins kept. Joining VSSS to VSSA on the die did the same in a copy.
     - VDDA-VSSS ripple 13 to 14 mV on the full-scale steps at every corner, and the glitch bench's
       least cascode V_SD over the run (``runs/package_corners.md``).
   * - P2
     - A series resistor on a whole bank sets the ripple above resonance, so sizing from charge alone
       underestimates it four to seven times.
     - serious
     - Each bank is a bare part sized from the measured charge and a damped part of about three times
       its value behind about sqrt(L/C). The MOS density was measured (12.6 fF/um^2 at tt).
     - The decap_z bench prints each pair's impedance peak and Q (VDDS-VSSS 1.22 ohm at 151 MHz, Q
       0.81); area in ``runs/decoupling_sizing.md``.
   * - P3
     - The ring that motivated the change did not fit one VDD-VSS mode, and the sine spur beside the
       tone looked like a slow full-scale drift.
     - serious
     - The copies were repeated with each rail and each pair printed. They show a 4.8 GHz mode
       between the pairs (removed by ``XDECX``) and the whole die moving against the board near
       7 GHz. The sine prints its full-scale drift.
     - ``fs_drift_pct`` 0.003 to 0.040 % at the four corners, and no spur beside the tone: the largest
       is at 101.6 MHz, or 105.5 MHz at ff_hot (``runs/package_corners.md``).
   * - P4
     - With 1 nH also on each output, part of the 2 pF on the die makes each output a tank, which
       could break settling.
     - serious
     - None in the benches: the package is on the supply pins, and the specified load stays 25 ohm
       and 2 pF a side. Copies with wires on the signal pins were run and recorded.
     - ``runs/decoupling_sizing.md`` (runs w1 to y3): settling stays at 4.0 ns with them too.
   * - P5
     - A strap fed from one end and sized for current density only leaves a drop whose curvature
       spreads the cell currents, and a replica at the feed end hides it from the full-scale row.
     - serious
     - The grid is fed at its centre and sized for drop. The pin-to-source drop is 0.14 to 0.16 mV,
       of which 25 to 60 uV lies in the top metals.
     - Cell spread 0.020 % RMS and systematic INL 0.050 LSB at tt; the full scale on the RC netlist at
       every corner (``runs/array_grid.md``). The kit states its current-density limits at 105 C,
       and the table compares the 125 C currents with them.
   * - P6
     - CLK is received on VDDS, and with the clock running before VDDS is up the pad back-feeds VDDS.
     - minor
     - The datasheet lists CLK as a VDDS input and asks for VDDS up before the clock starts.
     - ``benches/supply_order.sp`` at tt, VDDS after VDDA with the clock running: the output is within
       0.5 LSB of its code 0.107 us after VDDS reaches 90 % (``runs/supply_order.md``). The other order
       (``benches/supply_order_vdda.sp``) was stopped at 5.0 us before its output settled, and the
       back-feed is not run (``signoff/pending``, supply_order).

Findings of the package runs
----------------------------

Found while the settling behind the package was traced, not by a reader.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - Two builds of one commit wrote different RC netlists of the same GDS, and the whole-DAC
       figures moved with them (glitch 0.147 and 0.158 pV s, model 64.87 and 65.96 dBc at tt).
     - serious
     - ``make extracted`` extracts the arrays in a fixed folder and environment with address
       randomisation off. signoff's own extraction is unchanged (``signoff/pending``,
       extraction_repeat).
     - ``make extracted`` extracts dac_array twice and fails unless the files are equal; the CI run
       of de964be wrote the same netlists as /work/main (``runs/extraction_repeat.md``).
   * - X2
     - After the full-scale step the register supply sits about a millivolt off its held level, which
       delays CK by about 0.25 ps under a 25 LSB clock feedthrough and leaves 0.5 to 1 LSB of error
       in the next periods, even where the package ring has died.
     - serious
     - None taken: resistive feeds and a doubled bank reach 1.68 and 2.14 ns at tt. The step's
       switch-gate charge, or the feedthrough, must come down in the register.
     - ``runs/settle_package.md`` (23 copies). The low-swing register of the switch drive change
       and the added banks of ``runs/settle_vsss.md`` met settling at every corner (CI of 3be5b0c).

Review of the switch drive change
---------------------------------

The low-swing switch drive was reviewed before design work by one reader who had only the
specification, the plan and a description of the change, and who worked the cases by hand. The
first description (W1 to W5) took the OFF level from a replica of the source bias, 0.1 V above the
common node, and a cross-coupled slave on that level. The second (W6 to W9) set the OFF level near
0.3 V, pulled each gate up from it and down to VSSS through NMOS with make-before-break timing, and
made the register leaner. The design that was built answers both readings: a leak servo sets the OFF
level (``cells/dac_swref.sp``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - A reduced swing alone still lets the common node dip 80 to 92 mV when both gates move
       together.
     - serious
     - Make-before-break in the register: the gate that turns its switch on falls first and the
       other rises one weak-PMOS edge later.
     - ``benches/switch_edges.sp`` with ideal edges over swing, delay and edge time at four corners
       (``runs/switch_drive.md``); ``benches/cell_drive.sp`` through real registers: least current
       61 to 85 %, dips 33 to 51 mV (``runs/register_drive.md``); the glitch bench in CI.
   * - W2
     - A PMOS pull-up to the OFF level rises slowly at ss_hot (118 to 252 ps) and its clock load
       raises the clock driver's power.
     - serious
     - NMOS pull-up from VSW and NMOS pull-down to VSSS, both with full-swing gates; CK loads
       7.9 fF and CKB 2.2 fF a register.
     - ``benches/latch_timing.sp`` and ``benches/clkdrv_skew.sp`` at every corner
       (``runs/register_drive.md``). CK to crossing 237 to 283 ps at ss_hot and the register and
       clock power stay in ``signoff/pending`` (cell_register_timing).
   * - W3
     - An on-chip regulator for the OFF level needs a bleed, compensation and a start-up.
     - serious
     - 1 mA poly bleed on the follower (100 uA at first, which let a busy code pull VSW down 28 to
       35 mV before the loop answered), about 10 pF on its gate as the dominant pole, and a
       resistor bias with no zero-current state.
     - ``swref_loop``: phase margin 81.6 degrees or more at 0 to 3.6 mA; ``swref_startup``: within
       10 mV 1.69 to 3.86 us after the ramp starts; ``swref_load``: 4.6 to 6.8 mV over the first
       250 ns of a busy code, at six corners (``runs/swref.md``, the bleed).
   * - W4
     - The rising gates of a full-scale step take 4.9 to 7.2 pC from the OFF level, which needs 250
       to 360 pF to hold it.
     - serious
     - ``dac_decap_vsw``: 52,000 um^2 of NMOS with 79 pF of MIM drawn above it, sized at ss_cold
       where the MOS density is lowest.
     - ``swref_load``: 2 pC step 3.1 to 9.5 mV 2 ns after its start (aim 10 mV). In CI the step
       bench prints the VSW ripple (``vsw_pp_mv``, ``vsw_vsss_pp_mv``).
   * - W5
     - A replica of the source bias on VDDA sets a level that the registers on VDDS must follow, so
       the two domains' ripple adds.
     - minor
     - The servo sits on VDDS and VSSS with its own replica switches and reference, and holds the
       OFF switch's leak, not a copy of the source bias.
     - ``swref_leak`` at six corners (``runs/swref.md``).
   * - W6
     - An OFF level fixed against temperature lets the OFF switch leak 0.55 % of the cell at 125 C,
       and 20 mV of ripple on it moves the output 2.3 LSB with a slow recovery.
     - serious
     - The leak servo: the OFF level rises with temperature (0.22 V at ss_cold to 0.40 V at ff_hot)
       so that eight OFF switches carry 1/32 of the ON replica's current.
     - Leak 0.062 to 0.158 % at six corners (``swref_leak``); the step bench prints the leak at full
       scale (``ioutn_at_fs_ua``) and settling from the CLK edge.
   * - W7
     - The same leak takes 1.1 to 1.76 % off the full scale at 125 C.
     - serious
     - As W6.
     - ``full_scale`` at every corner in CI (``runs/signoff_ci.md``).
   * - W8
     - An open-loop follower sags with the load, which depends on the code rate.
     - serious
     - A DC loop around the follower.
     - ``swref_load`` and ``swref_loop``: 3.6 mA moves VSW 0.5 to 3.3 mV at four corners but 14 to
       17 mV at ff_hot and ff_hot_low, where the loop gain is 17 to 27 dB; open in
       ``runs/swref.md``.
   * - W9
     - At ss_cold a fixed OFF level leaves little margin between the ON switch's current and the OFF
       switch's leak.
     - minor
     - The servo lowers the OFF level at cold (0.22 V at ss_cold).
     - ``cell_drive`` at ss_cold: least current 85 %, dip 33 mV (``runs/register_drive.md``).

Review of the model's edges
---------------------------

The model's instant moves were found to set its SFDR by where they fall between the spectrum's
samples (``runs/convergence.md``, the model's edges). The change that gives each flip a measured
edge was read by one reader who had only the specification, the plan and the diff of ``model/``,
``meas/`` and ``tests/``. The first cut had already been played on scratch parameter files; the
review came before it was committed or run in the sign-off, and its findings were taken in before
that.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The plan's model gives each switching event a charge impulse. The change spreads the charge
       over a ramp and adds a measured edge time, and the model agreement row now rests on it: with
       instant moves the converged flips give 66.33 dBc at tt against 71.47 dBc from the transistors.
     - blocking
     - The departure is stated here and in the datasheet's model rows. The plan's text is not ours
       and is unchanged.
     - ``runs/convergence.md``: instant moves 66.33 to 68.92 dBc at tt with the solver setting and
       64.50 to 71.55 dBc with a common delay shift of -2.2 to +2.2 ps; 71.52 to 71.53 dBc at
       320 points a period.
   * - M2
     - A ramp that would start before its clock edge stops the model, and the margin was not shown
       at the corners.
     - serious
     - The stop is kept, since a clipped ramp would no longer be centred on the measured delay.
     - Least time from the clock edge to a ramp's start: 349, 505, 523 and 302 ps at tt, ss_cold,
       ss_hot and ff_hot (``runs/convergence.md``).
   * - M3
     - A ramp rounded to the simulator's precision left part of its current behind at every flip.
     - serious
     - Each ramp lasts a whole number of femtoseconds, and its slope is taken from that length.
     - ``test_ramps_leave_no_current_behind``: a held code after 400 full-scale toggles reads one
       LSB to 1e-6 (0.8 % of it before the fix).
   * - M4
     - The 10 to 90 % time includes the switching-charge pulse and the clock kicks, and the model
       spreads the same charge over it again.
     - serious
     - None to the measure. The area is delivered once; only the shape is shared.
     - The model SFDR with every edge halved and doubled: within 0.02 dB at tt, ss_hot and ff_hot,
       -1.7 and +0.7 dB at ss_cold (``runs/convergence.md``). No test with pulses present was added,
       since no known answer for it was worked out.
   * - M5
     - The flips deck's load was not stated, and an output pole in the edge would be counted twice.
     - serious
     - None needed. The flips deck holds both outputs at 0.05 V with voltage sources and records
       their current, so no output pole is in the edge.
     - ``model/blocks.py`` (the flips deck), read.
   * - M6
     - The test of a ramp before the clock edge would pass on any failure of the model.
     - serious
     - The tests of both stops read the model's own message in its log.
     - ``tests/test_model.py``.
   * - M7
     - The admittance moves at the ramp's start, up to about 106 ps before the midpoint, and no
       check stopped a ramp past the next clock edge or a negative edge.
     - minor
     - The model's header says where the admittance moves. A ramp past the next clock edge stops the
       model, and a negative edge is refused by the parameter check and by the model.
     - ``tests/test_model.py``: a late ramp and a negative edge fail.
   * - M8
     - The tt case file mixes the parameters of one run with edge rows of another.
     - minor
     - Not changed. The file's comment says where its edge rows come from.
     - ``tests/cases/model_parameters_tt.txt``.

The reader also asked for a ramp through the output RC against its closed form, equal glitch area
at zero and 100 ps edges, overlapping ramps of different lengths and an exponential edge of known
10 to 90 % time as tests. These were not added.

Review of the data input buffers
--------------------------------

The pre-edge deviation (d10, ``pre_edge_deviation``) was traced to the charge of the data edges,
which enters through the data pins and leaves through the macro's ground wires
(``runs/settle_vsss.md``, run r1). One buffer a data pin inside the macro, on VDDS and VSSS, was
proposed to keep that charge on the die, and was read before design work by one reader who had only
the specification, the plan and a description of the change, and who worked the cases by hand. The
reader advised against the change as described. It was not built, and the rows below are open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The buffers draw about 1.4 pC in about 30 ps from VDDS at a full-scale step, and every switch
       gate is held to VDDS, VSW or VSSS, so a droop of a few mV moves the outputs by several LSB.
     - serious
     - Not built. A buffer supply branch with its own bank, joined to the register rails through a
       few ohms, would be the first thing to try.
     - None run. ``signoff/pending`` (pre_edge_deviation).
   * - B2
     - The benches keep the datapath's supply ideal and on the board, so its data edges return
       through the macro's wires. A datapath on the same die returns much of that charge on the die.
     - serious
     - None. The package rule of the plan sets the benches' datapath supply.
     - r1 in ``runs/settle_vsss.md`` shows the bench's share: 55 to 0.21 LSB at tt with the return
       on the die.
   * - B3
     - At the data edge the master is shut, so each pin loads about 12 fF and not 20, and buffers
       would take the deviation to about 11 LSB rather than 5 to 7.
     - minor
     - Not built.
     - None run.
   * - B4
     - The plan defines no pre-edge figure, and the change would be judged on it alone. The
       disturbance is not odd in the code step, so it can add even-order spurs.
     - serious
     - The step bench prints the peak and the net area (d10). Any change here is to be judged on
       settling and the sine at every corner as well.
     - The CI runs in ``runs/signoff_ci.md``: settling and the sine met at every corner with the
       deviation present.
   * - B5
     - A second inverter with 30 ps edges is larger than the timing needs, and its peak current
       sets B1.
     - minor
     - Not built. A 60 to 80 ps edge costs nothing against the 1 ns of setup margin.
     - None run.
   * - B6
     - The datapath's output constraints would have to include the buffer delay.
     - minor
     - Not built.
     - None run.
   * - B7
     - The buffers add 268 MOS to every whole-DAC run (about 3 minutes a sine run) and about
       0.16 mW on VDDS at tt.
     - minor
     - Not built.
     - None run.
