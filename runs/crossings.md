# Crossings outside CI

Each block's shortest bench, run once at the crossings that the specification's ranges allow, from
benches/crossings.toml (corners ff at 1.08 V and 125 C, ff at 1.32 V and -40 C, ss at 1.08 V and 125 C
with the bcs resistors and capacitors, ff at 1.32 V and -40 C with the wcs ones). The arrays are the
extracted ones (make build). Figures labelled by reading each run's printed line.

## Bias chain and array

Commit cfc26c5, with benches/crossings.toml as committed in the next commit. Command:

    make build
    signoff sim benches/crossings.toml bias_loop startup cells array -j 2 --out build/sim_cross_blocks

| figure | ff 1.08 V 125 C | ff 1.32 V -40 C | ss, bcs passives | ff, wcs passives | limit or budget |
|---|---|---|---|---|---|
| bias_loop.pm_deg (deg) | 83.1 | 65.5 | 85.1 | 70.0 | >= 60 |
| bias_loop.iref_error_pct (%) | -0.17 | 0.18 | -0.22 | 0.18 | |
| bias_loop.unary_error_pct (%) | 0.08 | 0.08 | 0.50 | 0.19 | 0.5 % lbias tracking |
| bias_loop array source / cascode V_SD (V) | 0.261 / 0.449 | 0.246 / 0.605 | 0.260 / 0.330 | 0.282 / 0.570 | |
| bias_loop IBL1 node (V) | 0.66 | 0.98 | 0.61 | 0.91 | above 0.3 |
| startup.t_on_us (us) | 3.47 | 1.72 | 4.99 | 2.48 | <= 10 |
| cells.inl_lsb / dnl_lsb, no mismatch (LSB) | 0.003 / 0.003 | 0.003 / 0.003 | 0.003 / 0.003 | 0.002 / 0.002 | |
| array.ifs_ma (mA) | 3.999 | 4.000 | 4.016 | 4.004 | 3.88 to 4.12 |

Verdict: every block works at every crossing and meets its rows there. The turn-around error sits at
its 0.5 % budget with ss devices and bcs passives.

## Cell register

latch_timing ran at ff 1.08 V 125 C and ff 1.32 V -40 C with each register attempt; see
runs/latch_timing.md.

## Clock driver

Commit d56c8cf (the 24-MOS register and the driver of runs/clkdrv_skew.md, third round), all 67
registers on CK and CKB. Command, one run a corner:

    make build
    signoff sim benches/blocks.toml clkdrv_skew --corner ff_hot_low --out build/sim_skew_ff_hot_low
    signoff sim benches/blocks.toml clkdrv_skew --corner ff_cold_high --out build/sim_skew_ff_cold_high

| figure | ff 1.08 V 125 C | ff 1.32 V -40 C | budget |
|---|---|---|---|
| CK-CKB skew, CK rising / falling (ps) | -0.5 / -6.1 | -1.6 / -0.7 | within 10 |
| CLK to CK, rising (ps) | 208 | 138 | |
| CK to CKD, rising (ps) | -3.1 | -2.1 | |
| CK rise, 10 to 90 % (ps) | 93 | 62 | |
| clock driver power (mW) | 1.87 | 2.83 | 0.9 at tt |
| failed measures | 0 | 0 | |

Verdict: skew is within 10 ps at both crossings. The driver's power, budgeted at typical only, is
over that budget here as at every corner (runs/clkdrv_skew.md). 414 and 378 s of CPU.

## Whole DAC at the supply and temperature crossings

Commit 2042dca (the circuits of the whole CI run in runs/signoff_ci.md), extracted arrays. Command:

    make build
    signoff sim benches/crossings.toml step --corner ff_cold_high,ff_hot_low --out build/sim_cross_step -j 2

| figure | ff 1.32 V -40 C | ff 1.08 V 125 C | limit |
|---|---|---|---|
| step.settle_ns (ns) | 1.535 | 1.584 | <= 2.0 |
| step.ifs_ma (mA) | 3.999 | 3.999 | 3.88 to 4.12 |
| step.pre_edge_lsb (LSB) | 1.55 | 0.98 | aim 0.5 |

Verdict: the whole DAC converts and settles at both crossings, and full scale holds. The output still
moves before the switching edge, as at the four corners.
