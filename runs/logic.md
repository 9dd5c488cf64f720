# Datapath bench and its planted fault

The logic bench (benches/logic.py, benches/logic_tb.sv) compiles rtl/dac_datapath.sv, the model's
decoder and the testbench in Icarus 13 and runs them once. The testbench checks 4,109 output words:
reset with D unknown, before and after the first clock edge, the two-edge release, a rising ramp, a
falling ramp, each code after its complement, and a reset asserted between edges.

## Clean run

Commit 3474020, from the worktree root:

    signoff sim signoff/dac.toml logic --corner tt --out build/sim_logic

| figure | value |
|---|---|
| logic.failures | 0 |
| CPU time | 2.7 s user, 2.5 s wall |

Verdict: row datapath met.

## Planted fault

tests/faults/column_thermometer_off_by_one.patch applied with `patch -p1` to a copy of commit 3474020
(git archive), then the same command in the copy.

| figure | value |
|---|---|
| logic.failures | 3585 |
| CPU time | 2.9 s user, 2.7 s wall |

Verdict: row datapath missed under the fault, so the fault is caught. A copy whose RTL did not
compile made the bench exit with 1, and signoff reported the row as not measured.

`signoff run signoff/dac.toml --only faults,lock` on commit 832500d passed lock (2 of 2 items) and was
stopped after about two minutes: the faults check first runs every row of the configuration clean,
eight simulations at a time, which is the whole sign-off. The faults check itself was not completed.

## Hand mutations

Each change below was made by sed in a copy of commit f5608e0 and run with `python3 benches/logic.py`.
None of them is kept as a fault.

| change in rtl/dac_datapath.sv | failures |
|---|---|
| reset code 511 | 11 |
| synchroniser released on the first edge | 1 |
| binary outputs not reset | 10 |
| 31 unary cells on in reset | 10 |
| row 0 decoded without its row thermometer | 3586 |
| binary bits taken from D, one stage early | 3967 |
| bit 4 of the code register ANDed with bit 5 | 1024 |
| code and output registers with a synchronous reset | 3 |
