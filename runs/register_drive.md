# Low-swing switch drive, register and clock driver hand runs

## The register

dac_latch now drives each switch gate between VSSS (ON) and VSW (OFF), 0.22 to 0.40 V from the
leak servo, instead of swinging it to VDDS. It has 22 MOS (24 before).

| port | role |
|---|---|
| VDD, VSS | VDDS and VSSS |
| VSW | switch-off level, from dac_swref |
| CK | masters' pass PMOS and the slave's two clocked NMOS (7.9 fF a pin at tt) |
| CKB | masters' pass NMOS only (2.2 fF a pin at tt) |
| D | cell bit from the datapath |
| Q | GNk, switch to IOUTN |
| QB | GPk, switch to IOUTP, so D = 1 steers the cell to IOUTP (QB low, Q at VSW) |

The master is a pass gate open while CK is low (x = D), an inverter (xb) and a weak keeper. The
slave is a cross-coupled pair s, r with weak PMOS, set through two NMOS stacks while CK is high
(s low when x is high, r low when xb is high). Each stack has its own CK device next to the slave
node. With one shared CK foot the two data devices joined s and r for a moment whenever the master
took a new code, and Q moved 6.9 mV at tt (q_kick_mv), against 0.02 mV with two feet. The slave only
moves when the code changes, so a held register draws no current.

Each switch gate has an NMOS pull-down to VSS and an NMOS pull-up from VSW, both with full-swing
gates. When D goes from 0 to 1 the set pulls s down fast. The inverter p = not s then turns QB's
pull-down on, and s itself has already turned QB's pull-up off. r rises later through its weak PMOS
and turns Q's pull-up on, while n = not r turns Q's pull-down off. So the gate that turns its switch
on falls first, and the other starts to rise one weak-PMOS edge later (make-before-break). Q's
pull-down and pull-up are on together only while r passes through n's threshold.

dac_clkdrv keeps its ports and stages, resized for the new pins: CK carries 67 x 7.9 fF, CKB
67 x 2.2 fF, each with 150 fF of wire.

## What was run

ngspice 45 through `signoff sim`, one thread a run, at most two runs at once. VSW is an ideal
source in every bench: 0.29 V at 27 C, 0.22 V below 0 C and 0.40 V above 75 C, so ss_cold, tt,
ss_hot and ff_hot get the servo's levels and ff_hot_low and ff_cold_high get 0.40 and 0.22 V. The
parameter dvsw shifts it. No run reported "timestep too small".

| bench | commit | command |
|---|---|---|
| cell_drive | 6aa6730 | `signoff sim benches/blocks.toml cell_drive --corner C [--at dvsw=0.05 or -0.05]` |
| clkdrv_skew | 6aa6730 | `signoff sim benches/blocks.toml clkdrv_skew --corner C` |
| latch_timing | 9af8fee | `signoff sim benches/blocks.toml latch_timing --corner C` |
| cell_charge | 6aa6730 | `signoff sim benches/blocks.toml cell_charge --corner tt` |
| data_driver | 9af8fee | `signoff sim benches/blocks.toml data_driver --corner tt` |
| glitch | copy of 6aa6730 | `signoff sim signoff/dac.toml glitch --corner tt` with an ideal VSW in dac_top |

6aa6730 and 9af8fee have the same cells apart from comments. 9af8fee sets latch_timing and
data_driver to the pin loads that clkdrv_skew measured at tt.

## Cells 31 and 63 through real registers (cell_drive)

benches/cell_drive.sp has one dac_array with its bias chain and all 67 registers on one
dac_clkdrv, at mid-code with 4 fF of gate wire on every GP and GN. Unary cell 31 turns on while the
1 LSB cell 63 turns off at one edge, and both go back two periods later. The outputs are held at
50 mV. The least current is the smallest summed current of a cell's four switch fingers within
1.2 ns of the CK edge, against its level before the edge. The dip is how far the common node falls
below its level before the edge. Each figure is the worse of the two transitions.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| VSW (V) | 0.29 | 0.22 | 0.40 | 0.40 |
| cell 31 least current (%) | 75.0 | 85.3 | 72.8 | 61.2 |
| cell 31 common-node dip (mV) | 40.8 | 32.6 | 48.5 | 50.8 |
| cell 63 least current (%) | 88.1 | 88.1 | 85.7 | 80.4 |
| cell 63 common-node dip (mV) | 18.9 | 17.9 | 26.0 | 21.2 |
| CK to gate crossing, on / off (ps) | 148 / 150 | 229 / 234 | 237 / 241 | 112 / 113 |
| crossing voltage (mV) | 9.6 | 3.9 | 12.7 | 30.6 |

