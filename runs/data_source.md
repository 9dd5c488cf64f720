# Stand-in for the datapath's output cells

The whole-DAC benches used to drive the 67 register inputs (T0 to T62, B0 to B3) through 67 kit
cells sg13g2_buf_1 on the ideal VDDD, fed by a dac_bridge with 60 ps edges. Since commit 85696ae each
cell is a stand-in in benches/dac_package.inc: a digital delay (d_buffer) behind the d_cosim output, a
dac_bridge ramp from 0 to vddd, and a series resistor into the pin. The ramp is referred to node 0, so
the charge of every data edge still returns to the board ground. The delays, ramp times and the
resistor are set per corner from the vddd parameter in benches/data_source.inc, which also holds the
flop's clock-to-Q (tcq, unchanged). This takes 268 MOS out of every whole-DAC run.

## Characterisation

benches/data_driver.sp drives a kit cell as the benches did: the CKD tree root clocks a toggling
d_dff with the bench's tcq, its output goes through a 60 ps dac_bridge (out_high = vddd) into
sg13g2_buf_1, and the cell drives one dac_latch D pin with the 8 fF wire of dac_core. CK and CKB come
from dac_clkdrv with the pin charge of the other 65 registers, so the data edges arrive at the same
phase of the clock as in the whole-DAC benches. The stand-in drives a second register from the same
flop. For the output resistance, one more copy of each drives a register with CK held high (master
shut) and another with 10 fF more on the pin. Each corner is one run:

    signoff sim benches/blocks.toml data_driver --corner CORNER

on commit 85696ae, about 10 s of CPU a corner. Delay is from the cell's input (the bridge output) at
50 % to the D pin at 50 %, and edges are 10 to 90 % at the D pin, both on the third rising and
falling data edge.

| kit cell | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| delay, rising / falling (ps) | 80.2 / 81.1 | 122.3 / 124.1 | 123.3 / 124.1 | 59.4 / 59.5 |
| edge at D, rising / falling (ps) | 72.7 / 57.1 | 111.4 / 90.6 | 120.3 / 98.2 | 51.6 / 45.9 |
| delay growth into 10 fF more (ps) | 28.1 / 22.7 | 41.9 / 35.3 | 43.8 / 37.5 | 19.9 / 18.3 |
| edge growth into 10 fF more (ps) | 58.3 / 41.2 | 83.7 / 63.0 | 89.7 / 68.5 | 42.0 / 35.6 |
| output resistance of the edge (ohm) | 2650 / 1874 | 3806 / 2863 | 4078 / 3115 | 1909 / 1616 |
| output resistance held high / low, 10 uA (ohm) | 1736 / 978 | 2206 / 1217 | 2556 / 1519 | 1364 / 1048 |
| kick on D at the next CK rise, D high / low (mV) | 18.3 / 4.2 | 13.1 / 2.8 | 13.5 / 3.1 | 23.4 / 4.8 |
| D at 50 % after the CK rise (ps) | 569 | 838 | 835 | 400 |
| CK fall after D at 50 % (ps) | 424 | 152 | 152 | 591 |

The output resistance of an edge is its growth into the 10 fF over 2.2 x 10 fF, as for an RC edge.
The kick is the peak-to-peak movement of the held D pin while the next CK rise shuts the master. At
the slow corners the data reach D only 150 ps before CK falls and opens the master, which is why the
resistance is taken on registers with CK held high.

The stand-in was fitted on the same deck. The digital delays only shift the edges, so after each step
they took up the delay error that was left, and the two ramp times and the resistor were found by
Newton steps on the deck so that both edges at D match and the stand-in's own edge resistance,
measured the same way, equals the mean of the kit cell's two. ss_cold and ss_hot share vddd = 1.08 V,
so their one setting is fitted to the mean of the two corners.

| stand-in setting | tt | ss_cold, ss_hot | ff_hot |
|---|---|---|---|
| cell_rise_delay / cell_fall_delay (ps) | 59.5 / 83.2 | 74.2 / 106.3 | 54.1 / 61.4 |
| cell_rise_time / cell_fall_time, bridge ramp (ps) | 58.7 / 19.0 | 87.0 / 35.4 | 39.8 / 27.4 |
| cell_ohm | 2.46 k | 3.76 k | 1.95 k |

