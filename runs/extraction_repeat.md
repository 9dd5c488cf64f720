# Repeatability of the arrays' RC extraction

## Two builds, two sets of figures

The CI run of commit 2925018 read a glitch of 0.147 pV s at tt, while `signoff sim signoff/dac.toml
glitch --corner tt` on commit 7c0bd02 read 0.158 pV s (its kit output cells move the glitch by only
0.00005 pV s, runs/data_source.md). The decks were equal apart from that and the array's netlist: the two `make build` runs had written different
build/merged/dac_array.spice files (7,898 and 7,470 capacitors) from GDS files of equal content
(klayout's LayoutDiff, only the timestamps differ). A copy given the CI build's merged netlist read
0.14735 pV s, the CI figure, so the netlist alone moves the glitch by 7 %.

The model moves with it. The model half of the sine bench at tt (`blocks.measure` and
`run_model.sine_sfdr` of benches/sine.py, run by hand on the CI run's tt folder) gave:

| array netlist | sfdr_model_dbc at tt |
|---|---|
| CI build of 2925018 | 64.87 |
| /work/main build, same commit | 65.96 |
| CI build of 3addf4e (runs/signoff_ci.md) | 66.89 |

## Where it comes from

`signoff extract signoff/dac_array.toml -j 1 dac_array`, run twice at once on one GDS in two copies
of the tree, wrote 22,508 and 22,484 capacitors. Between every pair of nets, with Magic's segment
suffixes taken off, the totals are equal to 0.1 fF (9,969.2 fF in all), so the runs differ in where
along the resistor networks the coupling lands, not in how much there is.

| extraction of one GDS | capacitors | md5 of the netlist |
|---|---|---|
| two copies, run together | 22,508 and 22,484 | 12198579, 152ff54e |
| both with `setarch -R` (address randomisation off) | 22,475 and 22,475 | c1aef584 both |
| `setarch -R` with another --to and --out folder | | 7122d94a |
| a fixed folder, `env -i` with a fixed PATH and HOME, `setarch -R`, from two checkouts | | 75142feb both |
| the same from two GDS files written at different times | | 75142feb both |

So Magic's netlist follows the process's address layout, which moves with the environment, the
paths and the address randomisation. With all three fixed the netlist repeats.

## What the build does

`make extracted` copies the GDS, the schematics and signoff/dac_array*.toml into
/tmp/lesser-spur-extract, extracts there with a fixed environment and address randomisation off, and
extracts dac_array a second time into another folder of the same tree; the build fails unless the
two files are equal. On this machine both give 75142feb, and layout/merge_fingers.py writes the same
merged netlist (d7a9731e) with PYTHONHASHSEED 1 and 2. Two checkouts that build at the same time
would share the folder.

signoff's own extraction, on which the rows of signoff/dac_array.toml run, is not changed and keeps
its spread. This stays in signoff/pending (extraction_repeat).