With VSW 50 mV above and below:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| cell 31 least current, +50 / -50 mV (%) | 67.0 / 83.2 | 77.2 / 90.0 | 67.3 / 78.4 | 53.6 / 69.2 |
| cell 31 dip, +50 / -50 mV (mV) | 45.5 / 36.6 | 34.8 / 30.5 | 51.9 / 45.6 | 56.6 / 45.3 |
| cell 63 least current, +50 / -50 mV (%) | 83.9 / 92.2 | 85.9 / 89.6 | 82.4 / 88.2 | 75.1 / 85.5 |
| cell 63 dip, +50 / -50 mV (mV) | 21.1 / 16.8 | 19.7 / 16.2 | 27.9 / 24.0 | 23.5 / 18.8 |
| CK to crossing, turn-on edge (ps) | 149 / 147 | 232 / 226 | 239 / 236 | 113 / 111 |

The timing moves by 3 ps at most over the 100 mV, so the drive does not depend on VSW's exact
level. The swing does: a higher VSW couples more charge into the common node as the gate falls. The
least current stays above 50 % in every case. The dip is 50.8 mV at ff_hot at the servo's level and
reaches 52 to 57 mV at ss_hot and ff_hot with VSW 50 mV high.

With 4 um pull-downs (build runs before 6aa6730, same bench) the ff_hot dip was 54.4 mV and the
least current 61.6 %, so the pull-downs went to 3 um. At ss_cold that register gave 84.9 % and
33.7 mV.

## Register timing and power (latch_timing)

Five registers are simulated, the other 62 are their pin charge. Each output carries one unary
switch side and 64 fF of gate line, with the switch common node held at 0.5 V. Thresholds on Q
are 10, 50 and 90 % of VSW. The lag is the time from the falling gate reaching 10 % of VSW (nearly
down) to the rising gate leaving 10 %, and it is negative when the rise starts earlier.

| figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_low | ff_cold_high |
|---|---|---|---|---|---|---|
| setup_taken / hold_kept / normal_taken | 0 / 1 / 1 | 0 / 1 / 1 | 0 / 1 / 1 | 1 / 1 / 1 | 0 / 1 / 1 | 1 / 1 / 1 |
| setup reached at the pin, 1 / 0 (ps) | 78 / 84 | 93 / 90 | 92 / 90 | 82 / 84 | 81 / 81 | 84 / 88 |
| hold reached at the pin, 1 / 0 (ps) | 53 / 51 | 54 / 49 | 55 / 51 | 52 / 51 | 53 / 51 | 51 / 51 |
| CK to crossing, Q rising / falling (ps) | 168 / 170 | 261 / 266 | 279 / 283 | 129 / 130 | 181 / 184 | 111 / 112 |
| crossing voltage (mV) | 24 | 12 | 36 | 59 | 51 | 25 |
| Q rise / fall, 10 to 90 % (ps) | 100 / 72 | 135 / 140 | 215 / 120 | 92 / 72 | 138 / 94 | 66 / 79 |
| lag, Q rising / falling (ps) | 9 / 10 | 37 / 37 | 9 / 9 | -20 / -20 | -16 / -16 | -4 / -4 |
| q_move_mv / q_move_same_mv | 0.93 / 0.93 | 0.69 / 0.69 | 4.16 / 1.53 | 1.22 / 1.21 | 1.11 / 1.10 | 1.06 / 1.05 |
| q_kick_mv, the new code alone | 0.018 | 0.003 | 0.009 | 0.117 | 0.062 | 0.051 |
| CK rise at the pins (ps) | 64 | 95 | 104 | 48 | 62 | 40 |
| CK-CKB skew, rising / falling CK (ps) | -2.2 / -3.4 | 1.0 / -1.2 | 3.6 / -1.1 | -0.7 / -7.9 | -1.0 / -10.4 | -2.3 / -5.8 |
| register power, D toggling every cycle (uW) | 53.8 | 39.9 | 51.2 | 75.8 | 53.1 | 60.9 |
| register power, D toggling every other cycle (uW) | 26.9 | 20.0 | 25.6 | 37.9 | 26.6 | 30.4 |
| register power, D static (uW) | < 0.3 | < 0.3 | < 0.3 | < 0.3 | < 0.3 | < 0.4 |
| VSW current, D toggling every cycle (uA) | 18.1 | 14.1 | 24.4 | 24.6 | 23.6 | 14.5 |

