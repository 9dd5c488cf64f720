* cell_charge: output charge per flip of 1, 2, 4, 8 and 16 LSB cells, mid-code glitch, finger half-current times
* Cells 0 and 63 to 66 of dac_array and of dac_array_eqf are driven by their own cell registers; the
* other cells sit at the mid-code state, their gates on VSS or VSW. Each array has its own bias chain.

.param tper=2n
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VLOW gate_low 0 0
BVSW vsw 0 V = temper < 0 ? 0.22 : (temper > 75 ? 0.40 : 0.29)
VHIGH gate_high vsw 0

* bias chain of dac_array
VREF vref_src 0 0.6
RREF vref_src vref 1k
RSET fsadj 0 4.8k
CSET fsadj 0 5p
XOTA vdd 0 vref fsadj vbn vbt dac_ota
XGBIAS vdd 0 vbn fsadj vbt ibl0 ibl1 dac_gbias
XLBIAS vdd 0 ibl0 ibl1 vbp vbc dac_lbias

* bias chain of dac_array_eqf
VREF_EQF vref_eqf_src 0 0.6
RREF_EQF vref_eqf_src vref_eqf 1k
RSET_EQF fsadj_eqf 0 4.8k
CSET_EQF fsadj_eqf 0 5p
XOTA_EQF vdd 0 vref_eqf fsadj_eqf vbn_eqf vbt_eqf dac_ota
XGBIAS_EQF vdd 0 vbn_eqf fsadj_eqf vbt_eqf ibl0_eqf ibl1_eqf dac_gbias
XLBIAS_EQF vdd 0 ibl0_eqf ibl1_eqf vbp_eqf vbc_eqf dac_lbias

* clock
VCLK clk_src 0 pulse(0 {vdd} 1n 50p 50p {tper/2-50p} {tper})
XCLKBUF clk clk_src vdd 0 sg13g2_buf_4
XCLK vdd 0 clk ck ckb ckd dac_clkdrv
XCKDLOAD ckd_out ckd vddd 0 sg13g2_buf_1

* cell data, each changing 0.6 ns after the CLK edge before the one that takes it
VD63 d63_src 0 pwl(0 0 3.6n 0 3.65n {vddd} 5.6n {vddd} 5.65n 0 23.6n 0 23.65n {vddd} 27.6n {vddd} 27.65n 0 33.6n 0 33.65n {vddd})
VD64 d64_src 0 pwl(0 0 7.6n 0 7.65n {vddd} 9.6n {vddd} 9.65n 0 23.6n 0 23.65n {vddd} 27.6n {vddd} 27.65n 0 33.6n 0 33.65n {vddd})
VD65 d65_src 0 pwl(0 0 11.6n 0 11.65n {vddd} 13.6n {vddd} 13.65n 0 23.6n 0 23.65n {vddd} 27.6n {vddd} 27.65n 0 33.6n 0 33.65n {vddd})
VD66 d66_src 0 pwl(0 0 15.6n 0 15.65n {vddd} 17.6n {vddd} 17.65n 0 23.6n 0 23.65n {vddd} 27.6n {vddd} 27.65n 0 33.6n 0 33.65n {vddd})
VD0 d0_src 0 pwl(0 0 19.6n 0 19.65n {vddd} 21.6n {vddd} 21.65n 0 27.6n 0 27.65n {vddd} 33.6n {vddd} 33.65n 0)

