# Convergence of the transistor SFDR

One reference sine at tt and one at ss_cold with a tighter tolerance and a smaller largest step than
the sign-off uses, to show that the CI figure of the transistors' SFDR is converged.

## Commands

Two copies of the tree of commit 75c7147 (the circuits of 2eae79b), each with its own `make build`.
In each copy signoff/dac.toml was edited to `options = "method=gear reltol=1e-4 klu"` (CI uses
reltol=1e-3) and to `patience = 10`, because the sign-off's 45-minute time-out stopped the first
try of both runs, and benches/sine.py to `tran 5p {stop} 0 10p` (CI uses 50p). Then

    taskset -c 2-7 signoff sim signoff/dac.toml sine --corner tt --out build/sim_conv
    taskset -c 2-7 signoff sim signoff/dac.toml sine --corner ss_cold --out build/sim_conv

The two ran at the same time, beside a whole CI run and hand step runs. User CPU 2,913 s (tt) and
2,566 s (ss_cold) for the whole command, model half included; wall time 51 and 45 minutes.

## Figures

| corner | reference sfdr_tran_dbc (spur) | CI of 2eae79b (spur) | difference | reference pa_mw | CI pa_mw |
|---|---|---|---|---|---|
| tt | 69.84 (46.9 MHz) | 69.93 (46.9 MHz) | 0.09 dB | 7.478 | 7.481 |
| ss_cold | 67.78 (54.7 MHz) | 68.10 (46.9 MHz) | 0.32 dB | 6.386 | 6.386 |

The transistor SFDR of CI is within 1 dB of the reference at both corners.

The sine bench's model half ran in the same copies, so its block runs also used reltol 1e-4. At
ss_cold the model read 71.63 dBc, as in CI. At tt it read 66.33 dBc against 68.95 dBc in CI, so the
reference run's sfdr_gap_db at tt was 3.51 dB against 0.98 dB in CI. Which of the model's block runs
moves with the tolerance has not been run; the item stands in signoff/pending (model_convergence).

## The model's parameters in the two tt runs