| stand-in on the same deck | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| delay, rising / falling (ps) | 80.4 / 81.2 | 122.6 / 124.2 | 122.7 / 124.3 | 59.5 / 59.5 |
| edge at D, rising / falling (ps) | 72.7 / 56.9 | 115.9 / 94.5 | 116.0 / 95.0 | 51.7 / 45.9 |
| delay growth into 10 fF more (ps) | 15.7 / 16.7 | 23.6 / 25.4 | 23.6 / 25.4 | 12.6 / 12.9 |
| edge growth into 10 fF more (ps) | 47.0 / 52.4 | 72.9 / 79.6 | 73.0 / 79.6 | 37.6 / 39.7 |
| output resistance of the edge (ohm) | 2135 / 2380 | 3314 / 3616 | 3316 / 3616 | 1710 / 1802 |
| kick on D at the next CK rise, D high / low (mV) | 23.5 / 8.4 | 18.8 / 5.2 | 17.9 / 4.9 | 30.0 / 7.6 |

At the register's own load the stand-in holds the delay within 0.7 ps and the edges within 0.2 ps at
tt and ff_hot. The shared slow setting leaves the edges 3.2 to 4.5 ps off at ss_cold and ss_hot. A
linear resistor cannot follow the kit cell everywhere, though. The kit cell's output stage works more
like a current source during an edge, so its delay grows 1.4 to 1.8 times as fast with extra load,
and its held resistance is lower than the resistance of its edges, so the clock kicks the held D pin
by 4 to 7 mV more behind the stand-in. The benches load every pin the same way, so the first matters only for
another load. The second shows up in the step bench's pre-edge figure below.

## Whole-DAC benches at tt

Each run is

    /usr/bin/time -f "%U" signoff sim signoff/dac.toml BENCH --corner tt -j 1 --out build/runs/NAME

with the kit cells on commit 7c0bd02 and the stand-in on commit 85696ae (the decks are equal to the
ones that ran, apart from comments). For the ideal package, a copy of each worktree outside the
repository had every bond wire of benches/dac_package.inc set to 1 mohm and 1 pH:

    sed -i -E 's/^(RW[A-Z0-9]+ \S+ \S+) 0\.1$/\1 1m/; s/^(LW[A-Z0-9]+ \S+ \S+) 1n$/\1 1p/' benches/dac_package.inc

The glitch bench prints no settling and the step bench no glitch.

| bench | package | data source | glitch_pvs | t_pd_ns | settle_up_ns / settle_down_ns | pre_edge_lsb |
|---|---|---|---|---|---|---|
| glitch | 1 nH, 0.1 ohm | kit cells | 0.15815 | 0.51914 | | |
| glitch | 1 nH, 0.1 ohm | stand-in | 0.15810 | 0.51810 | | |
| step | 1 nH, 0.1 ohm | kit cells | | | 3.808 / 4.000 | 62.74 |
| step | 1 nH, 0.1 ohm | stand-in | | | 3.791 / 3.952 | 67.36 |
| glitch | ideal | kit cells | 0.15768 | 0.51500 | | |
| glitch | ideal | stand-in | 0.15770 | 0.51509 | | |
| step | ideal | kit cells | | | 1.532 / 1.527 | 1.338 |
| step | ideal | stand-in | | | 1.533 / 1.529 | 1.125 |

Every run of the same deck gave the same figures. The other figures move little: behind the package
reverse_glitch_pvs 0.1426 to 0.1430, peak_mv 1.540 to 1.543, ifs_ma 3.9879 both. crossing_v of cell
31 moves from 0.103 to 0.113 V behind the package and stays at 0.107 V with the ideal package, so that
change comes with the die's ringing. pre_edge_lsb moves by 7 % behind the package and by 16 % with the
ideal package (pre_edge_up_lsb 1.015 to 0.945, pre_edge_down_lsb 1.338 to 1.125). This is the period
in which every master takes its new code, and the held D pin is softer behind the stand-in.

