* cell_charge: output charge per flip of 1, 2, 4, 8 and 16 LSB cells, finger half-current times
* Each tested cell flips to IOUTP and back on its own, from low-crossing PWL edges through r_gate,
* while cells 1 to 31 sit on IOUTP and 32 to 62 on IOUTN. The charge is the integral of
* i(IOUTP) - i(IOUTN) less an ideal step placed where that difference crosses its midpoint.

.param vsd_source=0.27 vsd_cascode=0.2 i_unary=62.5u
.param t_edge=40p t_late=36p r_gate=250
.option method=gear reltol=1e-4
.csparam supply={vdd}

VDD vdd 0 {vdd}
VLOW gate_low 0 0
VHIGH gate_high 0 {vdd}

* bias replica
XRS1 source_drain vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=2
XRS2 source_drain vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=2
XRS3 source_drain vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=2
XRS4 source_drain vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=2
VRS source_drain 0 {vdd-vsd_source}
IBP vbp 0 {i_unary}
FBP 0 vbp VRS 1
CBP vbp 0 1p
XRC cascode_drain vbc cascode_source vdd sg13_lv_pmos w=32u l=0.5u ng=4
VRCS cascode_source 0 {vdd-vsd_source}
VRCD cascode_drain 0 {vdd-vsd_source-vsd_cascode}
IBC vbc 0 {i_unary}
FBC 0 vbc VRCD 1
CBC vbc 0 1p
.nodeset v(vbp)={vdd-0.6} v(vbc)={vdd-vsd_source-0.6}

* gate drives
* cell 63, 1 LSB: to IOUTP at 1n, back at 3n
VGP63 gp63_src 0 pwl 0 {vdd} 1n {vdd} {1e-9+t_edge} 0 {3e-9+t_late} 0 {3e-9+t_late+t_edge} {vdd}
VGN63 gn63_src 0 pwl 0 0 {1e-9+t_late} 0 {1e-9+t_late+t_edge} {vdd} 3n {vdd} {3e-9+t_edge} 0
RGP63 gp63_src gp63 {r_gate}
RGN63 gn63_src gn63 {r_gate}
* cell 64, 2 LSB: to IOUTP at 5n, back at 7n
VGP64 gp64_src 0 pwl 0 {vdd} 5n {vdd} {5e-9+t_edge} 0 {7e-9+t_late} 0 {7e-9+t_late+t_edge} {vdd}
VGN64 gn64_src 0 pwl 0 0 {5e-9+t_late} 0 {5e-9+t_late+t_edge} {vdd} 7n {vdd} {7e-9+t_edge} 0
RGP64 gp64_src gp64 {r_gate}
RGN64 gn64_src gn64 {r_gate}
* cell 65, 4 LSB: to IOUTP at 9n, back at 11n
VGP65 gp65_src 0 pwl 0 {vdd} 9n {vdd} {9e-9+t_edge} 0 {11e-9+t_late} 0 {11e-9+t_late+t_edge} {vdd}
VGN65 gn65_src 0 pwl 0 0 {9e-9+t_late} 0 {9e-9+t_late+t_edge} {vdd} 11n {vdd} {11e-9+t_edge} 0
RGP65 gp65_src gp65 {r_gate}
RGN65 gn65_src gn65 {r_gate}
* cell 66, 8 LSB: to IOUTP at 13n, back at 15n
VGP66 gp66_src 0 pwl 0 {vdd} 13n {vdd} {13e-9+t_edge} 0 {15e-9+t_late} 0 {15e-9+t_late+t_edge} {vdd}
VGN66 gn66_src 0 pwl 0 0 {13e-9+t_late} 0 {13e-9+t_late+t_edge} {vdd} 15n {vdd} {15e-9+t_edge} 0
RGP66 gp66_src gp66 {r_gate}
RGN66 gn66_src gn66 {r_gate}
* cell 0, 16 LSB: to IOUTP at 17n, back at 19n
VGP0 gp0_src 0 pwl 0 {vdd} 17n {vdd} {17e-9+t_edge} 0 {19e-9+t_late} 0 {19e-9+t_late+t_edge} {vdd}
VGN0 gn0_src 0 pwl 0 0 {17e-9+t_late} 0 {17e-9+t_late+t_edge} {vdd} 19n {vdd} {19e-9+t_edge} 0
RGP0 gp0_src gp0 {r_gate}
RGN0 gn0_src gn0 {r_gate}
VGP0_eqf gp0_eqf_src 0 pwl 0 {vdd} 17n {vdd} {17e-9+t_edge} 0 {19e-9+t_late} 0 {19e-9+t_late+t_edge} {vdd}
VGN0_eqf gn0_eqf_src 0 pwl 0 0 {17e-9+t_late} 0 {17e-9+t_late+t_edge} {vdd} 19n {vdd} {19e-9+t_edge} 0
RGP0_eqf gp0_eqf_src gp0_eqf {r_gate}
RGN0_eqf gn0_eqf_src gn0_eqf {r_gate}