Compared afterwards with `diff`, the reference run's model_parameters.txt differs from that of the
CI run of 3be5b0c (whose model half is the same as 2eae79b's) only in the one-cell flip rows; the
cell currents (model_cells_nominal.txt) and the codes are the same files. The flips' delays moved by
0.3 to 0.6 %, their charges by 0.3 to 3.7 % (largest for charge_up_3, -0.923 against -0.890 fC), and
the data-edge charges, which are below 3e-18 C, by up to their own size. So a change of a few per
cent in the flip charges moved the model's SFDR at tt by 2.6 dB. Which parameter carries it was not
run.

## The reference again with the 1 mA bleed (commit b98ba80)

A copy of the tree of b98ba80 (its circuits; built in the copy before the commit), edited as above
(reltol=1e-4, `patience = 10`, `tran 5p {stop} 0 10p`), run beside the CI-option copies of
runs/simulation_cost.md (attempts 8 and 9) and, for its last half, the CI run of b98ba80:

    signoff sim signoff/dac.toml sine --corner tt --out build/sim_sine_tt
    signoff sim signoff/dac.toml sine --corner ss_cold --out build/sim_sine_ss_cold

| corner | reference sfdr_tran_dbc (spur) | CI options, the same circuits (spur) | difference | reference model | CI options model |
|---|---|---|---|---|---|
| tt | 71.47 (152.3 MHz) | 71.68 (105.5 MHz) | 0.21 dB | 66.33 | 68.92 |
| ss_cold | 71.30 (152.3 MHz) | 69.41 (101.6 MHz) | 1.89 dB | 71.62 | 71.62 |

The CI-option figures are those of runs/swref.md (the bleed) and of the CI run of b98ba80, on the
same circuits. User CPU of the reference runs: 2,914 s (tt) and 2,587 s (ss_cold) for the whole
command. At tt the transistors' SFDR is within 1 dB of the reference. At ss_cold it is not: with the
spur beside the tone gone, the largest spur under the CI options is the second harmonic, 1.9 dB
above the reference's largest spur (the third harmonic). The model again reads 66.33 dBc at tt
under reltol 1e-4, so the reference run's sfdr_gap_db at tt is 5.14 dB (the next sections).

Which of the two settings moves the second harmonic at ss_cold: two more copies of the same tree,
each changed in one setting, started together beside the CI run of 96107f2 (`patience = 3` in each):

| copy | sfdr_tran_dbc (spur) | against the reference | whole-command user CPU |
|---|---|---|---|
| reltol 1e-3, `tran 5p {stop} 0 20p` | 71.12 (152.3 MHz) | 0.18 dB | 1,171 s |
| reltol 3e-4, `tran 5p {stop} 0 50p` | 71.03 (152.3 MHz) | 0.27 dB | 1,889 s |

Either change brings the figure within 0.3 dB of the reference; the tighter tolerance costs 61 %
more CPU than the shorter step in the same window. The sine bench now runs at a 20 ps largest step
(the commit after 96107f2).

### Which of the model's parameters carries it

The model was played on the sine's codes with the CI-option parameter file of the tt sine run and,
in turn, each group and each single row of the reference run's file put in its place
(`run_model.sine_sfdr` on a mixed file, from a scratch script outside the tree; seconds a play).
Only the flips of the unary cell (weight 16) move the model's SFDR by more than 0.05 dB:

| parameters taken from the reference run | value, CI options to reference | model SFDR (dBc) |
|---|---|---|
| none | | 68.92 |
| delay_up of the unary flip | 422.7 to 420.5 ps | 65.21 |
| delay_down of the unary flip | 452.6 to 450.5 ps | 70.92 |
| charge_up of the unary flip | -0.890 to -0.899 fC | 69.07 |
| charge_down of the unary flip | 2.733 to 2.701 fC | 68.60 |
| every flip of weight 1 to 8, the currents, the admittance | | 68.90 to 68.95 |
| all | | 66.33 |

The same play against the parameter file of the trapezoidal copy (attempt 9 of
runs/simulation_cost.md) found the unary flip again: its charge_up went from -0.890 to -0.267 fC
under the trapezoidal method, and that row alone took the model to 62.24 dBc; its delay_up moved
3.4 ps, and alone took it to 71.60 dBc.

So the model's SFDR at tt hangs on the unary cell's up-flip to within a picosecond and a tenth of a
femtocoulomb: 2.2 ps of its midpoint delay moves it by 3.7 dB. The flips deck runs at the sign-off's
reltol 1e-3 with a 10 ps largest step, and the midpoint is read on the record's points, so its
delays move by 1.5 to 2.5 ps with the tolerance. The transistors' SFDR does not move with the
tolerance, so the model's second harmonic (its largest spur, 101.6 MHz) comes from a near balance of
its flip terms that the transistors do not share. The item stays in signoff/pending
(model_convergence).

## The model's edges

The play above left the question of why a picosecond matters so much. A common shift of every flip
delay is a pure delay of the output and must not change a spectrum, yet in the model it did: with the
CI-option parameters of the tt sine, shifts of -2.2, -1.0, +1.0 and +2.2 ps read 66.47, 67.71, 70.35
and 71.55 dBc against 68.92 dBc unshifted. The model moved each cell's current as an instant step and
added its switching charge as an instant jump of the output nodes, so the 32 samples a period of the
spectrum script fall before or after each jump, and the point-sampled spectrum hangs on where they
fall. The same parameters played at 320 points a period (6.25 ps, a whole number of femtoseconds, the
model's time step) read 71.52 to 71.53 dBc whatever the shift, and every tenth point of that record,
taken at each of its ten offsets, read 59.3 to 71.6 dBc.

So the model now moves each cell's current as a linear ramp centred on its midpoint delay, as long as
the flip's 10 to 90 % time over 0.8, and delivers its switching charge as a constant current over the
same ramp. meas/flips.py measures the 10 to 90 % time on the flips record (i_diff into the held
outputs of the flips deck, so the output's pole is not in it), and the parameters carry it as
edge_up and edge_down by weight. The design review's reader of the change (doc/design_review.rst,
M1) asked for the ramp to last a whole number of femtoseconds, since a rounded ramp left part of its
current behind at every flip (a held code after 400 full-scale toggles read 0.8 % of its value
before the rounding was added, and reads it to 1e-6 now), for the margins below, and for the
sensitivity to the edge.

The model was played again on the sine runs' own parameter files with the edge rows read from the same
runs' flips records (scratch script outside the tree, the committed model and meas.flips):

| run of the circuits of b98ba80 | model SFDR, edges x0.5 / x1 / x2 (dBc) | largest spur | transistors (dBc) | least time from the clock edge to a ramp's start |
|---|---|---|---|---|
| tt, CI options | 71.52 / 71.53 / 71.54 | 105.5 MHz | 71.68 | 349 ps |
| tt, reltol 1e-4 and 10 ps (reference above) | 71.53 / 71.53 / 71.54 | 105.5 MHz | 71.47 | 347 ps |
| tt, trap with chgtol 1e-13 (runs/simulation_cost.md, attempt 9) | 71.53 / 71.53 / 71.54 | 105.5 MHz | 71.34 | 349 ps |
| tt, gear with chgtol 1e-13 (attempt 8) | 71.52 / 71.53 / 71.54 | 105.5 MHz | 69.53 | 349 ps |
| ss_cold, CI options | 67.44 / 69.15 / 69.87 | 101.6 MHz | 69.41 | 505 ps |
| ss_hot, CI options | 71.52 / 71.51 / 71.53 | 105.5 MHz | 70.99 | 523 ps |
| ff_hot, CI options | 71.52 / 71.53 / 71.52 | 105.5 MHz | 69.63 | 302 ps |

With its edges the model no longer moves with the flips runs' tolerance (71.53 dBc at tt under every
setting against 66.33 to 68.92 before), and at tt, ss_hot and ff_hot it sits at the 71.8 dBc that the
ideal codes give as a zero-order hold, bin 27 (105.5 MHz), where the transistors at tt also sit. At
ss_cold, where the switching charges are largest, the second harmonic depends on the edge: 1.7 dB
lower at half the measured edge and 0.7 dB higher at twice it. The sign-off's own figures with the
edges are those of the CI run of the commit that brings them (runs/signoff_ci.md).

## The glitch, the step and the sine under the trapezoidal rule (commit 47daef7)

Copies of the clone of the CI run of 47daef7 (runs/signoff_ci.md), each with that clone's build
folders, one edit each, run at tt beside the power-up runs of runs/powerup.md:

- reference: `options = "method=gear reltol=1e-4 klu"`, and the step and glitch decks' largest step
  5 ps in place of 20 ps (`tran 5p 62n 0 5p`, `tran 5p 76n 0 5p`);
- trap: `options = "method=trap reltol=1e-3 chgtol=1e-13 klu"`, decks as committed.

    signoff sim signoff/dac.toml BENCH --corner CORNER --out build/sim_BENCH_CORNER

| bench, corner | figure | gear 1e-3, 20 ps (CI of 47daef7) | trap, chgtol 1e-13 | reference | user CPU, trap / reference (s) |
|---|---|---|---|---|---|
| glitch, tt | net area / reverse (pV s) | 0.0514 / 0.0411 | 0.0517 / 0.0414 | 0.0518 / 0.0417 | 245 / 826 |
| | peak (mV) / energy (pV s) | 0.609 / 0.0811 | 0.642 / 0.0757 | 0.652 / 0.0743 | |
| | cell 31 least current (%) / dip (mV) | 74.9 / 43.2 | 75.3 / 44.5 | 74.6 / 44.8 | |
| glitch, ff_hot | net area (pV s) | 0.0491 | 0.0495 | 0.0499 | CI / 793 |
| | cell 31 least current (%) / dip (mV) | 60.2 / 48.5 | 60.1 / 50.006 | 60.2 / 50.83 | |
| step, tt | settle up / down (ns) | 1.416 / 1.240 | 1.311 / 1.192 | 1.253 / 1.117 | 203 / 697 |
| | from CLK up / down (ns) | 1.576 / 1.413 | 1.469 / 1.363 | 1.415 / 1.290 | |
| | pre-edge (LSB) / net area (pV s) | 55.2 / 0.031 | 57.6 / 0.029 | 59.3 / 0.027 | |
| step, ss_hot | settle up / down (ns) | 1.707 / 1.618 | 1.688 / 1.614 | not run | 205 |
| | pre-edge (LSB) | 32.6 | 34.4 | not run | |
| sine, tt | sfdr_tran_dbc (spur) | 71.59 (105.5 MHz) | 71.64 (105.5 MHz) | 71.47 (152.3 MHz), b98ba80 above | 1,047 whole command |
| | sfdr_model_dbc, sfdr_gap_db | 71.53, 0.06 | 71.53, 0.11 | | |
| sine, ss_cold | sfdr_tran_dbc (spur) | 71.13 (152.3 MHz) | 71.59 (152.3 MHz) | 71.30 (152.3 MHz), b98ba80 above | 1,122 whole command |
| | sfdr_model_dbc, sfdr_gap_db | 69.16, 1.97 | 70.22, 1.38 | | |

The sine reference is the run of b98ba80 above (the same circuits, reltol 1e-4 and a 10 ps step).
Under the trapezoidal rule every glitch and step figure at tt moves toward the reference, and the
settling most: gear at reltol 1e-3 read it 13 % long at tt (1.416 against 1.253 ns), the trapezoidal
rule 5 % long. The sine stays within 0.3 dB of its reference at both corners. The glitch at ff_hot
was run as a reference afterwards (its trapezoidal figures are those of the CI run of 445a652): the
common node of cell 31 dips 50.83 mV there, so the plan's 50 mV aim is missed by 0.8 mV, and gear at
reltol 1e-3 had read it 2.3 mV short. The sign-off takes the
trapezoidal rule with chgtol 1e-13 from the commit after 47daef7 (runs/simulation_cost.md, attempt
10).
