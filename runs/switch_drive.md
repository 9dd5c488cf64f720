# Switch drive: swing and timing of the gate edges

One unary cell of the extracted dac_array (cell 31) is switched by ideal gate edges while the other
cells hold mid-code at the same swing (benches/switch_edges.sp). The bias chain is the real one and
both outputs are held at 50 mV, so only the cell's common node moves. The gate that turns its switch
on falls at 2 ns and the other rises `delay` later, each edge linear over `edge`. The bench prints the
least summed current of the four switch fingers through both transitions as a share of the held
current, the largest fall of the common node below its held level, and the OFF switch's leak at the
held state.

Commands, each corner in its own copy of the tree, all with the deck of commit ed50ea7 (tt and ss_cold
ran it under the benches/blocks.toml of 8ca63ae, before the bench had its own time limit):

    signoff sim benches/blocks.toml switch_edges --corner CORNER --out build/sim_se

At tt and ss_cold signoff's 30-minute limit stopped the run in the full-swing cases, after every
low-swing case had finished; ed50ea7 gives the bench 90 minutes, and ss_hot and ff_hot ran to the end.

## Least summed current and common-node dip

| swing (V) | delay (ps) | edge (ps) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| 0.25 | 0 | 50 | 26.5 % / 0 mV | 17.8 % / 0 mV | 37.8 % / 0 mV | 38.8 % / 0 mV |
| 0.25 | 0 | 100 | 31.4 % / 0 mV | 22.6 % / 0 mV | 42.1 % / 0 mV | 43.2 % / 0 mV |
| 0.25 | 30 | 50 | 60.4 % / 24 mV | 51.3 % / 22 mV | 72.7 % / 25 mV | 71.6 % / 26 mV |
| 0.25 | 30 | 100 | 45.1 % / 11 mV | 36.0 % / 10 mV | 56.4 % / 12 mV | 56.6 % / 13 mV |
| 0.25 | 40 | 50 | 77.9 % / 33 mV | 70.4 % / 31 mV | 85.9 % / 35 mV | 84.5 % / 36 mV |
| 0.25 | 40 | 100 | 51.0 % / 15 mV | 42.0 % / 13 mV | 62.3 % / 16 mV | 62.2 % / 16 mV |
| 0.25 | 60 | 50 | 77.9 % / 44 mV | 72.7 % / 41 mV | 85.9 % / 46 mV | 84.5 % / 47 mV |
| 0.25 | 60 | 100 | 65.3 % / 22 mV | 57.3 % / 20 mV | 76.0 % / 23 mV | 75.0 % / 25 mV |
| 0.3 | 0 | 50 | 15.7 % / 0 mV | 9.0 % / 0 mV | 25.8 % / 0 mV | 26.8 % / 0 mV |
| 0.3 | 0 | 100 | 19.8 % / 0 mV | 12.4 % / 0 mV | 29.7 % / 0 mV | 30.9 % / 0 mV |
| 0.3 | 30 | 50 | 47.2 % / 28 mV | 38.1 % / 26 mV | 60.4 % / 29 mV | 59.3 % / 30 mV |
| 0.3 | 30 | 100 | 32.3 % / 13 mV | 23.7 % / 12 mV | 43.8 % / 14 mV | 44.1 % / 15 mV |
| 0.3 | 40 | 50 | 65.8 % / 38 mV | 57.6 % / 35 mV | 78.5 % / 39 mV | 76.1 % / 41 mV |
| 0.3 | 40 | 100 | 38.1 % / 17 mV | 29.4 % / 16 mV | 49.9 % / 18 mV | 49.8 % / 19 mV |
| 0.3 | 60 | 50 | 69.3 % / 50 mV | 64.0 % / 46 mV | 78.5 % / 51 mV | 76.6 % / 54 mV |
| 0.3 | 60 | 100 | 52.8 % / 25 mV | 44.4 % / 22 mV | 64.6 % / 26 mV | 63.6 % / 28 mV |
| 0.35 | 0 | 50 | 8.8 % / 0 mV | 4.1 % / 0 mV | 16.9 % / 0 mV | 17.8 % / 0 mV |
| 0.35 | 0 | 100 | 11.7 % / 0 mV | 6.1 % / 0 mV | 20.2 % / 0 mV | 21.2 % / 0 mV |
| 0.35 | 30 | 50 | 36.1 % / 32 mV | 27.4 % / 30 mV | 49.3 % / 32 mV | 48.2 % / 35 mV |
| 0.35 | 30 | 100 | 22.2 % / 15 mV | 14.8 % / 14 mV | 33.1 % / 16 mV | 33.4 % / 17 mV |
| 0.35 | 40 | 50 | 54.6 % / 43 mV | 46.4 % / 40 mV | 68.1 % / 44 mV | 65.6 % / 46 mV |
| 0.35 | 40 | 100 | 27.5 % / 20 mV | 19.6 % / 18 mV | 39.0 % / 20 mV | 39.0 % / 22 mV |
| 0.35 | 60 | 50 | 61.4 % / 56 mV | 55.9 % / 52 mV | 71.3 % / 57 mV | 69.0 % / 60 mV |
| 0.35 | 60 | 100 | 41.7 % / 28 mV | 33.5 % / 25 mV | 53.9 % / 29 mV | 53.0 % / 31 mV |
| 0.4 | 0 | 50 | 4.7 % / 0 mV | 1.7 % / 0 mV | 10.6 % / 0 mV | 11.4 % / 0 mV |
| 0.4 | 0 | 100 | 6.6 % / 0 mV | 2.8 % / 0 mV | 13.2 % / 0 mV | 14.1 % / 0 mV |
| 0.4 | 30 | 50 | 26.9 % / 36 mV | 19.1 % / 34 mV | 39.6 % / 36 mV | 38.5 % / 39 mV |
| 0.4 | 30 | 100 | 14.7 % / 18 mV | 8.6 % / 17 mV | 24.3 % / 18 mV | 24.7 % / 19 mV |
| 0.4 | 40 | 50 | 44.7 % / 48 mV | 36.6 % / 44 mV | 58.5 % / 49 mV | 55.8 % / 52 mV |
| 0.4 | 40 | 100 | 19.2 % / 23 mV | 12.4 % / 21 mV | 29.8 % / 23 mV | 29.8 % / 25 mV |
| 0.4 | 60 | 50 | 54.0 % / 62 mV | 48.5 % / 58 mV | 64.4 % / 64 mV | 61.7 % / 67 mV |
| 0.4 | 60 | 100 | 32.3 % / 32 mV | 24.5 % / 29 mV | 44.4 % / 33 mV | 43.4 % / 35 mV |
| 1.2 | 0 | 50 | 0.0 % / 0 mV | not run | 0.0 % / 3 mV | 0.0 % / 19 mV |
| 1.2 | 0 | 100 | not run | not run | 0.0 % / 1 mV | 0.0 % / 10 mV |
| 1.2 | 30 | 50 | not run | not run | 0.2 % / 134 mV | 0.1 % / 160 mV |
| 1.2 | 30 | 100 | not run | not run | 0.0 % / 71 mV | 0.0 % / 87 mV |
| 1.2 | 40 | 50 | not run | not run | 1.1 % / 170 mV | 0.7 % / 200 mV |
| 1.2 | 40 | 100 | not run | not run | 0.0 % / 90 mV | 0.0 % / 109 mV |

