# Decoupling of the macro: charge a cycle, banks, damping and area

The cell registers and the clock driver have their own supply VDDS/VSSS. The macro holds three
banks of thin-oxide NMOS capacitors (gate on the positive rail), each a bare part for the burst after
a clock edge and a part behind kit rsil resistors that damps the package modes:

| instance | between | bare | damped | damping | cell |
|---|---|---|---|---|---|
| XDECS | VDDS and VSSS | 605 pF | 1.81 nF | 1.28 ohm (6 x rsil 10 um x 9.7 um) | dac_decap_vdds |
| XDECA | VDDA and VSSA | 101 pF | 302 pF | 2.2 ohm (2 x rsil 10 um x 5 um) | dac_decap_vdda |
| XDECX | VDDA and VSSS | 101 pF | 302 pF | 2.2 ohm | dac_decap_vdda |

Every bank uses 1 um fingers, so the channel resistance that the quasi-static PSP model leaves out
stays small against the damping resistors. The package is two bond wires of 1 nH and 0.1 ohm on each
of VDDA, VSSA, VDDS and VSSS, so every pair sees a loop of 1 nH and 0.1 ohm.

## Charge a cycle

Measured on a copy of the worktree between d2561ec and c277575 with the supplies split and ideal
(no package, no banks), the step bench at tt, the currents integrated over each clock period with
`meas.supply.charge_per_period`:

    signoff sim signoff/dac.toml step --corner tt    # in the copy, i(vdda), i(vdds), i(vsss), i(vssa) saved

| supply | mean current | charge a period, steady | largest (full-scale cycle) | above the period's mean, steady / largest |
|---|---|---|---|---|
| VDDS | 4.55 mA | 7.83 pC | 20.95 pC | 5.5 pC / 14.5 pC |
| VDDA | 4.47 mA | 8.93 pC | 8.95 pC | 0.03 pC / 0.67 pC |
| VSSA | 0.34 mA | 0.68 pC | 0.68 pC | 0 / 0.01 pC |

VDDS draws 3.56 pC in one half period and 4.28 pC in the other, with a peak of 123 mA. VDDA carries
a steady current, as expected, so its banks are sized for the package modes rather than for charge.
The bare VDDS bank keeps the steady burst (5.5 pC) to about 9 mV and the full-scale cycle's burst to
about 24 mV before the damped part and the wires help.

## Kit MOS capacitor

A sg13_lv_nmos of w = 100 um, l = 2 um, ng = 10 (200 um^2 of gate), AC at 100 MHz, in a hand deck:

| corner | at 1.08 to 1.32 V | gate leakage |
|---|---|---|
| tt, 1.2 V, 27 C | 12.6 fF/um^2 | 0.45 nA/um^2 |
| ss, 1.08 V, -40 C | 12.2 fF/um^2 | 0.04 nA/um^2 |
| ss, 1.08 V, 125 C | 11.9 fF/um^2 | 0.12 nA/um^2 |
| ff, 1.32 V, 125 C | 13.0 fF/um^2 | 5.4 nA/um^2 |

At tt the density is 11.7 fF/um^2 at 0.6 V and 1.8 fF/um^2 at 0 V, so the banks only work with the
supply up. cap_cmim measured 1.50 fF/um^2 in the same deck, eight times less, which is why the banks
are MOS.

## Impedance at the die

`signoff sim signoff/dac.toml decap_z --corner tt` at commit 8c9e077 (the banks with their package,
1 A injected into each pair in turn, no circuit load):

| pair | peak | at | Q | at 500 MHz |
|---|---|---|---|---|
| VDDS-VSSS | 1.22 ohm | 151 MHz | 0.81 | 0.52 ohm |
| VDDA-VSSA | 2.44 ohm | 254 MHz | 1.05 | 1.60 ohm |
| VDDA-VSSS | 1.91 ohm | 767 MHz | 1.07 | 1.36 ohm |

