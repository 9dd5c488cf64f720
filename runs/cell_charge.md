# One-cell flips: output charge per flip against weight

Hand runs of benches/cell_charge.sp: cells 63, 64, 65, 66 (1, 2, 4, 8 LSB) and 0 (16 LSB) of dac_array
flip to IOUTP and back in turn, driven by PWL gate edges of 40 ps with the rising gate 36 ps late
through 250 ohm, outputs into 25 ohm and 2 pF. The charge is the integral of the differential output
current less an ideal step at the midpoint crossing. Cell 0 of dac_array_eqf flips at the same time.
VBP and VBC come from an ideal replica in the bench. Charge in fC, up / down.

| weight | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 1 LSB | -1.27 / 1.27 | -1.14 / 1.14 | -1.18 / 1.18 | -1.41 / 1.40 |
| 2 LSB | -2.55 / 2.55 | -2.29 / 2.29 | -2.36 / 2.36 | -2.82 / 2.82 |
| 4 LSB | -5.12 / 5.12 | -4.60 / 4.60 | -4.72 / 4.72 | -5.63 / 5.63 |
| 8 LSB | -8.96 / 8.96 | -8.11 / 8.11 | -8.29 / 8.29 | -9.74 / 9.74 |
| 16 LSB | -16.6 / 16.6 | -15.1 / 15.1 | -15.4 / 15.4 | -17.7 / 17.7 |
| 16 LSB, equal fingers | -16.7 / 16.7 | -15.0 / 15.0 | -15.4 / 15.4 | -17.8 / 17.8 |
| finger stagger on / off (ps) | -0.49 / 0.65 | -0.63 / 0.86 | -0.49 / 0.67 | -0.42 / 0.44 |

The binary charges scale with weight, 1.08 to 1.28 times above exact proportion, and leave 1.1 to
1.9 fC at mid-code against the 40 fC of 1 pV s. Equal-size binary switches would give 16, 8, 4 and 2
times. CPU time: 96 to 124 s a run.
