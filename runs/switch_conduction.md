# Switch conduction through the mid-code transitions

The glitch bench prints, from benches/glitch.sp and meas/glitch.py, the least summed current of the
four switch fingers of unary cell 31 (which turns on at 511 to 512) and of the 1 LSB cell (binary cell
63, which turns off there) through both mid-code transitions, as a share of the cell's steady
current, and the largest fall of each cell's common node below its level in the period before the
edge. The plan's aim is at least 50 % and at most 50 mV (shared/architecture.md, changes after the
signed-off macro).

## tt, behind the package (tree of commit 79fcef1 with the measure added)

One run on a copy of the tree:

    signoff sim signoff/dac.toml glitch --corner tt

| figure | unary cell 31 | 1 LSB cell |
|---|---|---|
| least summed switch current | 0.61 % | 5.20 % |
| common-node dip | 206 mV | 90 mV |

The glitch itself reads 0.145382 pV s, as in the CI run of 79fcef1, so the added probes leave the
run unchanged. Both cells nearly stop conducting through the transition while their common nodes
fall. A likely mechanism, not yet tested by a run: the gate of the switch that turns on falls from
VDDS to VSSS and pulls the common node down through its gate-source capacitance faster than the
cell's current (62.5 uA, 3.9 uA for the 1 LSB cell) can follow, so both switches are off for a moment.

Verdict: the aim is missed at tt; the other corners are printed by each CI run. In signoff/pending
(switch_conduction); no drive attempt made yet.