* cell registers of the flipping cells, with sense sources for the gate charge
XBD63 d63 d63_src vddd 0 sg13g2_buf_1
XREG63 vdd 0 vsw ck ckb d63 gn63_reg gp63_reg dac_latch
VSGP63 gp63_reg gp63 0
VSGN63 gn63_reg gn63 0
XBD64 d64 d64_src vddd 0 sg13g2_buf_1
XREG64 vdd 0 vsw ck ckb d64 gn64_reg gp64_reg dac_latch
VSGP64 gp64_reg gp64 0
VSGN64 gn64_reg gn64 0
XBD65 d65 d65_src vddd 0 sg13g2_buf_1
XREG65 vdd 0 vsw ck ckb d65 gn65_reg gp65_reg dac_latch
VSGP65 gp65_reg gp65 0
VSGN65 gn65_reg gn65 0
XBD66 d66 d66_src vddd 0 sg13g2_buf_1
XREG66 vdd 0 vsw ck ckb d66 gn66_reg gp66_reg dac_latch
VSGP66 gp66_reg gp66 0
VSGN66 gn66_reg gn66 0
XBD0 d0 d0_src vddd 0 sg13g2_buf_1
XREG0 vdd 0 vsw ck ckb d0 gn0_reg gp0_reg dac_latch
VSGP0 gp0_reg gp0 0
VSGN0 gn0_reg gn0 0
XBD63_EQF d63_eqf d63_src vddd 0 sg13g2_buf_1
XREG63_EQF vdd 0 vsw ck ckb d63_eqf gn63_eqf_reg gp63_eqf_reg dac_latch
VSGP63_EQF gp63_eqf_reg gp63_eqf 0
VSGN63_EQF gn63_eqf_reg gn63_eqf 0
XBD64_EQF d64_eqf d64_src vddd 0 sg13g2_buf_1
XREG64_EQF vdd 0 vsw ck ckb d64_eqf gn64_eqf_reg gp64_eqf_reg dac_latch
VSGP64_EQF gp64_eqf_reg gp64_eqf 0
VSGN64_EQF gn64_eqf_reg gn64_eqf 0
XBD65_EQF d65_eqf d65_src vddd 0 sg13g2_buf_1
XREG65_EQF vdd 0 vsw ck ckb d65_eqf gn65_eqf_reg gp65_eqf_reg dac_latch
VSGP65_EQF gp65_eqf_reg gp65_eqf 0
VSGN65_EQF gn65_eqf_reg gn65_eqf 0
XBD66_EQF d66_eqf d66_src vddd 0 sg13g2_buf_1
XREG66_EQF vdd 0 vsw ck ckb d66_eqf gn66_eqf_reg gp66_eqf_reg dac_latch
VSGP66_EQF gp66_eqf_reg gp66_eqf 0
VSGN66_EQF gn66_eqf_reg gn66_eqf 0
XBD0_EQF d0_eqf d0_src vddd 0 sg13g2_buf_1
XREG0_EQF vdd 0 vsw ck ckb d0_eqf gn0_eqf_reg gp0_eqf_reg dac_latch
VSGP0_EQF gp0_eqf_reg gp0_eqf 0
VSGN0_EQF gn0_eqf_reg gn0_eqf 0