To check that cause, we ran a copy of 85696ae with the tt setting fitted the same way but the resistor
fixed at the mean held resistance, 1.357 kohm (delays 54.6 / 67.2 ps, ramps 84.3 / 61.4 ps). It
matches the edges within 0.1 ps, kicks D by 16.6 / 5.5 mV against the kit cell's 18.3 / 4.2 mV, and
grows its edges by only 17.7 / 21.3 ps into 10 fF. With the ideal package it gave glitch_pvs 0.15769,
t_pd_ns 0.51505, settle 1.533 / 1.527 ns and pre_edge_lsb 1.322 (up 1.104, down 1.322), so the
pre-edge figure follows the held resistance. The committed stand-in keeps the edge resistance.

## CPU time

The machine was shared with two other single-thread simulations for most of this work, and the same
deck took from 341 to 414 s in two runs. So the kit cells and the stand-in were compared in pairs run
at the same time, one thread each, three of the pairs with `rusage all` after the tran in a copy of
the deck (the figures were the same).

| pair run at the same time | kit cells (s) | stand-in (s) | change |
|---|---|---|---|
| glitch, package | 488.1 | 413.6 | -15.3 % |
| glitch, package, with rusage | 443.7 | 364.3 | -17.9 % |
| step, package, with rusage | 366.6 | 289.1 | -21.1 % |
| glitch, ideal package | 406.6 | 397.4 | -2.3 % |
| glitch, ideal package, with rusage | 352.4 | 342.8 | -2.7 % |

The first runs, not made against each other, took 493.8 and 340.6 s (glitch, package), 367.5 and 320.1 s (step,
package), 392.2 and 397.4 s (glitch, ideal) and 313.5 and 322.4 s (step, ideal).

| ngspice rusage | glitch, package | step, package | glitch, ideal package |
|---|---|---|---|
| circuit equations | 8,950 to 8,079 | 8,950 to 8,079 | 8,950 to 8,079 |
| transient iterations | 20,224 to 20,127 | 16,666 to 16,432 | 18,279 to 18,172 |
| accepted timepoints | 5,287 to 5,272 | 4,354 to 4,317 | 4,976 to 4,990 |
| transient analysis (s) | 363.1 to 325.4, -10.4 % | 291.3 to 254.8, -12.5 % | 326.9 to 292.6, -10.5 % |
| operating point, iterations and s | 1,551 in 62.5 to 584 in 20.6 | 1,551 in 60.1 to 584 in 19.9 | 253 in 9.9 to 963 in 34.5 |

The transient costs 10 to 12 % less in every pair at the same number of timepoints, which is the load
of the 268 MOS. The operating point needs dynamic gmin stepping with either source, and its length
changes either way (with the stand-in the first Newton step also reports a singular matrix). Behind
the package, as the sign-off runs, a whole glitch or step run takes 15 to 21 % less CPU.

## Verdict

| check | limit | package | ideal package | verdict |
|---|---|---|---|---|
| glitch_pvs | 0.005 pV s or 3 % | -0.00005 pV s | +0.00002 pV s | met |
| t_pd_ns | 10 ps | -1.0 ps | +0.1 ps | met |
| settle_up_ns / settle_down_ns, ideal package | 0.05 ns | | +0.001 / +0.002 ns | met |
| CPU, whole run | stated | -15 to -21 % | -2 to -3 % | |

The stand-in holds the glitch, delay and settling. It does not hold pre_edge_lsb, which it moves by
16 % with the ideal package (7 % behind the package). The resistor fitted to the held level brings
it within 1.2 %, though pre_edge_up_lsb then reads 9 % high. The stand-in's high level is the vddd
parameter, so in benches/powerup.sp, where VDDD ramps, the data pins do not follow the supply.
The block benches of benches/blocks.toml, from which the model takes its parameters, still drive
their registers through the kit cell, so the model's sine and the transistor sine now differ in
their data source as well.
