# Model block runs in every run folder

A row's figure must come from its own run folder. Until commit 60d84de the model bench's three runs
without mismatch (cell currents, output admittance, one-cell flips) were made once for each set of
decks, kept under build/blocks, and copied by the other model samples and by the sine bench's model
half. From commit fdf878a each model sample and each sine run makes every block run it reads in its
own folder (SIGNOFF_DIR). The store, its lock, its key and the copies are gone, and so is
corner_runs.txt. The plain header now keeps the sample's title and seed. No plain library section
reads the seed, so the block figures are still the same in every sample (table below).

## Commands

`make build`, then the same commands at commit 60d84de (before) and fdf878a (after):

    signoff sim signoff/dac.toml model --corner tt --out build/sim_model_X             # 3 samples
    signoff sim signoff/dac.toml model --corner tt --samples 0 --out build/sim_model_X0
    signoff sim signoff/dac.toml sine --corner tt --out build/sim_sine_X

Each command ran under `/usr/bin/time`. CPU is user plus system. Each before run started with no
build/blocks. The before sine ran just after the before model bench at tt, so it copied that
bench's runs, as it did in a whole sign-off. The after model bench ran with `-j 2`, so that no more
than two ngspice runs ran at once. Other simulations shared the machine the whole time, so the
same work varied by about 10 % from run to run (the `--samples 0` pair below does the same work).

## CPU

| run | before (s) | after (s) |
|---|---|---|
| model, tt, 3 samples | 119.5 (one sample made the runs, two copied them) | 313.5 |
| model, tt, `--samples 0` (one run, no mismatch) | 101.1 | 113.8 |
| sine, tt | 1,255.1 (model half copied) | 1,366.8 (model half made its runs, 81 s of wall time) |

One after sample at tt, from its folder's file times: cell currents without mismatch 5 s, with
mismatch 5 s, admittance 2 s, flips 83 s, model 4 s. That is about 104 s of CPU a sample against
the planned 3 minutes. A whole `signoff run signoff/dac.toml` holds 9 model samples (three at tt,
two at each other corner), 3 more for the planted linearity fault, and 4 sine runs. It made the
runs without mismatch 5 times and now makes them 16 times. At about 92 s a set, that adds roughly
17 CPU minutes to a sign-off that already takes 157 to 169 CPU minutes against 120.

## Figures

Every printed figure of every run is the same before and after, to the last printed digit.

| figure | tt sample 1 | sample 2 | sample 3 | `--samples 0` |
|---|---|---|---|---|
| sfdr_dbc | 65.665 | 66.803 | 70.537 | 66.207 |
| unit_sigma_pct | 1.2528 | 1.3949 | 1.1911 | 0.080527 |
| lin_yield_pct | 100 | 100 | 100 | 100 |

The block figures are equal in all four runs, before and after: array_cout_pf 0.95179, cell_r_kohm
25711, cell_c_ff -1.655, t1 up/down 497.93/579.74 ps, t16 up/down 517.71/523.20 ps, q1 up/down
-1.7325/-1.2431 fC, q16 up/down -8.682/-8.3386 fC. The other q, t and qdata figures are also equal.
Sine at tt, both runs: sfdr_tran_dbc 68.797, sfdr_model_dbc 66.207, sfdr_gap_db 2.5893, pa_mw 12.042.

## Shortening the block runs

The flips deck was run by hand at 60d84de's tt header without mismatch and its netlist. Only the
listed item changed. Each run's flip figures went through the model with the currents and
admittance of tt sample 1. Iteration counts come from ngspice's `rusage`. CPU times of single runs
moved by ±10 % under the machine's load (the unchanged deck took 72.0 and 79.3 s), so the iteration
count is the measure of cost.

| flips deck | timepoints | iterations | what moved |
|---|---|---|---|
| as committed: 69.6 ns, 10 ps maximum step, i(voutp) and i(voutn) saved | 7,444 | 21,463 | |
| clock from 0.2 ns in place of 1 ns | 7,364 | 21,302 (-0.75 %) | qdata only, below 1e-7 fC |
| idle window and every flip one period earlier | 7,232 | 20,869 (-2.8 %) | up data charges +0.00015 fC; four q by 0.0001 fC |
| idle window and every flip two periods earlier | 7,020 | 20,279 (-5.5 %) | up data charges +0.002 fC; sfdr 65.665 to 65.655 dBc |
| tran step 10p in place of 2p | 7,442 | 21,458 | qdata only, below 1e-7 fC |
| 15 ps maximum step | 5,139 | 15,570 (-27 %), 71.6 s | sfdr 66.561 dBc; q16 up -8.260 fC, t16 up 520.14 ps |
| 20 ps maximum step | 4,743 (539 rejected) | 15,243, 76.8 s | sfdr 67.792 dBc; q16 up -7.807 fC |

The flips deck already saves only the two output currents. Its 69.6 ns hold 16 windows of two
periods, with none to spare: the idle window, then up flip, held state and down flip for each of the
five weights. Each flip needs reference windows whose states are those before and after it. The
5.3 ns before the first window are the only part that no window reads. Shortening that lead-in
moves the data charges, because the idle reference is then taken before the circuit has settled.
Cutting the quiet time before the clock saves under 1 %, which is smaller than the run-to-run spread
of the CPU. A longer maximum step moves the model's SFDR by 0.9 to 2.1 dB, and it saves no CPU,
because each timepoint then needs more iterations. The cell-current deck (5.7 s: 68 DC points,
1,581 iterations) and the admittance deck (2.5 s, of which 0.9 s is analysis and the rest reads the
kit's models) have little to give.

## Verdict

Done: each run makes its own block runs and its figures are unchanged. The cost of those runs was
not won back: the decks are left as they were, because none of the shortenings above saves more than
3 % without moving a figure. The model bench at tt costs about 104 s a sample, inside the plan's
3 minutes. The whole sign-off grows by about 17 CPU minutes, further over its 120.