* the other 57 registers, static data and open outputs, so CK and CKB carry 67 register pins
XREGS0 vdd 0 vsw ck ckb 0 qs0 qbs0 dac_latch
XREGS1 vdd 0 vsw ck ckb vdd qs1 qbs1 dac_latch
XREGS2 vdd 0 vsw ck ckb 0 qs2 qbs2 dac_latch
XREGS3 vdd 0 vsw ck ckb vdd qs3 qbs3 dac_latch
XREGS4 vdd 0 vsw ck ckb 0 qs4 qbs4 dac_latch
XREGS5 vdd 0 vsw ck ckb vdd qs5 qbs5 dac_latch
XREGS6 vdd 0 vsw ck ckb 0 qs6 qbs6 dac_latch
XREGS7 vdd 0 vsw ck ckb vdd qs7 qbs7 dac_latch
XREGS8 vdd 0 vsw ck ckb 0 qs8 qbs8 dac_latch
XREGS9 vdd 0 vsw ck ckb vdd qs9 qbs9 dac_latch
XREGS10 vdd 0 vsw ck ckb 0 qs10 qbs10 dac_latch
XREGS11 vdd 0 vsw ck ckb vdd qs11 qbs11 dac_latch
XREGS12 vdd 0 vsw ck ckb 0 qs12 qbs12 dac_latch
XREGS13 vdd 0 vsw ck ckb vdd qs13 qbs13 dac_latch
XREGS14 vdd 0 vsw ck ckb 0 qs14 qbs14 dac_latch
XREGS15 vdd 0 vsw ck ckb vdd qs15 qbs15 dac_latch
XREGS16 vdd 0 vsw ck ckb 0 qs16 qbs16 dac_latch
XREGS17 vdd 0 vsw ck ckb vdd qs17 qbs17 dac_latch
XREGS18 vdd 0 vsw ck ckb 0 qs18 qbs18 dac_latch
XREGS19 vdd 0 vsw ck ckb vdd qs19 qbs19 dac_latch
XREGS20 vdd 0 vsw ck ckb 0 qs20 qbs20 dac_latch
XREGS21 vdd 0 vsw ck ckb vdd qs21 qbs21 dac_latch
XREGS22 vdd 0 vsw ck ckb 0 qs22 qbs22 dac_latch
XREGS23 vdd 0 vsw ck ckb vdd qs23 qbs23 dac_latch
XREGS24 vdd 0 vsw ck ckb 0 qs24 qbs24 dac_latch
XREGS25 vdd 0 vsw ck ckb vdd qs25 qbs25 dac_latch
XREGS26 vdd 0 vsw ck ckb 0 qs26 qbs26 dac_latch
XREGS27 vdd 0 vsw ck ckb vdd qs27 qbs27 dac_latch
XREGS28 vdd 0 vsw ck ckb 0 qs28 qbs28 dac_latch
XREGS29 vdd 0 vsw ck ckb vdd qs29 qbs29 dac_latch
XREGS30 vdd 0 vsw ck ckb 0 qs30 qbs30 dac_latch
XREGS31 vdd 0 vsw ck ckb vdd qs31 qbs31 dac_latch
XREGS32 vdd 0 vsw ck ckb 0 qs32 qbs32 dac_latch
XREGS33 vdd 0 vsw ck ckb vdd qs33 qbs33 dac_latch
XREGS34 vdd 0 vsw ck ckb 0 qs34 qbs34 dac_latch
XREGS35 vdd 0 vsw ck ckb vdd qs35 qbs35 dac_latch
XREGS36 vdd 0 vsw ck ckb 0 qs36 qbs36 dac_latch
XREGS37 vdd 0 vsw ck ckb vdd qs37 qbs37 dac_latch
XREGS38 vdd 0 vsw ck ckb 0 qs38 qbs38 dac_latch
XREGS39 vdd 0 vsw ck ckb vdd qs39 qbs39 dac_latch
XREGS40 vdd 0 vsw ck ckb 0 qs40 qbs40 dac_latch
XREGS41 vdd 0 vsw ck ckb vdd qs41 qbs41 dac_latch
XREGS42 vdd 0 vsw ck ckb 0 qs42 qbs42 dac_latch
XREGS43 vdd 0 vsw ck ckb vdd qs43 qbs43 dac_latch
XREGS44 vdd 0 vsw ck ckb 0 qs44 qbs44 dac_latch
XREGS45 vdd 0 vsw ck ckb vdd qs45 qbs45 dac_latch
XREGS46 vdd 0 vsw ck ckb 0 qs46 qbs46 dac_latch
XREGS47 vdd 0 vsw ck ckb vdd qs47 qbs47 dac_latch
XREGS48 vdd 0 vsw ck ckb 0 qs48 qbs48 dac_latch
XREGS49 vdd 0 vsw ck ckb vdd qs49 qbs49 dac_latch
XREGS50 vdd 0 vsw ck ckb 0 qs50 qbs50 dac_latch
XREGS51 vdd 0 vsw ck ckb vdd qs51 qbs51 dac_latch
XREGS52 vdd 0 vsw ck ckb 0 qs52 qbs52 dac_latch
XREGS53 vdd 0 vsw ck ckb vdd qs53 qbs53 dac_latch
XREGS54 vdd 0 vsw ck ckb 0 qs54 qbs54 dac_latch
XREGS55 vdd 0 vsw ck ckb vdd qs55 qbs55 dac_latch
XREGS56 vdd 0 vsw ck ckb 0 qs56 qbs56 dac_latch

* arrays, cells 1 to 31 on IOUTP and 32 to 62 on IOUTN
XARRAY vdd vbp vbc outp outn
+ gp0 gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gp63 gp64 gp65 gp66 gn0 gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gn63 gn64 gn65 gn66
+ dac_array
XEQF vdd vbp_eqf vbc_eqf outp_eqf outn_eqf
+ gp0_eqf gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gp63_eqf gp64_eqf gp65_eqf gp66_eqf gn0_eqf gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gn63_eqf gn64_eqf gn65_eqf gn66_eqf
+ dac_array_eqf

* loads, 25 ohm and 2 pF each
VIP outp load_p 0
RLP load_p 0 25
CLP load_p 0 2p
VIN outn load_n 0
RLN load_n 0 25
CLN load_n 0 2p
VIP_EQF outp_eqf load_p_eqf 0
RLP_EQF load_p_eqf 0 25
CLP_EQF load_p_eqf 0 2p
VIN_EQF outn_eqf load_n_eqf 0
RLN_EQF load_n_eqf 0 25
CLN_EQF load_n_eqf 0 2p

