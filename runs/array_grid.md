# Supply grid of the drawn array, and its resistance in the sign-off

The array's VDD reached its 16 source rows through one 2.0 um Metal1 trunk and 0.6 um Metal1 ties.
Extracted with resistance, that left 2.77 mA of full scale at tt (limit 3.88 mA). The array now has
a supply grid over its source rows, and its rows are judged on a netlist that holds the resistance
of the wires.

## What was drawn (layout/array.py, supply_grid)

Over each of the 18 VDD ties of the source array (the 16 source rows and the two dummy rows):

| level | width | along the row |
|---|---|---|
| Metal1 tie (as before) | 0.6 um | ends at the array edge; only the top row's tie still reaches the Metal1 trunk of the switch block |
| Via1 | 255 to 276 cuts a row | one line along the tie |
| Metal2 strap | 0.8 um | between the VBP bar below and the row tracks above |
| Via2 and Via3 | 336 to 508 cuts a row | stacks of two cuts wherever a Metal3 pad clears the source arrival lines by 0.3 um |
| Metal4 and Metal5 straps | 2.0 um | |
| Via4 | 510 cuts a row | two lines |
| TopVia1 | 136 cuts a row | one line |
| TopMetal1 and TopMetal2 straps | 3.0 um | TM1.b leaves 2.4 um between rows |
| TopVia2 | 57 cuts a row | one line |

Nine columns of TopMetal1 and TopMetal2, 4.8 um wide (under the 5 um of TM2.bR), cross all the
rows. The VDD pin is on the centre TopMetal2 column at the middle of the array. The ties of the
switch block carry only well leakage and join the grid through the Metal1 trunk and the top row's
tie.

The Metal4 source lanes are 0.9 um wide (were 0.2 um), and the channel tracks below the source
array are in reverse thermometer order (see "Cell currents" for why).

