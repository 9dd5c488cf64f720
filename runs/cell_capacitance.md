# Per-cell output capacitance: sign on the extracted array

The model takes the output capacitance of IOUTP with every cell on IOUTN, and the change that one
unary cell makes when it is steered onto IOUTP. That change is the admittance deck's cell_capacitance
(the model bench prints it as cell_c_ff). On the extracted array it is -1.655 fF at tt, while
cell_zout on the schematic array gave +2.44 fF. Both figures are right for their netlists. The
per-cell figure is the capacitance of an ON switch seen from its drain, less that of an OFF switch.
Two parts of it have opposite signs, and the extracted array tips the balance.

When a cell is OFF on IOUTP, the common node com is held by the conducting switch to IOUTN, so
everything between IOUTP and com is seen from IOUTP in full. When the cell is ON on IOUTP, a current
that IOUTP pushes into com through such a capacitance comes back to IOUTP through the conducting
channel, and the capacitance drops out. Two things sit between IOUTP and com: the drain-to-well
junction of the switch (the well is tied to com) and, in the extracted netlist only, about 2.5 fF of
wiring capacitance between each unary cell's IOUTP wiring and its com net. Against them stand the
gate-drain overlap, which is larger when the switch conducts and its overlap region is accumulated,
and the com capacitance, which an ON switch shows at its drain divided by its intrinsic gain. The
schematic's devices carry pre_layout=1, the extracted ones pre_layout=0, and pre_layout=0 takes
8.85 nm off the PMOS overlap length, so the positive part is also smaller after extraction.

## Commands

Commit a1ecb73, `make build`, then

    signoff sim signoff/dac.toml model --corner tt --samples 0 -j 1 --out build/sim_model

which printed cell_c_ff=-1.655 and array_cout_pf=0.95179. The deck
`build/sim_model/spec/model/tt/model_admittance.sp` and its `header_nominal.spice` were copied to a
scratch folder together with the run folder's `.spiceinit` (one thread). Each variant is that deck
with its second `.include` pointing at the variant netlist, run with `ngspice -b`, at most two at
once. Where the output voltage differs from 50 mV, both VOUTP and VOUTN were changed. Decks that move
a different number of unary cells were written by the model's own generator:

    PYTHONPATH=. python3 -c "import sys; from model import blocks; blocks.MOVED = int(sys.argv[1]); \
        blocks.OUTPUT_V = float(sys.argv[4]); print(blocks.admittance_deck(sys.argv[2], sys.argv[3]))" \
        MOVED HEADER NETLIST VOUT > deck.sp

With MOVED 32 and VOUT 0.05 it gives the run folder's deck line for line. The cell_zout figures come
from `signoff sim benches/blocks.toml cell_zout --corner tt -j 1`, with and without `--schematic`.

The variant netlists, with M the extracted netlist `build/merged/dac_array.spice`, S the schematic
`cells/dac_array.sp` and SW the switch pattern `^(XM[PN][0-9]+[ab] \S+ \S+ (com[0-9]+)) \2 `:

| variant | command |
|---|---|
| pre_layout=1 | `sed 's/pre_layout=0/pre_layout=1/' M` |
| no well junction | `sed '/^Cwell/d' M` |
| no IOUTP and IOUTN coupling to com | `sed -E '/^C\S+ (IOUT[PN]\S* com[0-9]+\|com[0-9]+ IOUT[PN]\S*) /d' M` |
| no IOUTP coupling to com | `sed -E '/^C\S+ (IOUTP\S* com[0-9]+\|com[0-9]+ IOUTP\S*) /d' M` |
| switch wells on VDD | `sed -E "s/$SW/\1 VDD /" M` |
| no switch drain junction | `sed -E '/^XM[PN][0-9]+[ab] /s/$/ as=1e-24 ad=1e-24 ps=1e-12 pd=1e-12/' M` |
| both suspects removed | coupling removed as above, then pre_layout=1 |
| schematic, pre_layout=0 | `sed -E 's/ \$ .*//' S \| sed -E '/sg13_lv_pmos/s/$/ pre_layout=0/'` |
| schematic, both suspects added | schematic with pre_layout=0, plus M's 134 IOUTP and IOUTN to com capacitors with the `__label` suffix of their output node dropped, before `.ends` |

The schematic's switch and junction variants use the same sed commands on S, after the comments
are stripped. Setting the junction sizes to almost zero works because the kit computes its own
junction sizes only when `as` is zero. Since the switch's source is tied to its well, only the
drain junction is removed. On VDD, the switch wells move the drain junction from com to a quiet
node.

## Figures

All runs at tt, 1.2 V, 27 C, without mismatch, at 50.78125 MHz. array_capacitance is the IOUTP
capacitance with every cell on IOUTN. cell_capacitance is the mean change per unary cell moved.