Register power is VDDS current plus the current drawn from VSW, both times VDDS, because the
regulator takes VSW's charge from VDDS. The static figure comes out slightly negative, a fraction of
a microamp flowing back into VSW with the bench's switch common node at 0.5 V. At tt a transition
draws 36 fC from VSW, of which the gate and line take 28 fC (97 fF at 0.29 V) and the short overlap
of Q's pull-up and pull-down the rest.

The setup edges reach the pin only 78 to 93 ps ahead, as in the earlier rounds, so the setup flag is
read at less than 100 ps. Copies of the tt and ss_hot run decks of 6aa6730 with `let tsu` raised
(build runs, not kept) give:

| setup in the deck (reached at the pin, 1 / 0) | tt | ss_hot |
|---|---|---|
| 120 ps (98 / 104 ps at tt, 112 / 108 ps at ss_hot) | 0 taken cleanly at 173 ps; the 1 resolves 806 ps after CK | neither taken |
| 150 ps (127 / 134 ps, 143 / 138 ps) | both taken, crossings 206 and 167 ps | 0 taken late (370 ps), 1 not taken |
| 200 ps (177 / 184 ps, 194 / 189 ps) | both taken, 171 and 166 ps | both taken, 362 and 279 ps, Q short of 90 % at 0.5 ns |

Note the 806 ps case at tt: a rising D that reaches x just as CK rises leaves both set stacks
partly on, and the slave then resolves slowly.

## Clock driver (clkdrv_skew)

All 67 registers, static data, unloaded outputs.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CK-CKB skew, CK rising / falling (ps) | 1.1 / -5.6 | 5.2 / -5.2 | 7.4 / -4.9 | 2.3 / -9.1 |
| CLK to CK, rising / falling (ps) | 167 / 169 | 257 / 261 | 258 / 263 | 124 / 126 |
| CK to CKD, rising / falling (ps) | 18 / 15 | 29 / 25 | 31 / 27 | 13 / 11 |
| CK rise / fall, 10 to 90 % (ps) | 64 / 61 | 88 / 87 | 96 / 96 | 51 / 53 |
| CKB fall, 10 to 90 % (ps) | 98 | 147 | 161 | 83 |
| clock driver power (mW) | 1.22 | 0.98 | 0.97 | 1.51 |
| CK / CKB pin (fF) | 7.88 / 2.18 | 7.58 / 2.10 | 7.54 / 2.09 | 8.16 / 2.26 |

## Other benches at tt

cell_charge (cells 0 and 63 to 66 of both arrays through their own registers, the other gates at
VSS or VSW) gives a gate crossing of 8.7 mV for cell 0, a mid-code glitch area of 0.025 pV s up and
0.013 pV s down (0.035 and 0.024 pV s for dac_array_eqf), output charges of -1.1 to -1.6 fC per
flip for every weight and 14 to 16 fC of gate charge per falling gate. The finger half-current
times of dac_array_eqf find no value (full_short_eqf reads 0), so that part of the bench needs
checking.

data_driver (9af8fee) puts the kit buffer's edge at a register's D pin 82 ps after the buffer input
(rise 77 ps, fall 60 ps, 10 to 90 %), and the next CK rise kicks a held D by 38 mV high and 17 mV low.

## The whole DAC at tt