DRC (the kit's KLayout decks) and LVS pass on both arrays (below).

Line capacitance, summed over every capacitor of the merged netlists as in runs/array_extracted.md,
with layout/coupling.py (which now counts a piece of a net in an RC netlist as its net):

| line | before (C-only merge of 35e0523's grid, 0.2 um lanes) | after (c16f677) |
|---|---|---|
| IOUTP / IOUTN | 343.9 / 343.8 fF | 363.9 / 363.8 fF |
| GP31 / GN31 | 18.5 / 18.4 fF | 20.6 / 20.5 fF |
| gate lines, mean of 134 | 18.8 fF | 20.9 fF |
| src31 | 63.2 fF | 73.4 fF |
| com31 | 30.6 fF | 30.6 fF |
| cells beyond 2 % and 0.02 fF, P against N | 0 | 0 |
| common-mode kick per cell | -0.003 to +0.001 fF | -0.003 to +0.001 fF |

The wider Metal4 lanes add about 20 fF to each output (where they pass under the Metal5 rows) and
2 fF to each gate line; P and N stay matched.

## Array sign-off on the RC extraction

signoff/dac_array.toml now sets `parasitics = "rc"`: the rows run on signoff's own Magic extraction
with every wire's resistance (2,624 MOS, 26,816 R in dac_array), with KLU. A planted layout fault is
extracted afresh from its GDS.

Commit a57c0e7:

    make layout
    signoff run signoff/dac_array.toml -j 2

Verdict: SIGNOFF PASS (lock, drc, lvs, pex, spec, faults; lef, rebuilt and goals not applicable).
CPU 476 s user, 276 s wall.

| check | dac_array | dac_array_eqf |
|---|---|---|
| DRC | no violation | no violation |
| LVS | 608 devices and 139 ports match | 608 devices and 139 ports match |
| area | 57,666 um^2 | 57,666 um^2 |
| pex | 8,747 fF, 26,816 R | 8,736 fF, 26,504 R |

array_full_scale and array_eqf_full_scale (benches/array_fs.sp, array_eqf_fs.sp: the bias chain
from 0.6 V and 4.8 kohm, every cell to IOUTP, 25 ohm a side, operating point), in mA:

| corner | dac_array, RC | dac_array_eqf, RC | verdict |
|---|---|---|---|
| tt | 3.9895 | 3.9895 | met (3.88 to 4.12) |
| ss_cold | 3.9999 | 4.0001 | met |
| ss_hot | 4.0164 | 4.0164 | met |
| ff_hot | 3.9827 | 3.9826 | met |

The same layout extracted with capacitance only (`parasitics` taken out of a scratch copy of the
configuration, `signoff sim ... array --corner tt` and `--corner ff_hot`) gives 4.0026 mA at tt and
3.9946 mA at ff_hot: the wires' resistance costs 0.33 % and 0.30 % of full scale.

Planted faults, same run:

| fault | caught by | figure |
|---|---|---|
| layout_finger_swap | lvs | port IOUTP lacks 2 sg13_lv_pmos source/drain |
| layout_vdd_one_strap (new) | spec:array_full_scale | 2.7698 (tt), 2.6615 (ss_cold), 2.9321 (ss_hot), 2.8913 (ff_hot) mA |
| turnaround_1_105 | spec:array_full_scale | 3.8200 mA at tt |

tests/faults/layout_vdd_one_strap.patch leaves the grid out and runs every tie to the Metal1 trunk
with the pin on it, as drawn before. Its 2.77 mA at tt is the figure of the design review's finding.

## Where the 0.33 % goes, and the bias replica's supply

At tt, on the RC netlist with every cell on (about 4.0 mA through the grid):

- Drop from the VDD pin to each source device's source terminal: 143 to 159 uV over the 257
  source devices, 150.8 to 156.8 uV for the 63 unary cells (each the mean of its four quarters,
  standard deviation 1.35 uV). Computed from the star resistances of a57c0e7's merged netlist, which
  kept each quarter apart (below), at the cells bench's unit current.
- Of that, the top metals (pin to the TopMetal1 and TopMetal2 straps) take 25 to 60 uV, read from
  the operating point of the same deck on Magic's RC netlist at commit 35e0523, whose grid is the
  one drawn now. The rest, about 100 uV, is the same at every source: its own via stacks, tie, Metal1
  strips and contacts.
- On Magic's RC netlist at commit 35e0523 (3.9880 mA at tt), setting every src resistor to 1 uohm in
  a scratch copy raised ifs by 0.19 %, and every VDD resistor by 0.17 %: the lanes lowered each
  source's V_SD by 5 to 12 mV, and the supply its V_SG by about 0.15 mV.

So the bias replica (dac_lbias) takes its VDD from the same VDDA as the array's pin, and no tap port
was added: the pin already sits on the grid's top metals at the middle of the array, a tap anywhere
on those metals would differ from the pin by at most 60 uV (0.06 % of full scale), and the 100 uV
below the top metals is inside each source's own connection, where no tap can reach. The 0.17 % of
the supply drop and the 0.19 % of the lanes are both systematic, inside the 0.5 % of lbias-to-array
tracking, and measured in array_full_scale above. The port list is unchanged.

## Merged netlist for the whole-DAC benches

`make extracted` now merges Magic's RC netlist (layout/merge_fingers.py, commit b258cd7):

- Supply (VDD), outputs (IOUTP, IOUTN) and source lanes (src0 to src66) keep their resistance as
  stars: one resistor from the net's root (the pin, or the cascode's source) to each terminal of a
  device that carries the net's current (the sources on VDD and the lanes, the switches on the
  outputs), set so that the terminal has the DC voltage that the whole network gives it when those
  devices draw in proportion to their width. The sources draw whatever the code, so on VDD and the
  lanes this holds at every code; on an output it holds at full scale on that side, and at other
  codes the drains differ by a few mV at most, against the megaohms of a cell's output.