.save i(vip) i(vin) i(vip_eqf) i(vin_eqf) v(load_p) v(load_n) v(load_p_eqf) v(load_n_eqf) v(gp0) v(gn0) v(xarray.com0) i(vsgp63) i(vsgn63) i(vsgp64) i(vsgn64) i(vsgp65) i(vsgn65) i(vsgp66) i(vsgn66) i(vsgp0) i(vsgn0) @n.xarray.xmp0a.nsg13_lv_pmos[ids] @n.xarray.xmp0b.nsg13_lv_pmos[ids] @n.xeqf.xmp0a.nsg13_lv_pmos[ids] @n.xeqf.xmp0b.nsg13_lv_pmos[ids]

.control
tran 1p 41n 0 5p
let i_diff = i(vip) - i(vin)
let i_diff_eqf = i(vip_eqf) - i(vin_eqf)
let v_diff = v(load_p) - v(load_n)
let v_diff_eqf = v(load_p_eqf) - v(load_n_eqf)

* gate crossing of the unary cell as it turns on
meas tran t_cross when v(gp0)=v(gn0) cross=1 from=21n
meas tran gate_cross_v find v(gp0) at=t_cross

* charge per flip: the differential output current less an ideal step at its midpoint
* Each register kicks the gates it holds at every CK edge, so the charge of edge 1, where no cell
* flips, is taken off every flip.
meas tran idle_level avg i_diff from=2.4n to=2.9n
meas tran idle_total integ i_diff from=2.9n to=4.8n
let q_idle_fc = 1e15 * (idle_total - idle_level * 1.9e-9)
echo "q_idle_fc = $&q_idle_fc"
meas tran before_1_up avg i_diff from=4.4n to=4.9n
meas tran after_1_up avg i_diff from=6.3n to=6.8n
let mid_1_up = (before_1_up + after_1_up) / 2
meas tran step_1_up when i_diff=$&mid_1_up rise=1 from=5n
meas tran total_1_up integ i_diff from=4.9n to=6.8n
let q1_up_fc = 1e15 * (total_1_up - before_1_up * (step_1_up - 4.9e-9) - after_1_up * (6.8e-9 - step_1_up)) - q_idle_fc
echo "q1_up_fc = $&q1_up_fc"
meas tran before_1_down avg i_diff from=6.4n to=6.9n
meas tran after_1_down avg i_diff from=8.3n to=8.8n
let mid_1_down = (before_1_down + after_1_down) / 2
meas tran step_1_down when i_diff=$&mid_1_down fall=1 from=7n
meas tran total_1_down integ i_diff from=6.9n to=8.8n
let q1_down_fc = 1e15 * (total_1_down - before_1_down * (step_1_down - 6.9e-9) - after_1_down * (8.8e-9 - step_1_down)) - q_idle_fc
echo "q1_down_fc = $&q1_down_fc"
meas tran gate_fall_1 integ i(vsgp63) from=4.9n to=6n
let qgate_1_fc = -1e15 * gate_fall_1
echo "qgate_1_fc = $&qgate_1_fc"

meas tran before_2_up avg i_diff from=8.4n to=8.9n
meas tran after_2_up avg i_diff from=10.3n to=10.8n
let mid_2_up = (before_2_up + after_2_up) / 2
meas tran step_2_up when i_diff=$&mid_2_up rise=1 from=9n
meas tran total_2_up integ i_diff from=8.9n to=10.8n
let q2_up_fc = 1e15 * (total_2_up - before_2_up * (step_2_up - 8.9e-9) - after_2_up * (10.8e-9 - step_2_up)) - q_idle_fc
echo "q2_up_fc = $&q2_up_fc"
meas tran before_2_down avg i_diff from=10.4n to=10.9n
meas tran after_2_down avg i_diff from=12.3n to=12.8n
let mid_2_down = (before_2_down + after_2_down) / 2
meas tran step_2_down when i_diff=$&mid_2_down fall=1 from=11n
meas tran total_2_down integ i_diff from=10.9n to=12.8n
let q2_down_fc = 1e15 * (total_2_down - before_2_down * (step_2_down - 10.9e-9) - after_2_down * (12.8e-9 - step_2_down)) - q_idle_fc
echo "q2_down_fc = $&q2_down_fc"
meas tran gate_fall_2 integ i(vsgp64) from=8.9n to=10n
let qgate_2_fc = -1e15 * gate_fall_2
echo "qgate_2_fc = $&qgate_2_fc"