The VDDA damping resistors were picked from a sweep of the same bench: 4 x 10 um x 8 um (3.2 ohm)
gave Q 0.38 and 1.56, 10 um x 4 um gave 1.33 and 0.91, and 10 um x 5 um gives the table. The VDDS
mode sits inside the 0 to 250 MHz band but with a Q below one, so it does not ring.

## Area

| bank | gate area | drawn, with 20 % for taps and spacing |
|---|---|---|
| dac_decap_vdds | 192,000 um^2 | about 230,000 um^2 |
| dac_decap_vdda, two instances | 64,000 um^2 | about 77,000 um^2 |
| rsil damping resistors | about 800 um^2 | |

The decoupling takes about 0.31 mm^2 drawn, five times the array (57,666 um^2). Its gate leakage is
about 0.11 mA at tt (0.14 mW, counted in pa_mw) and 1.4 mA at ff_hot.

## Topology runs

Step bench at tt on copies of the worktree, each from the state named, all with the package on the
supply pins. Ripple is peak to peak over the pattern after the first switching edge. The tail columns
are the largest error against the final code's steady waveform in the first, second and third period
after the full-scale up step.

| run | change | settle_ns | pre_edge_lsb | VSSA to board (mV) | VDDS-VSSS (mV) | VDDA-VSSS (mV) | tail (LSB) | CPU |
|---|---|---|---|---|---|---|---|---|
| pkg1 | split, separate grounds, no bank across domains | 4.0 | 170.6 | 457 | 25.5 | 1141 | | 315 s |
| v1 | VSSS joined to VSSA on the die | 3.88 | 68.4 | 420 | 26.3 | 11.2 | 2.6 / 1.6 / 1.0 | 248 s |
| v2 | separate grounds, XDECX (100 + 300 pF, 3.2 ohm) | 4.0 | 66.7 | 423 | 25.3 | 12.6 | 1.7 / 2.1 / 1.2 | 277 s |
| v3 | v1 with half the VDDS bank (302 pF + 906 pF, 1.6 ohm) | 4.0 | 68.5 | 418 | 45.7 | 13.3 | 2.7 / 0.8 / 0.3 | 246 s |
| w1 | v2 with a bond wire on IOUTP, IOUTN, CLK, VREF, FSADJ, 1 pF pad on each output and 0.5 pF on CLK | 3.98 | 28.8 | 177 | 25.2 | 13.0 | 3.5 / 1.8 / 0.5 | 404 s |
| x1 | w1 without the CLK pad capacitance | 4.0 | 29.1 | 178 | 25.4 | 13.6 | 2.6 / 1.2 / 0.7 | 394 s |
| y2 | x1 with 25 ohm and 2 pF from each output to VSSA | 4.0 | 21.3 | 179 | 25.4 | 14.2 | 1.9 / 1.1 / 0.5 | 408 s |
| y3 | x1 with 25 ohm and 4 pF | 4.0 | 20.5 | 180 | 25.4 | 14.4 | 1.6 / 1.1 / 0.7 | 403 s |

Without a bank across the domains (pkg1), the VDDA pair and the VDDS pair ring against each other
near 4.8 GHz through the 2 pF or so of switch-gate coupling between them, and VDDA-VSSS swings 1.1 V.
Either joining the grounds or the VDDA-VSSS bank removes that mode and holds VDDA-VSSS to 11 to 14 mV,
inside the 15 mV that the ON switch's headroom allows. We kept separate grounds with XDECX, so each
pair has its own pins.

What remains is the whole die moving against the board near 7 GHz (about 0.42 V peak to peak), because
the 2 pF loads on the board ground couple to the die through the switches while the eight supply
wires in parallel are only 0.125 nH. Bond wires on the signal pins (w1 onwards) cut that to about 0.18
V but make each output a tank of the wire and 2.5 pF on the die, into which the switch gates kick
about 0.25 V at a full-scale step. In every variant the settling misses: after the full-scale step the
output stays 1.5 to 3.5 LSB off its final waveform in the next period and about 1 LSB in the one after,
against 0.1 LSB with ideal supplies. The rails move by 2 to 4 mV (averaged over half periods) for
two periods after the full-scale cycle's extra 13 pC, and we take the tail to be that recovery through
the 150 to 250 MHz modes. Half the VDDS bank (v3) recovers faster in the second and third periods
but starts higher, so size alone does not close the gap.