* arrays
XARRAY vdd vbp vbc outp outn gp0 gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gp63 gp64 gp65 gp66 gn0 gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gn63 gn64 gn65 gn66 dac_array

XEQF vdd vbp vbc outp_eqf outn_eqf gp0_eqf gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gn0_eqf gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low dac_array_eqf

* loads, 25 ohm and 2 pF each
VIP outp load_p 0
VIN outn load_n 0
RLP load_p 0 25
RLN load_n 0 25
CLP load_p 0 2p
CLN load_n 0 2p
VIP_EQF outp_eqf load_p_eqf 0
VIN_EQF outn_eqf load_n_eqf 0
RLPE load_p_eqf 0 25
RLNE load_n_eqf 0 25
CLPE load_p_eqf 0 2p
CLNE load_n_eqf 0 2p

.save i(VIP) i(VIN) i(VIP_EQF) i(VIN_EQF) v(gp0) v(gn0) i(VGP63) i(VGP64) i(VGP65) i(VGP66) i(VGP0) i(VGN63) i(VGN64) i(VGN65) i(VGN66) i(VGN0) v(xarray.com0) v(xeqf.com0) @n.xarray.xmp0a.nsg13_lv_pmos[ids] @n.xarray.xmp0b.nsg13_lv_pmos[ids] @n.xarray.xmn0a.nsg13_lv_pmos[ids] @n.xarray.xmn0b.nsg13_lv_pmos[ids] @n.xeqf.xmp0a.nsg13_lv_pmos[ids] @n.xeqf.xmp0b.nsg13_lv_pmos[ids] @n.xeqf.xmn0a.nsg13_lv_pmos[ids] @n.xeqf.xmn0b.nsg13_lv_pmos[ids]

.control
tran 0.5p 21n 0 5p
let i_diff = i(vip) - i(vin)

* gate crossing of the unary cell, first flip
meas tran t_cross when v(gp0)=v(gn0) cross=1 from=17e-9
meas tran gate_cross_v find v(gp0) at=t_cross
echo "gate_cross_v = $&gate_cross_v"

* charge per flip
meas tran before_1_up avg i_diff from=0.6e-9 to=0.95e-9
meas tran after_1_up avg i_diff from=2.3e-9 to=2.8e-9
let mid_1_up = (before_1_up + after_1_up) / 2
meas tran step_1_up when i_diff=$&mid_1_up rise=1 from=1e-9
meas tran total_1_up integ i_diff from=0.8e-9 to=2.6e-9
let q1_up_fc = 1e15 * (total_1_up - before_1_up * (step_1_up - 0.8e-9) - after_1_up * (2.6e-9 - step_1_up))
echo "q1_up_fc = $&q1_up_fc"
meas tran fall_1_up integ i(VGP63) from=0.8e-9 to=1.6e-9
meas tran rise_1_up integ i(VGN63) from=0.8e-9 to=1.6e-9
let qgate_fall_1_up_fc = 1e15 * fall_1_up
let qgate_rise_1_up_fc = -1e15 * rise_1_up
echo "qgate_fall_1_up_fc = $&qgate_fall_1_up_fc"
echo "qgate_rise_1_up_fc = $&qgate_rise_1_up_fc"