meas tran before_4_up avg i_diff from=12.4n to=12.9n
meas tran after_4_up avg i_diff from=14.3n to=14.8n
let mid_4_up = (before_4_up + after_4_up) / 2
meas tran step_4_up when i_diff=$&mid_4_up rise=1 from=13n
meas tran total_4_up integ i_diff from=12.9n to=14.8n
let q4_up_fc = 1e15 * (total_4_up - before_4_up * (step_4_up - 12.9e-9) - after_4_up * (14.8e-9 - step_4_up)) - q_idle_fc
echo "q4_up_fc = $&q4_up_fc"
meas tran before_4_down avg i_diff from=14.4n to=14.9n
meas tran after_4_down avg i_diff from=16.3n to=16.8n
let mid_4_down = (before_4_down + after_4_down) / 2
meas tran step_4_down when i_diff=$&mid_4_down fall=1 from=15n
meas tran total_4_down integ i_diff from=14.9n to=16.8n
let q4_down_fc = 1e15 * (total_4_down - before_4_down * (step_4_down - 14.9e-9) - after_4_down * (16.8e-9 - step_4_down)) - q_idle_fc
echo "q4_down_fc = $&q4_down_fc"
meas tran gate_fall_4 integ i(vsgp65) from=12.9n to=14n
let qgate_4_fc = -1e15 * gate_fall_4
echo "qgate_4_fc = $&qgate_4_fc"

meas tran before_8_up avg i_diff from=16.4n to=16.9n
meas tran after_8_up avg i_diff from=18.3n to=18.8n
let mid_8_up = (before_8_up + after_8_up) / 2
meas tran step_8_up when i_diff=$&mid_8_up rise=1 from=17n
meas tran total_8_up integ i_diff from=16.9n to=18.8n
let q8_up_fc = 1e15 * (total_8_up - before_8_up * (step_8_up - 16.9e-9) - after_8_up * (18.8e-9 - step_8_up)) - q_idle_fc
echo "q8_up_fc = $&q8_up_fc"
meas tran before_8_down avg i_diff from=18.4n to=18.9n
meas tran after_8_down avg i_diff from=20.3n to=20.8n
let mid_8_down = (before_8_down + after_8_down) / 2
meas tran step_8_down when i_diff=$&mid_8_down fall=1 from=19n
meas tran total_8_down integ i_diff from=18.9n to=20.8n
let q8_down_fc = 1e15 * (total_8_down - before_8_down * (step_8_down - 18.9e-9) - after_8_down * (20.8e-9 - step_8_down)) - q_idle_fc
echo "q8_down_fc = $&q8_down_fc"
meas tran gate_fall_8 integ i(vsgp66) from=16.9n to=18n
let qgate_8_fc = -1e15 * gate_fall_8
echo "qgate_8_fc = $&qgate_8_fc"

meas tran before_16_up avg i_diff from=20.4n to=20.9n
meas tran after_16_up avg i_diff from=22.3n to=22.8n
let mid_16_up = (before_16_up + after_16_up) / 2
meas tran step_16_up when i_diff=$&mid_16_up rise=1 from=21n
meas tran total_16_up integ i_diff from=20.9n to=22.8n
let q16_up_fc = 1e15 * (total_16_up - before_16_up * (step_16_up - 20.9e-9) - after_16_up * (22.8e-9 - step_16_up)) - q_idle_fc
echo "q16_up_fc = $&q16_up_fc"
meas tran before_16_down avg i_diff from=22.4n to=22.9n
meas tran after_16_down avg i_diff from=24.3n to=24.8n
let mid_16_down = (before_16_down + after_16_down) / 2
meas tran step_16_down when i_diff=$&mid_16_down fall=1 from=23n
meas tran total_16_down integ i_diff from=22.9n to=24.8n
let q16_down_fc = 1e15 * (total_16_down - before_16_down * (step_16_down - 22.9e-9) - after_16_down * (24.8e-9 - step_16_down)) - q_idle_fc
echo "q16_down_fc = $&q16_down_fc"
meas tran gate_fall_16 integ i(vsgp0) from=20.9n to=22n
let qgate_16_fc = -1e15 * gate_fall_16
echo "qgate_16_fc = $&qgate_16_fc"