The glitch at tt stays near its ideal-supply value in these copies: 0.1516 pV s for w1 (with the
slow CLK edge, 434 s CPU) and 0.1485 pV s for y2 (468 s CPU).

## Which pair's package costs the settling

Step bench at tt on copies of commit fbca932 (the circuit of 8c9e077), with one pair's four bond
wires replaced by 1 mohm so that pair is ideal:

| run | behind the package | settle_ns (up / down) | pre_edge_lsb | VDDA, VSSA to board (mV) | VDDS, VSSS to board (mV) | VDDA-VSSS (mV) | CPU |
|---|---|---|---|---|---|---|---|
| 8c9e077 | both pairs | 3.81 / 3.97 | 66.4 | 420, 425 | 406, 411 | 12.2 | 292 s |
| da | VDDA/VSSA only | 1.61 / 2.13 | 1.32 | 6.7, 7.2 | 0.1, 0.1 | 6.8 | 242 s |
| ds | VDDS/VSSS only | 4.0 / 4.0 | 7.47 | 0.04, 0.00 | 30.3, 16.3 | 16.3 | 299 s |

The register and clock driver pair is what breaks the settling: with VDDA on an ideal supply the
bounce of VDDS and VSSS alone (30 and 16 mV) leaves the output outside its 0.5 LSB band through the
whole window, while the VDDA pair behind its package costs only 0.5 ns on the down step. Both pairs
behind the package add the 7 GHz motion of the whole die.

Two more copies of fbca932 with both pairs behind the package show the direction, not a fix:

| run | change | settle_ns (up / down) | VDDS-VSSS (mV) | VDDA-VSSS (mV) | CPU |
|---|---|---|---|---|---|
| e1 | bare VDDS bank doubled to 1.21 nF (another 48,000 um^2 of gate) | 3.27 / 3.40 | 14.6 | 12.5 | 312 s |
| e2 | three VDDA-VSSS banks in place of one | 3.29 / 3.44 | 24.5 | 6.6 | 309 s |

Halving either ripple takes about 0.55 ns off the settling, far from the 2.0 ns limit, and every
further step in capacitance costs area at 12.6 fF/um^2. The register pair's edge currents, the
full-scale cycle's extra charge or the switch gates' coupling to the outputs will have to come down
as well.

## Return path of the data and clock edges

The datapath's 67 output cells and the clock buffer are on the board's ideal supplies, so the charge
of every data and clock edge into the macro returns through the macro's bond wires. Two copies of
commit ec90670 (the circuit of 8c9e077) put their returns on the die instead, each with an ideal
source from VSSS to their own supply, as a datapath sharing the die's ground would have:

    signoff sim signoff/dac.toml step --corner tt    # in each copy

| run | change | settle_ns (up / down) | pre_edge_lsb | VDDA, VSSA to board (mV) | VDDS-VSSS (mV) | CPU |
|---|---|---|---|---|---|---|
| d1 | the 67 output cells between VSSS and VSSS + vddd | 3.86 / 3.94 | 20.9 | 470, 474 | 25.1 | 334 s |
| d2 | d1, and the clock buffer between VSSS and VSSS + vdd | 3.86 / 3.92 | 20.2 | 475, 478 | 25.1 | 320 s |

The pre-edge deviation falls from 66 to 20 LSB, so about two thirds of it is the data edges' return
current through the wires, but the whole die still moves by 0.47 V against the board and the
settling is unchanged. Verdict: missed; the benches keep the datapath on the board's supply.