| netlist | variant | outputs (V) | cells moved | array_capacitance (pF) | cell_capacitance (fF) |
|---|---|---|---|---|---|
| extracted | as signed off (model bench) | 0.05 | 32 | 0.9518 | -1.655 |
| schematic | as drawn | 0.05 | 32 | 1.0436 | +2.268 |
| extracted | pre_layout=1 | 0.05 | 32 | 1.1074 | -0.106 |
| extracted | no well junction | 0.05 | 32 | 0.9518 | -2.347 |
| extracted | no IOUTP and IOUTN coupling to com | 0.05 | 32 | 0.7896 | +0.746 |
| extracted | no IOUTP coupling to com | 0.05 | 32 | 0.7896 | +0.839 |
| extracted | switch wells on VDD | 0.05 | 32 | 0.9097 | +2.031 |
| extracted | no switch drain junction | 0.05 | 32 | 0.7273 | +1.682 |
| extracted | both suspects removed (no coupling, pre_layout=1) | 0.05 | 32 | 0.9452 | +2.289 |
| schematic | pre_layout=0 | 0.05 | 32 | 0.8880 | +0.760 |
| schematic | switch wells on VDD | 0.05 | 32 | 1.0015 | +5.812 |
| schematic | no switch drain junction | 0.05 | 32 | 0.8190 | +5.602 |
| schematic | both suspects added (coupling, pre_layout=0) | 0.05 | 32 | 1.0502 | -1.644 |
| extracted | cell 0 alone, as cell_zout | 0.1 | 1 | 0.9593 | -1.122 |
| schematic | cell 0 alone, as cell_zout | 0.1 | 1 | 1.0530 | +2.444 |
| extracted | as signed off | 0.1 | 32 | 0.9593 | -1.440 |
| schematic | as drawn | 0.1 | 32 | 1.0530 | +2.498 |
| extracted | as signed off | 0.05 | 1 | 0.9518 | -1.329 |
| extracted | as signed off | 0.05 | 8 | 0.9518 | -1.333 |
| extracted | as signed off | 0.05 | 63 | 0.9518 | -1.945 |
| schematic | as drawn | 0.05 | 63 | 1.0436 | +2.320 |
| extracted | both suspects removed | 0.05 | 1 | 0.9452 | +2.587 |
| extracted | both suspects removed | 0.05 | 63 | 0.9452 | +2.020 |

cell_zout reads the same as the admittance deck with cell 0 moved at 0.1 V: c_cell_ff is -1.1219 on
the extracted array and +2.4437 on the schematic, and cout_on_pf is 0.8437 and 1.2155. The two
benches agree, and the sign follows the netlist.

## What moves the sign

Each suspect was taken out of the extracted array, or put into the schematic, on its own.

| part | shift of cell_capacitance, extracted (fF) | shift, schematic (fF) |
|---|---|---|
| switch drain junction, to com | -3.34 | -3.33 |
| IOUTP wiring coupled to com (extracted only) | -2.49 | none |
| gate-drain overlap shortened by pre_layout=0 | -1.55 | -1.51 |
| well junction to substrate (extracted only), seen through the ON switch | +0.69 | none |

The drain junction is the same in both netlists, because neither gives junction sizes and the kit
computes the same ones. It makes the per-cell figure 3.3 fF more negative in each, and with the wells
on VDD the figure comes back up by 3.5 to 3.7 fF. So the junction cancels only because its other side
is com. The extracted array differs from the schematic in the other two rows. Removing both from the
extracted array gives +2.289 fF against the schematic's +2.268, and adding both to the schematic
gives -1.644 against the extracted -1.655. The well junction to substrate is not why the sign
differs. It loads com, and an ON switch shows that load at its drain divided by its intrinsic gain,
so it adds 0.7 fF.

On the extracted array the mean per cell depends on how many cells move: -1.33 fF for the first one
or eight, -1.66 for 32 and -1.95 for all 63. The coupling to com is the same for every cell (2.51 fF
on average for cells 0 to 31, 2.52 for cells 32 to 62), and the spread remains with both suspects
removed (+2.59 to +2.02 fF). So it comes from another part of the extracted netlist, which was not
traced here. On the schematic the figure stays between 2.27 and 2.50 fF.

## Meaning for the model

A negative per-cell capacitance is physical. It is the difference between two positive
capacitances. Steering a cell onto IOUTP puts its drain junction and its 2.5 fF of coupling to com
behind the conducting channel, and those outweigh the larger gate overlap of a conducting switch. The
output capacitance itself stays positive. The array alone goes from 0.952 pF with every cell on IOUTN
to 0.846 pF at full scale (0.844 pF in cell_zout), and the model adds the bench's 2 pF to both.

The model uses the figure correctly. It starts IOUTP at the load plus array_capacitance and adds the
cell's share of cell_capacitance, with its sign, whenever a cell moves onto IOUTP. That is exactly
what the deck measures, at the model's 50 mV output, and nothing in the model needs the figure to be
positive. Two limits remain. The model's figure is the mean over cells 0 to 31, while the change over
the whole code range is 0.3 fF a cell larger. At full scale that is 19 fF, or 0.7 % of the 2.85 pF on
a side. The figure also moves with the output voltage, from -1.655 fF at 50 mV to -1.440 fF at
100 mV, which the model's single value does not follow. Both effects are small against the pole of
the bench's 25 ohm and 2 pF load.

A cell_zout figure from the schematic must not be compared with the model's figure. The schematic
carries neither the wiring coupling to com nor the shorter overlap of pre_layout=0, and those alone
change the sign.

## Verdict

Explained: the sign is that of the extracted netlist, and the model's use of it is correct. Nothing
in the cells, the benches or the model was changed.