* the same unary flip with equal fingers
meas tran idle_level_eqf avg i_diff_eqf from=2.4n to=2.9n
meas tran idle_total_eqf integ i_diff_eqf from=2.9n to=4.8n
let q_idle_eqf_fc = 1e15 * (idle_total_eqf - idle_level_eqf * 1.9e-9)
meas tran before_eqf_up avg i_diff_eqf from=20.4n to=20.9n
meas tran after_eqf_up avg i_diff_eqf from=22.3n to=22.8n
let mid_eqf_up = (before_eqf_up + after_eqf_up) / 2
meas tran step_eqf_up when i_diff_eqf=$&mid_eqf_up rise=1 from=21n
meas tran total_eqf_up integ i_diff_eqf from=20.9n to=22.8n
let q16_eqf_up_fc = 1e15 * (total_eqf_up - before_eqf_up * (step_eqf_up - 20.9e-9) - after_eqf_up * (22.8e-9 - step_eqf_up)) - q_idle_eqf_fc
echo "q16_eqf_up_fc = $&q16_eqf_up_fc"
meas tran before_eqf_down avg i_diff_eqf from=22.4n to=22.9n
meas tran after_eqf_down avg i_diff_eqf from=24.3n to=24.8n
let mid_eqf_down = (before_eqf_down + after_eqf_down) / 2
meas tran step_eqf_down when i_diff_eqf=$&mid_eqf_down fall=1 from=23n
meas tran total_eqf_down integ i_diff_eqf from=22.9n to=24.8n
let q16_eqf_down_fc = 1e15 * (total_eqf_down - before_eqf_down * (step_eqf_down - 22.9e-9) - after_eqf_down * (24.8e-9 - step_eqf_down)) - q_idle_eqf_fc
echo "q16_eqf_down_fc = $&q16_eqf_down_fc"

* binary charges against the unary cell's
let ratio_1_up = q1_up_fc * 16 / q16_up_fc
echo "ratio_1_up = $&ratio_1_up"
let ratio_1_down = q1_down_fc * 16 / q16_down_fc
echo "ratio_1_down = $&ratio_1_down"
let ratio_2_up = q2_up_fc * 8 / q16_up_fc
echo "ratio_2_up = $&ratio_2_up"
let ratio_2_down = q2_down_fc * 8 / q16_down_fc
echo "ratio_2_down = $&ratio_2_down"
let ratio_4_up = q4_up_fc * 4 / q16_up_fc
echo "ratio_4_up = $&ratio_4_up"
let ratio_4_down = q4_down_fc * 4 / q16_down_fc
echo "ratio_4_down = $&ratio_4_down"
let ratio_8_up = q8_up_fc * 2 / q16_up_fc
echo "ratio_8_up = $&ratio_8_up"
let ratio_8_down = q8_down_fc * 2 / q16_down_fc
echo "ratio_8_down = $&ratio_8_down"
let q_midcode_sum_fc = q16_up_fc + q1_down_fc + q2_down_fc + q4_down_fc + q8_down_fc
echo "q_midcode_sum_fc = $&q_midcode_sum_fc"

