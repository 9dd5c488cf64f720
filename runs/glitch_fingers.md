# Multi-finger and equal-finger arrays at every corner, low-swing drive

The glitch bench runs the multi-finger array (each unary switch side a 0.14 um and a 0.30 um finger),
and glitch_eqf the equal-finger array (both fingers 0.22 um), drawn and extracted the same way, each
behind the package with the low-swing switch drive. The sign-off runs glitch_eqf at tt only, so
ss_cold, ss_hot and ff_hot were run by hand.

## Commands

Multi-finger at every corner and equal-finger at tt: the CI run of commit 2eae79b
(runs/signoff_ci.md). Equal-finger at the other corners: a copy of the tree of commit 75c7147, whose
circuits, benches and measures are those of 2eae79b (2eae79b changed documents and signoff/pending
only), with its own `make build`, then for each corner C

    signoff sim signoff/dac.toml glitch_eqf --corner C

at most three simulations at once on 8 cores. CPU 319 s (ss_cold), 288 s (ss_hot) and 338 s
(ff_hot). The run folders were lost when the machine restarted; the figures below were copied from
each run's printed post-processing output before that.

## Figures

Net area 511 to 512, reverse 512 to 511, peak and energy (pV s, pV s, mV, pV s), and the common-node
dip of cell 31 (mV):

| corner | array | net area | reverse | peak | energy | cell 31 dip |
|---|---|---|---|---|---|---|
| tt | multi-finger | 0.0517 | 0.0408 | 0.603 | 0.0814 | 43.1 |
| tt | equal | 0.0618 | 0.0508 | 0.596 | 0.0906 | 44.3 |
| ss_cold | multi-finger | 0.0604 | 0.0336 | 0.524 | 0.1037 | 32.9 |
| ss_cold | equal | 0.0709 | 0.0439 | 0.526 | 0.1172 | 33.6 |
| ss_hot | multi-finger | 0.0743 | 0.0549 | 0.636 | 0.1464 | 47.8 |
| ss_hot | equal | 0.0844 | 0.0649 | 0.630 | 0.1549 | 49.3 |
| ff_hot | multi-finger | 0.0500 | 0.0430 | 0.682 | 0.0791 | 49.0 |
| ff_hot | equal | 0.0597 | 0.0527 | 0.680 | 0.0878 | 50.4 |

At every corner the multi-finger array has the lower net area (by 12 to 17 %), the lower reverse
glitch (by 15 to 23 %) and the lower energy (by 5 to 11 %). The peaks are equal within 1.2 %. The
equal-finger run prints no per-finger currents, so its least current is not known.

## Printed stagger

The multi-finger glitch run prints when each finger of cell 31 reaches half of its current:
stagger_on -6.5, -30.6, -19.0 and -1.6 ps and stagger_off 10.0, 42.3, 21.4 and 1.4 ps at tt,
ss_cold, ss_hot and ff_hot. With the full-swing drive of commit de964be the two fingers reached half
current 0.3 to 6 ps apart (runs/switch_sizing.md). The single-cell bench reads 0.025 against
0.035 pV s at tt (runs/register_drive.md), where the equal-finger half of that bench found no finger
half-current times and was noted there as needing checking.

The earlier comparisons (runs/signoff_ci.md, de964be: 0.145 against 0.154 pV s; 3addf4e: 0.147
against 0.143) were within the 7 % spread of two builds of one commit at that time
(runs/extraction_repeat.md).

## With the 1 mA bleed (commit b98ba80)

The multi-finger figures and the equal-finger run at tt are from the CI run of b98ba80
(runs/signoff_ci.md). The equal-finger runs at the other corners were made by hand on a copy of the
same circuits after `make build`, the three at once beside the CI run of the next commit:

    signoff sim signoff/dac.toml glitch_eqf --corner CORNER --out build/sim_eqf_CORNER

| corner | array | net area | reverse | peak | energy |
|---|---|---|---|---|---|
| tt | multi-finger | 0.0514 | 0.0411 | 0.609 | 0.0811 |
| tt | equal | 0.0508 | 0.0406 | 0.578 | 0.0804 |
| ss_cold | multi-finger | 0.0604 | 0.0346 | 0.531 | 0.1057 |
| ss_cold | equal | 0.0603 | 0.0345 | 0.513 | 0.1073 |
| ss_hot | multi-finger | 0.0743 | 0.0553 | 0.639 | 0.1463 |
| ss_hot | equal | 0.0738 | 0.0549 | 0.617 | 0.1438 |
| ff_hot | multi-finger | 0.0491 | 0.0427 | 0.681 | 0.0783 |
| ff_hot | equal | 0.0483 | 0.0422 | 0.648 | 0.0784 |