A copy of 6aa6730 with `BVSW VSW VSSS` (the servo's level by temperature) in dac_top and VSW on
the dac_core instance, run with the glitch bench. Every other file is as committed.

| figure | now | CI of 2a87399 |
|---|---|---|
| glitch_pvs | 0.0511 | 0.145 |
| reverse_glitch_pvs | 0.0414 | |
| unary cell 31 least current (%) | 74.6 | 0.61 |
| cell 31 common-node dip (mV) | 43.3 | 206 |
| 1 LSB cell least current (%) | 85.9 | 5.20 |
| 1 LSB cell common-node dip (mV) | 20.9 | 90 |
| gate crossing (mV) | 7.2 | 111 |
| finger stagger, on / off (ps) | -6.6 / 9.9 | |
| t_pd (ns) | 0.433 | |

## Against the budgets

| item | budget or aim | result |
|---|---|---|
| setup | 100 ps | missed, 130 ps at tt, and at ss_hot 190 ps is taken with the crossing 280 to 360 ps after CK |
| hold | 50 ps | met at every corner |
| CK to switch crossing | 150 ps at ss_hot | missed, 237 to 283 ps at ss_hot (168 ps at tt) |
| CK-CKB skew | 10 ps | met except ff_hot_low at the falling edge (-10.4 ps) |
| least summed switch current | at least 50 % | met, 61 % worst (cell 31 at ff_hot), 54 % with VSW 50 mV high |
| common-node dip | at most 50 mV | 50.8 mV at ff_hot, otherwise met; 52 to 57 mV at ss_hot and ff_hot with VSW 50 mV high |
| switch gates between edges | a few mV | met, at most 4.2 mV (ss_hot, most of it Q's slow settling) and 0.12 mV from the new code |
| MOS a register | about 20 | 22 |
| registers' power at tt | about 1.0 mW | 1.80 mW for 67 toggling every other cycle (3.6 mW every cycle), missed |
| clock driver power at tt | 0.9 mW | 1.22 mW, missed |

The CK to crossing delay is three stages (the set stack on a 64 to 104 ps CK edge, the inverter
and the 97 fF gate) plus the lag that make-before-break needs. The VSW charge alone sets a floor
near 0.7 mW for 67 registers toggling every other cycle at tt, so the register power aim leaves
little for the register itself.

## The common-node dip at ff_hot, attempt 1: pull-downs of 2.5 um

Under the trapezoidal rule the common node of cell 31 dips 50.006 mV at ff_hot (CI of 445a652) and
50.83 mV in a reference run (runs/convergence.md), over the plan's 50 mV aim. A copy of commit
cb841d4 with XMN12 and XMN14 of dac_latch at 2.5 um in place of 3 um, with the build folders of the
CI clone of 445a652 (the same arrays), ran

    signoff sim signoff/dac.toml glitch --corner C --out build/sim_glitch_C
    signoff sim signoff/dac.toml step --corner C --out build/sim_step_C      # tt and ss_hot
    signoff sim benches/blocks.toml latch_timing --corner C --out build/sim_lt_C   # tt, ss_hot, ff_hot

beside the two-core CI run and two power-up runs; latch_timing was also run on the clone of 47daef7
(the same cells as 445a652) for the 3 um figures.

| figure | 3 um (CI of 445a652) | 2.5 um |
|---|---|---|
| cell 31 dip, tt / ss_cold / ss_hot / ff_hot (mV) | 44.5 / 33.5 / 48.9 / 50.006 | 42.9 / 32.6 / 47.0 / 47.2 |
| cell 31 least current, same corners (%) | 75.3 / 85.2 / 77.0 / 60.1 | 75.0 / 85.2 / 77.0 / 60.1 |
| 1 LSB cell dip, same corners (mV) | 21.0 / 18.3 / 24.6 / 22.4 | 20.2 / 17.7 / 23.5 / 20.9 |
| glitch, same corners (pV s) | 0.0517 / 0.0612 / 0.0751 / 0.0495 | 0.0522 / 0.0616 / 0.0760 / 0.0494 |
| peak at tt / ff_hot (mV) | 0.642 / 0.702 | 0.671 / 0.737 |
| settling up at tt / ss_hot (ns) | 1.311 / 1.688 | 1.286 / 1.682 |
| CK to crossing, rising / falling, tt (ps) | 167.9 / 169.8 | 172.4 / 174.3 |
| CK to crossing, rising / falling, ss_hot (ps) | 279.4 / 282.8 | 287.1 / 290.4 |
| CK to crossing, rising / falling, ff_hot (ps) | 128.9 / 130.1 | 132.4 / 133.6 |
| Q fall, 10 to 90 %, tt / ss_hot (ps) | 71.6 / 120.1 | 87.3 / 142.6 |

The weaker pull-down takes the dip under 50 mV at every corner, with 2.8 mV to spare at ff_hot
against the 0.8 mV by which the reference run reads above the CI figure. It costs 4 to 8 ps of CK to
crossing, whose 150 ps budget is already missed at ss_hot (cell_register_timing), and raises the
glitch peak by 5 %.

Verdict: not committed. The change trades one missed aim of the plan against another, and it needs a
whole CI run, which did not fit in the time left after the two-core run. It is the first attempt at
switch_dip_ff_hot in signoff/pending.
