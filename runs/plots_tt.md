# Runs behind the datasheet's glitch and step plots

Commit b89141e (the arrays extracted as in runs/signoff_ci.md; no circuit, deck or measure changed
since 9d43242), after `make build`:

```
signoff sim signoff/dac.toml glitch --corner tt --out build/sim_glitch_tt
signoff sim signoff/dac.toml step --corner tt --out build/sim_step_tt
python3 -m meas.plots glitch build/sim_glitch_tt/spec/glitch/tt/glitch.txt doc/glitch_tt.png --title "extracted array, tt"
python3 -m meas.plots step build/sim_step_tt/spec/step/tt/step.txt doc/step_tt.png --title "extracted array, tt"
```

| bench | figures | CPU (user) |
|---|---|---|
| glitch | glitch_pvs 0.148, crossing 0.108 V | 504 s |
| step | settle_ns 1.590 (up 1.590, down 1.579), start 202 / 201 ps, pre_edge_lsb 1.32, ifs_ma 4.002 | 429 s |

Both equal the tt figures of runs/signoff_ci.md. Verdict: glitch and settle met at tt. Other
simulations shared the machine, so the CPU times are higher than in the CI record.