With VSW held by the 1 mA bleed the equal-finger array is the lower one at every corner, by 0.2 to
1.6 % in net area, 0.3 to 1.2 % in the reverse glitch and 3 to 5 % in peak; the energies are within
1.7 % either way. Against the 100 uA bleed above, the equal-finger glitch fell by 13 to 19 % while
the multi-finger glitch moved by less than 2 %. These equal-finger figures were not repeated on the
same circuits (below).

## Equal fingers again (commit 47daef7)

The circuits of 47daef7 are those of b98ba80. The multi-finger figures and the equal-finger run at tt
are from the CI run of 47daef7 (runs/signoff_ci.md). The equal-finger runs at every corner were made
by hand on a copy of that clone's tree and build folders, the four at once beside three power-up runs
and the end of that CI run:

    signoff sim signoff/dac.toml glitch_eqf --corner CORNER --out build/sim_eqf_CORNER

| corner | array | net area | reverse | peak | energy |
|---|---|---|---|---|---|
| tt | multi-finger | 0.0514 | 0.0411 | 0.609 | 0.0811 |
| tt | equal | 0.0614 | 0.0510 | 0.602 | 0.0904 |
| ss_cold | multi-finger | 0.0604 | 0.0346 | 0.531 | 0.1057 |
| ss_cold | equal | 0.0709 | 0.0448 | 0.531 | 0.1185 |
| ss_hot | multi-finger | 0.0743 | 0.0553 | 0.639 | 0.1463 |
| ss_hot | equal | 0.0844 | 0.0653 | 0.631 | 0.1546 |
| ff_hot | multi-finger | 0.0491 | 0.0427 | 0.681 | 0.0783 |
| ff_hot | equal | 0.0589 | 0.0526 | 0.674 | 0.0863 |

The hand run at tt printed the same figures as the CI run. At every corner the multi-finger array has
the lower net area (by 12.0 to 16.7 % of the equal-finger figure), the lower reverse glitch (by 15 to
23 %) and the lower energy (by 5 to 11 %); the peaks are equal within 1.2 %. These are within 1 % of
the equal-finger figures with the 100 uA bleed (2eae79b, above), so the bleed did not move the
equal-finger glitch, as it did not move the multi-finger one. The extraction of dac_array_eqf
repeats (runs/signoff_ci.md, CI of 47daef7). Why the CI run of b98ba80 and the three hand runs beside
the next CI read the equal-finger array within 1.6 % of the multi-finger one was not found; their run
folders were lost when the machine restarted.

## Equal fingers in the CI of 90ccdb4

The circuits of 90ccdb4 are those of 47daef7. Its CI (runs/signoff_ci.md) read at tt:

| corner | array | net area | reverse | peak | energy |
|---|---|---|---|---|---|
| tt | multi-finger | 0.0517 | 0.0414 | 0.642 | 0.0757 |
| tt | equal | 0.0512 | 0.0411 | 0.623 | 0.0729 |

The equal-finger array reads 1.1 % below the multi-finger net area; in the CI of 47daef7 on the same
circuits it read 19.5 % above it (0.0614 against 0.0514 pV s). The fixed-folder extraction of dac_array_eqf in that clone was another file
(22,451 capacitors) than in the CI of 47daef7 (22,390).

## Conclusion

In these runs the multi-finger array reads about 0.010 pV s lower in both directions at every corner
(0.0097 to 0.0105 pV s, commits 2eae79b and 47daef7). Two extractions of one layout moved the
glitch by 0.011 pV s (0.147 and 0.158 pV s on an earlier circuit, runs/extraction_repeat.md), and
the CI of b98ba80 and three hand runs read the equal-finger array 0.2 to 1.6 % lower on the same
circuits, as did the CI of 90ccdb4 at tt (1.1 %). A stagger of the fingers moves the injected charge
in time and leaves the net area alone, so these runs show no effect of the finger lengths on the
glitch.
