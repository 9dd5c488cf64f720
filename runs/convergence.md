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