- A cell's four source quarters merge into one device (418 devices in dac_array, as before) whose
  terminals take the width-weighted mean drop of their fingers; switch fingers merge within one drawn
  device.
- Gates, VBP, VBC and the common nodes are one node each, as before.
- Resistors, and capacitors, in parallel between one pair of nodes become one element.
- dac_array: 403 resistors (67 VDD, 67 lanes, 268 outputs, and the substrate's tie) and 7,228
  capacitors, against 2 and 6,671 in the capacitance-only merge and 26,816 resistors in Magic's netlist.
- netgen then compares the merged netlist (resistors shorted, capacitors left out) with the schematic,
  with the kit's setup file; `make extracted` fails unless the circuits match uniquely with no
  property errors (layout/compare_merged.py).

Check of the reductions against the whole network, benches/array_fs.sp at tt, ngspice alone on the
deck that signoff wrote, with a57c0e7's layout (the same since):

| dac_array netlist | ifs_ma |
|---|---|
| Magic's RC netlist (2,624 MOS, 26,816 R) | 3.98931 |
| merged, every resistor kept (`merge_fingers.py --full`) | 3.98945 |
| merged, stars for each drawn source device (d353fed) | 3.98784 |
| merged, stars, quarters merged, parallel elements combined (c16f677) | 3.98802 |
| merged, outputs as stars too (b258cd7) | 3.98802 |

The stars read 0.03 % low, since each merged device takes the mean voltage of its fingers.

### netgen check on a broken merge

By hand, on copies of b258cd7's merge_fingers.py in a scratch folder (nothing committed), each run on
build/extracted/dac_array.spice and compared with layout/compare_merged.py:

| change to the copy | devices written | compare_merged.py |
|---|---|---|
| none | 418 | exit 0, "Circuits match uniquely." |
| a device whose drain and source are one net is taken for a shorted dummy (the design review's case; the 16 binary dummy gates go) | 402 | exit 1, "Top level cell failed pin matching." |
| the group key forgets L and fingers group by key alone, so a short and a long switch finger become one device | 276 | exit 1, "Circuits match uniquely. Property errors were found." (l 0.3 against 0.14 um, w 24 against 12 um) |

The first change in a scratch copy of the whole work tree at c16f677, `make layout extracted`: make stops with
"Error 1" after compare_merged.py, and build/merged/dac_array.spice is not written.

A first version of the check passed the second broken merge, because netgen's final line says
"match uniquely" even with property errors; the check now fails on them too.

## Cell currents (cells bench, no mismatch)

benches/cells.py prints two new figures from its own run: unary_spread_pct, the RMS spread of the 63
unary currents about their mean, and sys_inl_lsb, the largest INL magnitude of the end-point line,
both from currents without mismatch (in a sample run, from a second run of the same deck without the
kit's mismatch sections). The code is meas/static.py, systematic_of, with tests in
tests/test_static.py.

    make build
    signoff sim signoff/dac.toml cells --corner tt

| netlist (commit) | unary_spread_pct | sys_inl_lsb | sum_ma | verdict (0.2 % RMS, 0.1 LSB) |
|---|---|---|---|---|
| merged, every resistor, 0.2 um lanes (35e0523) | 0.0361 | 0.1496 | 3.9926 | INL not met |
| merged, stars, 0.2 um lanes, channel in thermometer order (working copy before a57c0e7) | 0.0263 | 0.0955 | 3.9879 | met, little margin |
| merged, stars, 0.9 um lanes, channel reversed (d353fed) | 0.0200 | 0.0497 | 3.9881 | met |
| merged, all three nets as stars (b258cd7) | 0.0200 | 0.0497 | 3.9881 | met |

In a sample run (`signoff sim signoff/dac.toml cells --corner tt --samples 2 -j 2`, b258cd7) the two
samples print unit_sigma_pct 1.25 and 1.39 % and inl_lsb 0.23 and 0.33 LSB with mismatch, and both
print unary_spread_pct 0.019971 and sys_inl_lsb 0.049658, from the run without mismatch.

The model bench reads the same merged netlist: `signoff sim signoff/dac.toml model --corner tt`
(b258cd7, three samples) met sfdr (64.92 to 70.53 dBc) and linearity (100 %), array_cout_pf 0.952,
130.7 s of user CPU.

The 35e0523 netlist joined every device bulk to the pin, which also shorted part of the grid, so its
sum is high by about 0.1 %. The spread and INL come from the source lanes, not the supply: with every
src resistor at 1 uohm in a scratch copy of the 35e0523 run, the spread fell from 0.036 % to 0.0015 %
and the INL from 0.150 to 0.004 LSB. The lanes to the last module rows were longer, a gradient along
the thermometer order of about +0.05 % at cells 0 to 9 to -0.05 % at cells 40 to 62. Widening the
Metal4 lanes and reversing the channel order took the lane resistance (from the cell's sources to
its cascode, merged with every resistor) from 77 to 151 ohm to 86 to 142 ohm, and the difference
between the means of the first and the sixth module row from 37 to 16 ohm.

## Current density

Kit limits from the SG13G2 Process Specification, Rev. 1.2, section 2.15 (Maximum Current Densities),
stated for 11 years at 105 C: Metal1 1 mA/um (wider than 0.36 um; 0.36 mA for 0.16 to 0.36 um),
Metal2 to Metal5 2 mA/um (wider than 0.3 um; 0.6 mA for 0.2 to 0.3 um), TopMetal1 15 mA/um, TopMetal2
16 mA/um, Cont 0.3 mA, Via1 to Via4 0.4 mA, TopVia1 1.4 mA, TopVia2 10 mA each. The kit gives no
figure at 125 C.

DC currents are at 125 C, from the largest full scale of the two hot corners above, 4.0164 mA at
ss_hot: a unary cell 62.8 uA, a source quarter 15.7 uA. Each wire is given the most it can carry,
not its share: a source-row strap the whole row (16 quarters, 251 uA), a grid column the whole 4.0 mA,
an output row its module row's ten cells at once (all steered to one side).

| wire | width or cuts | DC current, 125 C | density | kit limit (105 C) | use |
|---|---|---|---|---|---|
| grid column, TopMetal2 | 4.8 um | 4.02 mA | 0.84 mA/um | 16 mA/um | 5 % |
| grid column, TopMetal1 | 4.8 um | 4.02 mA | 0.84 mA/um | 15 mA/um | 6 % |
| row strap, TopMetal1 and TopMetal2 | 3.0 um | 0.251 mA | 0.084 mA/um | 15 mA/um | 1 % |
| row strap, Metal4 and Metal5 | 2.0 um | 0.251 mA | 0.126 mA/um | 2 mA/um | 6 % |
| row strap, Metal2 | 0.8 um | 0.251 mA | 0.31 mA/um | 2 mA/um | 16 % |
| source-row tie, Metal1 | 0.6 um | 0.251 mA | 0.42 mA/um | 1 mA/um | 42 % |
| source strip to tie, Metal1 | 0.16 um | 7.8 uA (two fingers) | | 0.36 mA | 2 % |
| TopVia2, one cut | | 4.02 mA at most | | 10 mA | 40 % |
| TopVia1, one cut | | 0.251 mA at most | | 1.4 mA | 18 % |
| Via1 to Via4, one cut | | 0.251 mA at most | | 0.4 mA | 63 % |
| switch-block Metal1 trunk | 2.0 um | leakage | | 1 mA/um | |
| output row, Metal5 | 0.5 um | 0.628 mA | 1.26 mA/um | 2 mA/um | 63 % |
| output row to trunk, TopVia1 | one cut | 0.628 mA | | 1.4 mA | 45 % |
| output trunk, TopMetal1 | 2.0 um | 4.02 mA | 2.0 mA/um | 15 mA/um | 13 % |
| switch drain stack, Via2 to Via4 | one cut | 62.8 uA | | 0.4 mA | 16 % |
| source lane, Metal2 and Metal3 | 0.2 um | 62.8 uA | | 0.6 mA | 10 % |
| source lane, Metal4 | 0.9 um | 62.8 uA | 0.07 mA/um | 2 mA/um | 3 % |
| source lane, single vias | | 62.8 uA | | 0.4 mA | 16 % |
| before: VDD trunk, Metal1 | 2.0 um | 4.02 mA | 2.0 mA/um | 1 mA/um | 200 % |

The via rows are bounded by one cut carrying the whole row; with 255 to 510 cuts a row the real
figure is a few uA a cut. The tightest wires are the Metal5 output rows at 63 % of the 105 C limit.
Their width (0.5 um) was set for the output capacitance (runs/array_extracted.md) and is not changed
here; the kit's limit at 125 C, which it does not state, would be lower.

## CPU cost in the whole-DAC benches

`signoff sim signoff/dac.toml glitch --corner tt` under /usr/bin/time, user CPU seconds. The "before"
netlist is the capacitance-only merge of 35e0523's layout (the grid drawn, 0.2 um lanes), run in a
scratch copy of the work tree. The machine was shared with other simulations throughout, and the
same netlist took 266 to 309 s in three runs, so the last pair was run side by side.

| netlist of the arrays (dac_array figures) | run | CPU user | wall | glitch_pvs | peak_mv | energy_pvs |
|---|---|---|---|---|---|---|
| capacitance only: 418 MOS, 2 R, 6,671 C | alone | 308.7 s | 359 s | 0.1480 | 1.146 | 0.164 |
| every resistor of supply, outputs and lanes kept (35e0523): 608 MOS, 21,839 R | alone | 715.8 s | 720 s | 0.1479 | 1.126 | 0.159 |
| stars for supply and lanes, outputs kept (c16f677): 418 MOS, 792 R, 8,386 C | beside the next | 347.6 s | 349 s | 0.1481 | 1.425 | 0.209 |
| capacitance only, again | beside the previous | 285.0 s | 286 s | 0.1480 | 1.146 | 0.164 |
| all three nets as stars (b258cd7): 418 MOS, 403 R, 7,228 C | side by side | 270.4 s | 272 s | 0.1475 | 1.424 | 0.208 |
| capacitance only, again | side by side | 266.2 s | 268 s | 0.1480 | 1.146 | 0.164 |

Verdict: with b258cd7 the glitch run costs 1.6 % more CPU than with the capacitance-only array
(270.4 against 266.2 s, side by side), inside the 15 % allowed. The whole network cost 132 % more,
and the stars on the supply and lanes alone 12 to 22 %, depending on the load. A 24 ns cut of the
same deck, run by hand with ngspice side by side, agreed: 96.1 s against 97.0 s for b258cd7, 110.6 s
against 129.1 s for c16f677.

The reductions, all in layout/merge_fingers.py: the stars (exact at DC for the supply and lanes at
every code, for the outputs at full scale on that side), the source quarters of a cell as one device,
and parallel resistors and capacitors combined (exact).

The glitch's net area is unchanged (0.1475 against 0.1480 pV s); its peak rose from 1.15 to 1.42 mV
and its energy from 0.164 to 0.208 pV s with the 0.9 um source lanes (a57c0e7), which add about 10 fF
to each source node and 2 fF to each gate line. fs_step_mv fell from 200.10 to 199.38 mV (-0.36 %,
the resistance), and mid_step_lsb from 0.998 to 0.982.

## Not run

The whole `signoff run signoff/dac.toml` (step, ramp, sine, glitch_eqf and the glitch at the other
corners on the new netlist; settling may move with the 20 fF more on each output and the wider
lanes), the cells bench at the other corners and with samples, the mismatch record.