meas tran before_1_down avg i_diff from=2.6e-9 to=2.95e-9
meas tran after_1_down avg i_diff from=4.3e-9 to=4.8e-9
let mid_1_down = (before_1_down + after_1_down) / 2
meas tran step_1_down when i_diff=$&mid_1_down fall=1 from=3e-9
meas tran total_1_down integ i_diff from=2.8e-9 to=4.6e-9
let q1_down_fc = 1e15 * (total_1_down - before_1_down * (step_1_down - 2.8e-9) - after_1_down * (4.6e-9 - step_1_down))
echo "q1_down_fc = $&q1_down_fc"
meas tran fall_1_down integ i(VGN63) from=2.8e-9 to=3.6e-9
meas tran rise_1_down integ i(VGP63) from=2.8e-9 to=3.6e-9
let qgate_fall_1_down_fc = 1e15 * fall_1_down
let qgate_rise_1_down_fc = -1e15 * rise_1_down
echo "qgate_fall_1_down_fc = $&qgate_fall_1_down_fc"
echo "qgate_rise_1_down_fc = $&qgate_rise_1_down_fc"

meas tran before_2_up avg i_diff from=4.6e-9 to=4.95e-9
meas tran after_2_up avg i_diff from=6.3e-9 to=6.8e-9
let mid_2_up = (before_2_up + after_2_up) / 2
meas tran step_2_up when i_diff=$&mid_2_up rise=1 from=5e-9
meas tran total_2_up integ i_diff from=4.8e-9 to=6.6e-9
let q2_up_fc = 1e15 * (total_2_up - before_2_up * (step_2_up - 4.8e-9) - after_2_up * (6.6e-9 - step_2_up))
echo "q2_up_fc = $&q2_up_fc"
meas tran fall_2_up integ i(VGP64) from=4.8e-9 to=5.6e-9
meas tran rise_2_up integ i(VGN64) from=4.8e-9 to=5.6e-9
let qgate_fall_2_up_fc = 1e15 * fall_2_up
let qgate_rise_2_up_fc = -1e15 * rise_2_up
echo "qgate_fall_2_up_fc = $&qgate_fall_2_up_fc"
echo "qgate_rise_2_up_fc = $&qgate_rise_2_up_fc"

meas tran before_2_down avg i_diff from=6.6e-9 to=6.95e-9
meas tran after_2_down avg i_diff from=8.3e-9 to=8.8e-9
let mid_2_down = (before_2_down + after_2_down) / 2
meas tran step_2_down when i_diff=$&mid_2_down fall=1 from=7e-9
meas tran total_2_down integ i_diff from=6.8e-9 to=8.6e-9
let q2_down_fc = 1e15 * (total_2_down - before_2_down * (step_2_down - 6.8e-9) - after_2_down * (8.6e-9 - step_2_down))
echo "q2_down_fc = $&q2_down_fc"
meas tran fall_2_down integ i(VGN64) from=6.8e-9 to=7.6e-9
meas tran rise_2_down integ i(VGP64) from=6.8e-9 to=7.6e-9
let qgate_fall_2_down_fc = 1e15 * fall_2_down
let qgate_rise_2_down_fc = -1e15 * rise_2_down
echo "qgate_fall_2_down_fc = $&qgate_fall_2_down_fc"
echo "qgate_rise_2_down_fc = $&qgate_rise_2_down_fc"

meas tran before_4_up avg i_diff from=8.6e-9 to=8.95e-9
meas tran after_4_up avg i_diff from=10.3e-9 to=10.8e-9
let mid_4_up = (before_4_up + after_4_up) / 2
meas tran step_4_up when i_diff=$&mid_4_up rise=1 from=9e-9
meas tran total_4_up integ i_diff from=8.8e-9 to=10.6e-9
let q4_up_fc = 1e15 * (total_4_up - before_4_up * (step_4_up - 8.8e-9) - after_4_up * (10.6e-9 - step_4_up))
echo "q4_up_fc = $&q4_up_fc"
meas tran fall_4_up integ i(VGP65) from=8.8e-9 to=9.6e-9
meas tran rise_4_up integ i(VGN65) from=8.8e-9 to=9.6e-9
let qgate_fall_4_up_fc = 1e15 * fall_4_up
let qgate_rise_4_up_fc = -1e15 * rise_4_up
echo "qgate_fall_4_up_fc = $&qgate_fall_4_up_fc"
echo "qgate_rise_4_up_fc = $&qgate_rise_4_up_fc"

