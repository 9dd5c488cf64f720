# Model bench at the four corners

The model bench (`benches/model.py`) runs its block simulations through the corner's header and the
extracted dac_array: the 67 cell currents with the sample's mismatch and again with the plain library
sections, then, without mismatch, the IOUTP admittance at 50.78125 MHz with half the unary cells moved
across and the one-cell flips of 1, 2, 4, 8 and 16 LSB through their own registers and dac_clkdrv
with the outputs held at 50 mV. The SFDR is the test sine played through the model with the
sample's currents and the corner's block figures. The yield is 1000 model arrays drawn at the
sample's unit sigma (seed 20261222), each centred on the corner's 67 currents without mismatch.

Commit f6990f0, `make build`, then for each corner

    signoff sim signoff/dac.toml model --corner CORNER --samples 3 -j 1 --out build/sim_model_v2_CORNER

CPU time is the user time of each whole command (three samples and signoff's own netlist work), from
`/usr/bin/time`. Another single-thread run shared the machine the whole time.

## Figures

array_cout_pf is the IOUTP capacitance with every switch off, t and q the midpoint delay from the CLK
edge and the switching charge of a flip to IOUTP (up) and back (down). The down charge is given as a
cell moving to IOUTP sees it, so equal values mean no up/down difference. The block figures are
those of the corner without mismatch, the same in every sample.

| corner | sample | unit sigma (%) | sfdr_dbc | spur (MHz) | lin_yield_pct | INL p95 (LSB) | DNL p95 (LSB) | array_cout_pf | t1 up / down (ps) | t16 up / down (ps) | q16 up / down (fC) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1.267 | 66.83 | 101.6 | 100 | 0.5333 | 0.2211 | 0.9318 | 511 / 548.9 | 515.5 / 518 | -8.79 / -8.91 |
| tt | 2 | 1.383 | 67.37 | 101.6 | 100 | 0.5825 | 0.2412 | 0.9318 | 511 / 548.9 | 515.5 / 518 | -8.79 / -8.91 |
| tt | 3 | 1.189 | 71.08 | 105.5 | 100 | 0.5007 | 0.2077 | 0.9318 | 511 / 548.9 | 515.5 / 518 | -8.79 / -8.91 |
| ss_cold | 1 | 1.411 | 61.79 | 101.6 | 100 | 0.5943 | 0.2456 | 0.9404 | 762.9 / 817.7 | 775.6 / 779.9 | -8.122 / -8.403 |
| ss_cold | 2 | 1.547 | 61.81 | 101.6 | 100 | 0.6519 | 0.2692 | 0.9404 | 762.9 / 817.7 | 775.6 / 779.9 | -8.122 / -8.403 |
| ss_cold | 3 | 1.338 | 66.23 | 101.6 | 100 | 0.5635 | 0.233 | 0.9404 | 762.9 / 817.7 | 775.6 / 779.9 | -8.122 / -8.403 |
| ss_hot | 1 | 1.114 | 65.73 | 101.6 | 100 | 0.469 | 0.1945 | 0.9708 | 761.5 / 813.7 | 769.7 / 773.6 | -5.479 / -5.55 |
| ss_hot | 2 | 1.211 | 66.84 | 101.6 | 100 | 0.51 | 0.2113 | 0.9708 | 761.5 / 813.7 | 769.7 / 773.6 | -5.479 / -5.55 |
| ss_hot | 3 | 1.04 | 71.14 | 105.5 | 100 | 0.4375 | 0.1816 | 0.9708 | 761.5 / 813.7 | 769.7 / 773.6 | -5.479 / -5.55 |
| ff_hot | 1 | 1.132 | 70.88 | 105.5 | 100 | 0.4762 | 0.1982 | 0.9345 | 395.9 / 417 | 397.6 / 398.7 | -8.846 / -8.752 |
| ff_hot | 2 | 1.231 | 70.25 | 105.5 | 100 | 0.5178 | 0.2154 | 0.9345 | 395.9 / 417 | 397.6 / 398.7 | -8.846 / -8.752 |
| ff_hot | 3 | 1.056 | 70.98 | 105.5 | 100 | 0.4442 | 0.1847 | 0.9345 | 395.9 / 417 | 397.6 / 398.7 | -8.846 / -8.752 |

## Verdict

sfdr (at least 55 dBc, two samples) is met at every corner on all three samples: 61.8 dBc at worst
(ss_cold). The stretch goal of 62 dBc is missed at ss_cold (61.79 and 61.81) and met elsewhere.
linearity (at least 95 %, three samples) is met at every corner with 100 %; the 95th percentile of
max |INL| is 0.44 to 0.65 LSB and of max |DNL| 0.18 to 0.27 LSB. Where the largest spur is at
101.6 MHz it is the second harmonic; 105.5 MHz is the quantisation spur of the ideal codes.

## CPU time

| corner | user CPU, three samples (s) |
|---|---|
| tt | 514 |
| ss_cold | 556 |
| ss_hot | 493 |
| ff_hot | 472 |

One sample at tt (sample 1, from its run folder's file times): cell currents 10 s, cell currents
without mismatch 9 s, admittance 2 s, flips 130 s, model 6 s (SFDR 0.3 s, the 1000 static transfers
5 s). The flips are the cost, about 600 PSP devices over 70 ns at a 10 ps maximum step. A sample
takes 160 to 190 s: the plan's 3 minutes a sample is about met, the 90 s aimed at for this bench is
not. The linearity fault reruns the bench at four corners with three samples, about 35 CPU minutes.

## Maximum step of the flips run

Hand runs at tt without mismatch at commit 74192b3, with the flips deck of model/blocks.py changed only
in its maximum step (and in the last row its reltol), each run with ngspice on the header and netlist
of a model bench run, the other parameters as in that run. sfdr_dbc is the model's SFDR with those
flip parameters.

| maximum step | reltol | CPU of the flips run (s) | t16 up / down (ps) | q16 up / down (fC) | sfdr_dbc | spur (MHz) |
|---|---|---|---|---|---|---|
| 50 ps | 1e-3 | 95 | 519.13 / 521.71 | -7.43 / -7.43 | 71.19 | 105.5 |
| 10 ps | 1e-3 | 145 | 515.50 / 517.97 | -8.79 / -8.91 | 69.84 | 101.6 |
| 5 ps | 1e-4 | 277 | 514.15 / 516.68 | -9.05 / -9.19 | 69.50 | 101.6 |

The bench uses 10 ps. The same parameters with the down delays set equal to the up delays give
71.38 dBc, and with every switching charge at zero 71.75 dBc (spur at 105.5 MHz): the model's second
harmonic comes from the later down flip together with the flip charges. These were edits of a copy
of the parameter file to find which block figure makes the spur; the bench takes every figure from
its runs.

## Earlier attempts

The first flips run had one idle window, with every cell on IOUTN, as the reference of every flip.
It read a data charge of +4.6 fC for the unary cell's down flip and none for the up flip. That charge
was the clock kick of a register holding its cell on IOUTP, which differs from the kick on IOUTN, and
not data. With a second idle window that holds the cell on IOUTP, as the bench now runs, the data
charges are under 0.01 fC.

At commit 74192b3 the admittance and the flips ran with the sample's mismatch. The flipping unary
cell's own mismatch then set the up/down delay difference of all 63 unary cells (6.3, -0.3 and 4.9 ps
in the three tt samples, against 2.5 ps without mismatch), and the SFDR followed it. Those runs, with
the same commands at that commit (CPU 560, 698, 584 and 489 s), gave:

| corner | sample | unit sigma (%) | sfdr_dbc | spur (MHz) | lin_yield_pct | INL p95 (LSB) | DNL p95 (LSB) | array_cout_pf | t1 up / down (ps) | t16 up / down (ps) | q16 up / down (fC) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1.267 | 61.14 | 101.6 | 100 | 0.5333 | 0.2211 | 0.9318 | 505.6 / 546.1 | 511.5 / 517.8 | -8.693 / -8.893 |
| tt | 2 | 1.383 | 70.22 | 105.5 | 100 | 0.5825 | 0.2412 | 0.9318 | 514 / 550.7 | 519.2 / 518.9 | -8.993 / -8.783 |
| tt | 3 | 1.189 | 66 | 101.6 | 100 | 0.5007 | 0.2077 | 0.9318 | 512.4 / 552.5 | 512 / 516.9 | -8.469 / -8.918 |
| ss_cold | 1 | 1.411 | 58.32 | 101.6 | 100 | 0.5943 | 0.2456 | 0.9404 | 759.1 / 816.1 | 773.5 / 780.3 | -7.988 / -8.504 |
| ss_cold | 2 | 1.547 | 65.7 | 101.6 | 100 | 0.6519 | 0.2692 | 0.9403 | 767.5 / 821 | 781.4 / 784.5 | -8.338 / -8.283 |
| ss_cold | 3 | 1.338 | 59.81 | 101.6 | 100 | 0.5635 | 0.233 | 0.9403 | 761.2 / 818.9 | 766.9 / 775.3 | -7.742 / -8.366 |
| ss_hot | 1 | 1.114 | 60.81 | 101.6 | 100 | 0.469 | 0.1945 | 0.9708 | 756.1 / 809.9 | 765.3 / 773.2 | -5.423 / -5.594 |
| ss_hot | 2 | 1.211 | 70.38 | 105.5 | 100 | 0.51 | 0.2113 | 0.9707 | 766.6 / 816.9 | 775.7 / 776.5 | -5.615 / -5.471 |
| ss_hot | 3 | 1.04 | 63.7 | 101.6 | 100 | 0.4375 | 0.1816 | 0.9708 | 761.5 / 817.4 | 763.5 / 770.9 | -5.18 / -5.665 |
| ff_hot | 1 | 1.132 | 64.79 | 101.6 | 100 | 0.4762 | 0.1982 | 0.9344 | 389.7 / 414.1 | 393.6 / 398.1 | -8.81 / -8.674 |
| ff_hot | 2 | 1.231 | 64.28 | 101.6 | 100 | 0.5178 | 0.2154 | 0.9344 | 397.9 / 418.3 | 400.8 / 398.4 | -9.267 / -8.425 |
| ff_hot | 3 | 1.056 | 70.96 | 105.5 | 100 | 0.4442 | 0.1847 | 0.9344 | 398.5 / 420.4 | 396.2 / 398.6 | -8.764 / -8.858 |

All rows were met there too, with 58.3 dBc at worst (ss_cold). Since a single cell stands for every
cell of its weight, the bench now takes the block figures without mismatch, as the sfdr row
describes ("the corner's block parameters and each sample's measured cell currents").

## Planted fault: binary8_seven_units

tests/faults/binary8_seven_units.patch of commit ac64a43 applied to an export of commit f6990f0 (the
two differ only in that patch), then
`make build` (38 s CPU) and

    signoff sim signoff/dac.toml model --corner tt --samples 3 -j 1 --out build/sim_model_fault

(487 s CPU). The first try patched only the generator, and signoff refused the extraction because the
committed schematic still had the 8-finger source; the patch now carries the generated netlists too.
Without mismatch the 8-LSB cell is 12.3 % low. lin_yield_pct is 0 % in all three samples (INL p95
1.19 to 1.26 LSB, DNL p95 1.17 to 1.20 LSB) against 100 % unpatched, so the linearity row fails. The
sfdr row stays met (66.8 to 67.3 dBc). `signoff run` with the fault was not run.