## OFF switch leak at the held state


| swing (V) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.25 | 0.3001 % | 0.0494 % | 1.1396 % | 1.3658 % |
| 0.3 | 0.0738 % | 0.0073 % | 0.3824 % | 0.5020 % |
| 0.35 | 0.0183 % | 0.0011 % | 0.1268 % | 0.1834 % |
| 0.4 | 0.0046 % | 0.0002 % | 0.0421 % | 0.0674 % |

The common node is held at 0.489, 0.575, 0.487 and 0.366 V at tt, ss_cold, ss_hot and ff_hot.

## Reading

With the full 1.2 V swing no timing keeps the cell conducting (at most 4.3 %, with dips of 130 to
240 mV once the rising edge waits). The gate that turns on pulls the common node down while it travels
from its high level to the node and then takes its channel charge from it, and the ON switch runs in
weak to moderate inversion, so a 25 to 40 mV fall halves its current.

With a swing of 0.25 to 0.35 V and the rising edge starting 30 to 40 ps after a 50 ps falling edge
(make-before-break), the cell keeps 50 to 86 % of its current with dips of 24 to 46 mV at every
corner. Both edges at once leave both switches nearly off at the crossing (4 to 43 %), and slower
edges need a longer delay.

The leak falls by about a decade for each 0.1 V of swing at hot and more at cold. A swing that holds
the leak near 0.1 % is about 0.28 V at tt, 0.22 V at ss_cold and 0.36 to 0.38 V at 125 C, and there
the cell keeps 55 to 78 % with a 40 to 50 ps delay. So the OFF level is set by a leak servo
(dac_swref) rather than as a fixed voltage, and the register's driver gives the falling edge a lead of
about 0.8 of its own length (runs/register_drive.md).