meas tran before_4_down avg i_diff from=10.6e-9 to=10.95e-9
meas tran after_4_down avg i_diff from=12.3e-9 to=12.8e-9
let mid_4_down = (before_4_down + after_4_down) / 2
meas tran step_4_down when i_diff=$&mid_4_down fall=1 from=11e-9
meas tran total_4_down integ i_diff from=10.8e-9 to=12.6e-9
let q4_down_fc = 1e15 * (total_4_down - before_4_down * (step_4_down - 10.8e-9) - after_4_down * (12.6e-9 - step_4_down))
echo "q4_down_fc = $&q4_down_fc"
meas tran fall_4_down integ i(VGN65) from=10.8e-9 to=11.6e-9
meas tran rise_4_down integ i(VGP65) from=10.8e-9 to=11.6e-9
let qgate_fall_4_down_fc = 1e15 * fall_4_down
let qgate_rise_4_down_fc = -1e15 * rise_4_down
echo "qgate_fall_4_down_fc = $&qgate_fall_4_down_fc"
echo "qgate_rise_4_down_fc = $&qgate_rise_4_down_fc"

meas tran before_8_up avg i_diff from=12.6e-9 to=12.95e-9
meas tran after_8_up avg i_diff from=14.3e-9 to=14.8e-9
let mid_8_up = (before_8_up + after_8_up) / 2
meas tran step_8_up when i_diff=$&mid_8_up rise=1 from=13e-9
meas tran total_8_up integ i_diff from=12.8e-9 to=14.6e-9
let q8_up_fc = 1e15 * (total_8_up - before_8_up * (step_8_up - 12.8e-9) - after_8_up * (14.6e-9 - step_8_up))
echo "q8_up_fc = $&q8_up_fc"
meas tran fall_8_up integ i(VGP66) from=12.8e-9 to=13.6e-9
meas tran rise_8_up integ i(VGN66) from=12.8e-9 to=13.6e-9
let qgate_fall_8_up_fc = 1e15 * fall_8_up
let qgate_rise_8_up_fc = -1e15 * rise_8_up
echo "qgate_fall_8_up_fc = $&qgate_fall_8_up_fc"
echo "qgate_rise_8_up_fc = $&qgate_rise_8_up_fc"

meas tran before_8_down avg i_diff from=14.6e-9 to=14.95e-9
meas tran after_8_down avg i_diff from=16.3e-9 to=16.8e-9
let mid_8_down = (before_8_down + after_8_down) / 2
meas tran step_8_down when i_diff=$&mid_8_down fall=1 from=15e-9
meas tran total_8_down integ i_diff from=14.8e-9 to=16.6e-9
let q8_down_fc = 1e15 * (total_8_down - before_8_down * (step_8_down - 14.8e-9) - after_8_down * (16.6e-9 - step_8_down))
echo "q8_down_fc = $&q8_down_fc"
meas tran fall_8_down integ i(VGN66) from=14.8e-9 to=15.6e-9
meas tran rise_8_down integ i(VGP66) from=14.8e-9 to=15.6e-9
let qgate_fall_8_down_fc = 1e15 * fall_8_down
let qgate_rise_8_down_fc = -1e15 * rise_8_down
echo "qgate_fall_8_down_fc = $&qgate_fall_8_down_fc"
echo "qgate_rise_8_down_fc = $&qgate_rise_8_down_fc"

meas tran before_16_up avg i_diff from=16.6e-9 to=16.95e-9
meas tran after_16_up avg i_diff from=18.3e-9 to=18.8e-9
let mid_16_up = (before_16_up + after_16_up) / 2
meas tran step_16_up when i_diff=$&mid_16_up rise=1 from=17e-9
meas tran total_16_up integ i_diff from=16.8e-9 to=18.6e-9
let q16_up_fc = 1e15 * (total_16_up - before_16_up * (step_16_up - 16.8e-9) - after_16_up * (18.6e-9 - step_16_up))
echo "q16_up_fc = $&q16_up_fc"
meas tran fall_16_up integ i(VGP0) from=16.8e-9 to=17.6e-9
meas tran rise_16_up integ i(VGN0) from=16.8e-9 to=17.6e-9
let qgate_fall_16_up_fc = 1e15 * fall_16_up
let qgate_rise_16_up_fc = -1e15 * rise_16_up
echo "qgate_fall_16_up_fc = $&qgate_fall_16_up_fc"
echo "qgate_rise_16_up_fc = $&qgate_rise_16_up_fc"