* finger half-current times of unary cell 0, after the CLK edges that turn it on and off
meas tran full_short avg @n.xarray.xmp0a.nsg13_lv_pmos[ids] from=22.3n to=22.8n
let half_short = full_short / 2
meas tran on_short when @n.xarray.xmp0a.nsg13_lv_pmos[ids]=$&half_short rise=1 from=21n
meas tran off_short when @n.xarray.xmp0a.nsg13_lv_pmos[ids]=$&half_short fall=1 from=23n
let t_half_on_short_ps = 1e12 * (on_short - 21e-9)
let t_half_off_short_ps = 1e12 * (off_short - 23e-9)
echo "t_half_on_short_ps = $&t_half_on_short_ps"
echo "t_half_off_short_ps = $&t_half_off_short_ps"
meas tran full_long avg @n.xarray.xmp0b.nsg13_lv_pmos[ids] from=22.3n to=22.8n
let half_long = full_long / 2
meas tran on_long when @n.xarray.xmp0b.nsg13_lv_pmos[ids]=$&half_long rise=1 from=21n
meas tran off_long when @n.xarray.xmp0b.nsg13_lv_pmos[ids]=$&half_long fall=1 from=23n
let t_half_on_long_ps = 1e12 * (on_long - 21e-9)
let t_half_off_long_ps = 1e12 * (off_long - 23e-9)
echo "t_half_on_long_ps = $&t_half_on_long_ps"
echo "t_half_off_long_ps = $&t_half_off_long_ps"
let stagger_on_ps = t_half_on_long_ps - t_half_on_short_ps
let stagger_off_ps = t_half_off_long_ps - t_half_off_short_ps
echo "stagger_on_ps = $&stagger_on_ps"
echo "stagger_off_ps = $&stagger_off_ps"
meas tran full_short_eqf avg @n.xeqf.xmp0a.nsg13_lv_pmos[ids] from=22.3n to=22.8n
let half_short_eqf = full_short_eqf / 2
meas tran on_short_eqf when @n.xeqf.xmp0a.nsg13_lv_pmos[ids]=$&half_short_eqf rise=1 from=21n
meas tran off_short_eqf when @n.xeqf.xmp0a.nsg13_lv_pmos[ids]=$&half_short_eqf fall=1 from=23n
let t_half_on_short_eqf_ps = 1e12 * (on_short_eqf - 21e-9)
let t_half_off_short_eqf_ps = 1e12 * (off_short_eqf - 23e-9)
echo "t_half_on_short_eqf_ps = $&t_half_on_short_eqf_ps"
echo "t_half_off_short_eqf_ps = $&t_half_off_short_eqf_ps"
meas tran full_long_eqf avg @n.xeqf.xmp0b.nsg13_lv_pmos[ids] from=22.3n to=22.8n
let half_long_eqf = full_long_eqf / 2
meas tran on_long_eqf when @n.xeqf.xmp0b.nsg13_lv_pmos[ids]=$&half_long_eqf rise=1 from=21n
meas tran off_long_eqf when @n.xeqf.xmp0b.nsg13_lv_pmos[ids]=$&half_long_eqf fall=1 from=23n
let t_half_on_long_eqf_ps = 1e12 * (on_long_eqf - 21e-9)
let t_half_off_long_eqf_ps = 1e12 * (off_long_eqf - 23e-9)
echo "t_half_on_long_eqf_ps = $&t_half_on_long_eqf_ps"
echo "t_half_off_long_eqf_ps = $&t_half_off_long_eqf_ps"
let stagger_on_eqf_ps = t_half_on_long_eqf_ps - t_half_on_short_eqf_ps
let stagger_off_eqf_ps = t_half_off_long_eqf_ps - t_half_off_short_eqf_ps
echo "stagger_on_eqf_ps = $&stagger_on_eqf_ps"
echo "stagger_off_eqf_ps = $&stagger_off_eqf_ps"

* common node of cell 0 while it turns on
meas tran common_idle_v avg v(xarray.com0) from=22.3n to=22.8n
meas tran common_min_v min v(xarray.com0) from=21n to=22.8n
meas tran common_max_v max v(xarray.com0) from=21n to=22.8n