meas tran before_16_down avg i_diff from=18.6e-9 to=18.95e-9
meas tran after_16_down avg i_diff from=20.3e-9 to=20.8e-9
let mid_16_down = (before_16_down + after_16_down) / 2
meas tran step_16_down when i_diff=$&mid_16_down fall=1 from=19e-9
meas tran total_16_down integ i_diff from=18.8e-9 to=20.6e-9
let q16_down_fc = 1e15 * (total_16_down - before_16_down * (step_16_down - 18.8e-9) - after_16_down * (20.6e-9 - step_16_down))
echo "q16_down_fc = $&q16_down_fc"
meas tran fall_16_down integ i(VGN0) from=18.8e-9 to=19.6e-9
meas tran rise_16_down integ i(VGP0) from=18.8e-9 to=19.6e-9
let qgate_fall_16_down_fc = 1e15 * fall_16_down
let qgate_rise_16_down_fc = -1e15 * rise_16_down
echo "qgate_fall_16_down_fc = $&qgate_fall_16_down_fc"
echo "qgate_rise_16_down_fc = $&qgate_rise_16_down_fc"

* scaling against the unary cell
let ratio_1_up = q1_up_fc * 16 / q16_up_fc
let ratio_2_up = q2_up_fc * 8 / q16_up_fc
let ratio_4_up = q4_up_fc * 4 / q16_up_fc
let ratio_8_up = q8_up_fc * 2 / q16_up_fc
let ratio_1_down = q1_down_fc * 16 / q16_down_fc
let ratio_2_down = q2_down_fc * 8 / q16_down_fc
let ratio_4_down = q4_down_fc * 4 / q16_down_fc
let ratio_8_down = q8_down_fc * 2 / q16_down_fc
echo "ratio_1_up = $&ratio_1_up"
echo "ratio_2_up = $&ratio_2_up"
echo "ratio_4_up = $&ratio_4_up"
echo "ratio_8_up = $&ratio_8_up"
echo "ratio_1_down = $&ratio_1_down"
echo "ratio_2_down = $&ratio_2_down"
echo "ratio_4_down = $&ratio_4_down"
echo "ratio_8_down = $&ratio_8_down"

* unary cell of dac_array_eqf
let i_diff_eqf = i(vip_eqf) - i(vin_eqf)
meas tran before_eqf_up avg i_diff_eqf from=16.6e-9 to=16.95e-9
meas tran after_eqf_up avg i_diff_eqf from=18.3e-9 to=18.8e-9
let mid_eqf_up = (before_eqf_up + after_eqf_up) / 2
meas tran step_eqf_up when i_diff_eqf=$&mid_eqf_up rise=1 from=17e-9
meas tran total_eqf_up integ i_diff_eqf from=16.8e-9 to=18.6e-9
let q16_eqf_up_fc = 1e15 * (total_eqf_up - before_eqf_up * (step_eqf_up - 16.8e-9) - after_eqf_up * (18.6e-9 - step_eqf_up))
echo "q16_eqf_up_fc = $&q16_eqf_up_fc"
meas tran before_eqf_down avg i_diff_eqf from=18.6e-9 to=18.95e-9
meas tran after_eqf_down avg i_diff_eqf from=20.3e-9 to=20.8e-9
let mid_eqf_down = (before_eqf_down + after_eqf_down) / 2
meas tran step_eqf_down when i_diff_eqf=$&mid_eqf_down fall=1 from=19e-9
meas tran total_eqf_down integ i_diff_eqf from=18.8e-9 to=20.6e-9
let q16_eqf_down_fc = 1e15 * (total_eqf_down - before_eqf_down * (step_eqf_down - 18.8e-9) - after_eqf_down * (20.6e-9 - step_eqf_down))
echo "q16_eqf_down_fc = $&q16_eqf_down_fc"

* common node of unary cell 0 while it flips
meas tran common_min_v min v(xarray.com0) from=16.8e-9 to=19.8e-9
meas tran common_max_v max v(xarray.com0) from=16.8e-9 to=19.8e-9
meas tran common_idle_v avg v(xarray.com0) from=18.3e-9 to=18.8e-9
echo "common_idle_v = $&common_idle_v"
echo "common_min_v = $&common_min_v"
echo "common_max_v = $&common_max_v"

* mid-code residual, one unary flip against the four binary flips
let q_midcode_up_fc = q16_up_fc + q1_down_fc + q2_down_fc + q4_down_fc + q8_down_fc
let q_midcode_down_fc = q16_down_fc + q1_up_fc + q2_up_fc + q4_up_fc + q8_up_fc
echo "q_midcode_up_fc = $&q_midcode_up_fc"
echo "q_midcode_down_fc = $&q_midcode_down_fc"

* finger half-current times of unary cell 0, turning on at 17 ns and off at 19 ns
meas tran full_short avg @n.xarray.xmp0a.nsg13_lv_pmos[ids] from=18.2e-9 to=18.8e-9
let half_short = full_short / 2
meas tran at_on_short when @n.xarray.xmp0a.nsg13_lv_pmos[ids]=$&half_short rise=1 from=17e-9
let t_half_on_short_ps = 1e12 * (at_on_short - 17e-9)
echo "t_half_on_short_ps = $&t_half_on_short_ps"
meas tran full_long avg @n.xarray.xmp0b.nsg13_lv_pmos[ids] from=18.2e-9 to=18.8e-9
let half_long = full_long / 2
meas tran at_on_long when @n.xarray.xmp0b.nsg13_lv_pmos[ids]=$&half_long rise=1 from=17e-9
let t_half_on_long_ps = 1e12 * (at_on_long - 17e-9)
echo "t_half_on_long_ps = $&t_half_on_long_ps"
let stagger_on_ps = t_half_on_long_ps - t_half_on_short_ps
echo "stagger_on_ps = $&stagger_on_ps"
meas tran at_off_short when @n.xarray.xmp0a.nsg13_lv_pmos[ids]=$&half_short fall=1 from=19e-9
let t_half_off_short_ps = 1e12 * (at_off_short - 19e-9)
echo "t_half_off_short_ps = $&t_half_off_short_ps"
meas tran at_off_long when @n.xarray.xmp0b.nsg13_lv_pmos[ids]=$&half_long fall=1 from=19e-9
let t_half_off_long_ps = 1e12 * (at_off_long - 19e-9)
echo "t_half_off_long_ps = $&t_half_off_long_ps"
let stagger_off_ps = t_half_off_long_ps - t_half_off_short_ps
echo "stagger_off_ps = $&stagger_off_ps"
meas tran full_short_eqf avg @n.xeqf.xmp0a.nsg13_lv_pmos[ids] from=18.2e-9 to=18.8e-9
let half_short_eqf = full_short_eqf / 2
meas tran at_on_short_eqf when @n.xeqf.xmp0a.nsg13_lv_pmos[ids]=$&half_short_eqf rise=1 from=17e-9
let t_half_on_short_eqf_ps = 1e12 * (at_on_short_eqf - 17e-9)
echo "t_half_on_short_eqf_ps = $&t_half_on_short_eqf_ps"
meas tran full_long_eqf avg @n.xeqf.xmp0b.nsg13_lv_pmos[ids] from=18.2e-9 to=18.8e-9
let half_long_eqf = full_long_eqf / 2
meas tran at_on_long_eqf when @n.xeqf.xmp0b.nsg13_lv_pmos[ids]=$&half_long_eqf rise=1 from=17e-9
let t_half_on_long_eqf_ps = 1e12 * (at_on_long_eqf - 17e-9)
echo "t_half_on_long_eqf_ps = $&t_half_on_long_eqf_ps"
let stagger_on_eqf_ps = t_half_on_long_eqf_ps - t_half_on_short_eqf_ps
echo "stagger_on_eqf_ps = $&stagger_on_eqf_ps"
meas tran at_off_short_eqf when @n.xeqf.xmp0a.nsg13_lv_pmos[ids]=$&half_short_eqf fall=1 from=19e-9
let t_half_off_short_eqf_ps = 1e12 * (at_off_short_eqf - 19e-9)
echo "t_half_off_short_eqf_ps = $&t_half_off_short_eqf_ps"
meas tran at_off_long_eqf when @n.xeqf.xmp0b.nsg13_lv_pmos[ids]=$&half_long_eqf fall=1 from=19e-9
let t_half_off_long_eqf_ps = 1e12 * (at_off_long_eqf - 19e-9)
echo "t_half_off_long_eqf_ps = $&t_half_off_long_eqf_ps"
let stagger_off_eqf_ps = t_half_off_long_eqf_ps - t_half_off_short_eqf_ps
echo "stagger_off_eqf_ps = $&stagger_off_eqf_ps"
.endc