* mid-code glitch, one unary flip against the four binary flips in the same edge
* The ideal step goes from the mean of the period before the edge to the mean of the second and
* third periods after it, placed at the unary cell's own midpoint delay. The impulse time runs from
* the first to the last time the error passes a tenth of its peak, and the glitch energy is half
* the peak times the impulse time.
meas tran unary_mid_up when i_diff=$&mid_16_up rise=1 from=21n
let t_pd = unary_mid_up - 21e-9
let t_pd_ps = 1e12 * t_pd
echo "t_pd_ps = $&t_pd_ps"
meas tran from_up avg v_diff from=27n to=29n
meas tran to_up avg v_diff from=31n to=35n
let error_up = v_diff - from_up - (to_up - from_up) * (time gt 29e-9 + t_pd)
let size_up = abs(error_up)
meas tran area_up integ error_up from=29n to=31n
meas tran peak_up max size_up from=29n to=31n
let tenth_up = peak_up / 10
meas tran first_up when size_up=$&tenth_up cross=1 from=29n to=31n
meas tran last_up when size_up=$&tenth_up cross=last from=29n to=31n
let mid_step_up_lsb = (to_up - from_up) / (50 * 3.906e-6)
let area_up_pvs = 1e12 * abs(area_up)
let peak_up_mv = 1e3 * peak_up
let impulse_up_ps = 1e12 * (last_up - first_up)
let energy_up_pvs = 0.5 * peak_up * (last_up - first_up) * 1e12
echo "mid_step_up_lsb = $&mid_step_up_lsb"
echo "area_up_pvs = $&area_up_pvs"
echo "peak_up_mv = $&peak_up_mv"
echo "impulse_up_ps = $&impulse_up_ps"
echo "energy_up_pvs = $&energy_up_pvs"
meas tran from_down avg v_diff from=33n to=35n
meas tran to_down avg v_diff from=37n to=41n
let error_down = v_diff - from_down - (to_down - from_down) * (time gt 35e-9 + t_pd)
let size_down = abs(error_down)
meas tran area_down integ error_down from=35n to=37n
meas tran peak_down max size_down from=35n to=37n
let tenth_down = peak_down / 10
meas tran first_down when size_down=$&tenth_down cross=1 from=35n to=37n
meas tran last_down when size_down=$&tenth_down cross=last from=35n to=37n
let mid_step_down_lsb = (to_down - from_down) / (50 * 3.906e-6)
let area_down_pvs = 1e12 * abs(area_down)
let peak_down_mv = 1e3 * peak_down
let impulse_down_ps = 1e12 * (last_down - first_down)
let energy_down_pvs = 0.5 * peak_down * (last_down - first_down) * 1e12
echo "mid_step_down_lsb = $&mid_step_down_lsb"
echo "area_down_pvs = $&area_down_pvs"
echo "peak_down_mv = $&peak_down_mv"
echo "impulse_down_ps = $&impulse_down_ps"
echo "energy_down_pvs = $&energy_down_pvs"
meas tran from_up_eqf avg v_diff_eqf from=27n to=29n
meas tran to_up_eqf avg v_diff_eqf from=31n to=35n
let error_up_eqf = v_diff_eqf - from_up_eqf - (to_up_eqf - from_up_eqf) * (time gt 29e-9 + t_pd)
let size_up_eqf = abs(error_up_eqf)
meas tran area_up_eqf integ error_up_eqf from=29n to=31n
meas tran peak_up_eqf max size_up_eqf from=29n to=31n
let tenth_up_eqf = peak_up_eqf / 10
meas tran first_up_eqf when size_up_eqf=$&tenth_up_eqf cross=1 from=29n to=31n
meas tran last_up_eqf when size_up_eqf=$&tenth_up_eqf cross=last from=29n to=31n
let mid_step_up_eqf_lsb = (to_up_eqf - from_up_eqf) / (50 * 3.906e-6)
let area_up_eqf_pvs = 1e12 * abs(area_up_eqf)
let peak_up_eqf_mv = 1e3 * peak_up_eqf
let impulse_up_eqf_ps = 1e12 * (last_up_eqf - first_up_eqf)
let energy_up_eqf_pvs = 0.5 * peak_up_eqf * (last_up_eqf - first_up_eqf) * 1e12
echo "mid_step_up_eqf_lsb = $&mid_step_up_eqf_lsb"
echo "area_up_eqf_pvs = $&area_up_eqf_pvs"
echo "peak_up_eqf_mv = $&peak_up_eqf_mv"
echo "impulse_up_eqf_ps = $&impulse_up_eqf_ps"
echo "energy_up_eqf_pvs = $&energy_up_eqf_pvs"
meas tran from_down_eqf avg v_diff_eqf from=33n to=35n
meas tran to_down_eqf avg v_diff_eqf from=37n to=41n
let error_down_eqf = v_diff_eqf - from_down_eqf - (to_down_eqf - from_down_eqf) * (time gt 35e-9 + t_pd)
let size_down_eqf = abs(error_down_eqf)
meas tran area_down_eqf integ error_down_eqf from=35n to=37n
meas tran peak_down_eqf max size_down_eqf from=35n to=37n
let tenth_down_eqf = peak_down_eqf / 10
meas tran first_down_eqf when size_down_eqf=$&tenth_down_eqf cross=1 from=35n to=37n
meas tran last_down_eqf when size_down_eqf=$&tenth_down_eqf cross=last from=35n to=37n
let mid_step_down_eqf_lsb = (to_down_eqf - from_down_eqf) / (50 * 3.906e-6)
let area_down_eqf_pvs = 1e12 * abs(area_down_eqf)
let peak_down_eqf_mv = 1e3 * peak_down_eqf
let impulse_down_eqf_ps = 1e12 * (last_down_eqf - first_down_eqf)
let energy_down_eqf_pvs = 0.5 * peak_down_eqf * (last_down_eqf - first_down_eqf) * 1e12
echo "mid_step_down_eqf_lsb = $&mid_step_down_eqf_lsb"
echo "area_down_eqf_pvs = $&area_down_eqf_pvs"
echo "peak_down_eqf_mv = $&peak_down_eqf_mv"
echo "impulse_down_eqf_ps = $&impulse_down_eqf_ps"
echo "energy_down_eqf_pvs = $&energy_down_eqf_pvs"
.endc
.end
