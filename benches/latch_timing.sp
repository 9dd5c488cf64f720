* latch_timing: dac_latch setup, hold, CK-to-crossing delay, crossing voltage, gate lag, hold-phase movement and power

* Five registers are simulated (under test, reference, toggling every cycle, toggling every other
* cycle, static). The other 62 registers' clock pins are cparasitic loads of the charge per edge that
* clkdrv_skew measures on all 67 real registers. Each output carries one unary switch side and its
* gate line (cwire: 60 fF in the drawn array and 4 fF in dac_core).

.option method=gear reltol=1e-4
.param period=2n tclk0=0.5n
.param cpin_ck=7.9f cpin_ckb=2.2f cwire=64f dvsw=0
.param tsu1=4.7n thd1=6.9n tnew1=9.45n tsu0=12.75n thd0=14.9n tnew0=17.45n

* supplies
VDDK vddk 0 {vdd}
VDDL vddl 0 {vdd}
VDDT vddt 0 {vdd}
VDDS vdds 0 {vdd}
VDDR vddr 0 {vdd}
VDDD vddd 0 {vddd}
VDDH vddh 0 {vdd}

* switch-off level as the leak servo sets it, dvsw moves it for the sensitivity runs
BVSW vsw 0 V = {dvsw} + (temper < 0 ? 0.22 : (temper > 75 ? 0.40 : 0.29))
VSWL vsw vswl 0
VSWT vsw vswt 0
VSWH vsw vswh 0
VSWS vsw vsws 0
VSWR vsw vswr 0

* clock
VCLK clksrc 0 pulse(0 {vdd} {tclk0} 50p 50p {period/2-50p} {period})
XBCLK clk clksrc vddk 0 sg13g2_buf_4
XCD vddk 0 clk ck ckb ckd dac_clkdrv
XWCK ck 0 cparasitic c=150f
XWCKB ckb 0 cparasitic c=150f
XPCK ck 0 cparasitic c={62*cpin_ck}
XPCKB ckb 0 cparasitic c={62*cpin_ckb}
XBCKD ckdl ckd vddd 0 sg13g2_buf_16
XWCKD ckd 0 cparasitic c=20f

* register under test
* Data edges at the D pin, with CK edge k rising at e_k: a 1 at e3 - 100 ps (setup), a 0 at
* e4 + 50 ps (hold), a 1 at e5 + 0.8 ns, a 0 at e7 - 100 ps (setup), a 1 at e8 + 50 ps (hold) and a
* 0 at e9 + 0.8 ns. The last of each three comes when the datapath's slow clock-to-output brings a
* new code. The source times are corrected after a first pass for the buffer delay.
VDS dsrc 0 pwl(0 0 {tsu1} 0 {tsu1+50p} {vddd} {thd1} {vddd} {thd1+50p} 0
+ {tnew1} 0 {tnew1+50p} {vddd} {tsu0} {vddd} {tsu0+50p} 0
+ {thd0} 0 {thd0+50p} {vddd} {tnew0} {vddd} {tnew0+50p} 0)
XBD d dsrc vddd 0 sg13g2_buf_1
XWD d 0 cparasitic c=8f
XL vddl 0 vswl ck ckb d q qb dac_latch
XSWP1 ioutp qb scom scom sg13_lv_pmos w=12u l=0.14u ng=4
XSWP2 ioutp qb scom scom sg13_lv_pmos w=12u l=0.3u ng=4
XSWN1 ioutn q scom scom sg13_lv_pmos w=12u l=0.14u ng=4
XSWN2 ioutn q scom scom sg13_lv_pmos w=12u l=0.3u ng=4
XWQB qb 0 cparasitic c={cwire}
XWQ q 0 cparasitic c={cwire}

* toggling register for the power figure
VDT dtsrc 0 pulse(0 {vddd} {tclk0+0.6n} 50p 50p {period-50p} {2*period})
XBDT dt dtsrc vddd 0 sg13g2_buf_1
XLT vddt 0 vswt ck ckb dt qt qbt dac_latch
XSWTP1 ioutp qbt scom scom sg13_lv_pmos w=12u l=0.14u ng=4
XSWTP2 ioutp qbt scom scom sg13_lv_pmos w=12u l=0.3u ng=4
XSWTN1 ioutn qt scom scom sg13_lv_pmos w=12u l=0.14u ng=4
XSWTN2 ioutn qt scom scom sg13_lv_pmos w=12u l=0.3u ng=4
XWQBT qbt 0 cparasitic c={cwire}
XWQT qt 0 cparasitic c={cwire}

* register toggling every other cycle
VDH dhsrc 0 pulse(0 {vddd} {tclk0+0.6n} 50p 50p {2*period-50p} {4*period})
XBDH dh dhsrc vddd 0 sg13g2_buf_1
XLH vddh 0 vswh ck ckb dh qh qbh dac_latch
XSWHP1 ioutp qbh scom scom sg13_lv_pmos w=12u l=0.14u ng=4
XSWHP2 ioutp qbh scom scom sg13_lv_pmos w=12u l=0.3u ng=4
XSWHN1 ioutn qh scom scom sg13_lv_pmos w=12u l=0.14u ng=4
XSWHN2 ioutn qh scom scom sg13_lv_pmos w=12u l=0.3u ng=4
XWQBH qbh 0 cparasitic c={cwire}
XWQH qh 0 cparasitic c={cwire}

* static register for the static power
XBDS ds vddd vddd 0 sg13g2_buf_1
XLS vdds 0 vsws ck ckb ds qs qbs dac_latch
XSWSP1 ioutp qbs scom scom sg13_lv_pmos w=12u l=0.14u ng=4
XSWSP2 ioutp qbs scom scom sg13_lv_pmos w=12u l=0.3u ng=4
XSWSN1 ioutn qs scom scom sg13_lv_pmos w=12u l=0.14u ng=4
XSWSN2 ioutn qs scom scom sg13_lv_pmos w=12u l=0.3u ng=4
XWQBS qbs 0 cparasitic c={cwire}
XWQS qs 0 cparasitic c={cwire}

* reference register, the same data but with each new code a period later, so that it holds the
* same code with the same history while the register under test takes a new one into its master
VDR drsrc 0 pwl(0 0 {tsu1} 0 {tsu1+50p} {vddd} {thd1} {vddd} {thd1+50p} 0
+ {tnew1+period} 0 {tnew1+period+50p} {vddd} {tsu0} {vddd} {tsu0+50p} 0
+ {thd0} 0 {thd0+50p} {vddd} {tnew0+period} {vddd} {tnew0+period+50p} 0)
XBDR dr drsrc vddd 0 sg13g2_buf_1
XWDR dr 0 cparasitic c=8f
XLR vddr 0 vswr ck ckb dr qr qbr dac_latch
XSWRP1 ioutp qbr scom scom sg13_lv_pmos w=12u l=0.14u ng=4
XSWRP2 ioutp qbr scom scom sg13_lv_pmos w=12u l=0.3u ng=4
XSWRN1 ioutn qr scom scom sg13_lv_pmos w=12u l=0.14u ng=4
XSWRN2 ioutn qr scom scom sg13_lv_pmos w=12u l=0.3u ng=4
XWQBR qbr 0 cparasitic c={cwire}
XWQR qr 0 cparasitic c={cwire}

* switch common node and outputs at their operating points
VSCOM scom 0 0.5
VOUTP ioutp 0 0.05
VOUTN ioutn 0 0.05

.control
* setup and hold under test, at the D pin
let tsu = 100e-12
let thd = 50e-12
let tnew = 0.8e-9

* pass 1: CK edges and buffer delays
tran 2p 21.5n 0 10p
let vh = 0.5*v(vddl)[0]
let vhd = 0.5*v(vddd)[0]
meas tran e3 when v(ck)=$&vh rise=3
meas tran e4 when v(ck)=$&vh rise=4
meas tran e5 when v(ck)=$&vh rise=5
meas tran e7 when v(ck)=$&vh rise=7
meas tran e8 when v(ck)=$&vh rise=8
meas tran e9 when v(ck)=$&vh rise=9
meas tran s1 when v(dsrc)=$&vhd rise=1
meas tran p1 when v(d)=$&vhd rise=1
meas tran s2 when v(dsrc)=$&vhd fall=1
meas tran p2 when v(d)=$&vhd fall=1
meas tran s3 when v(dsrc)=$&vhd rise=2
meas tran p3 when v(d)=$&vhd rise=2
meas tran s4 when v(dsrc)=$&vhd fall=2
meas tran p4 when v(d)=$&vhd fall=2
meas tran s5 when v(dsrc)=$&vhd rise=3
meas tran p5 when v(d)=$&vhd rise=3
meas tran s6 when v(dsrc)=$&vhd fall=3
meas tran p6 when v(d)=$&vhd fall=3
let a1 = s1 - 25e-12 + (e3-tsu) - p1
let a2 = s2 - 25e-12 + (e4+thd) - p2
let a3 = s3 - 25e-12 + (e5+tnew) - p3
let a4 = s4 - 25e-12 + (e7-tsu) - p4
let a5 = s5 - 25e-12 + (e8+thd) - p5
let a6 = s6 - 25e-12 + (e9+tnew) - p6
alterparam tsu1 = $&a1
alterparam thd1 = $&a2
alterparam tnew1 = $&a3
alterparam tsu0 = $&a4
alterparam thd0 = $&a5
alterparam tnew0 = $&a6
reset

* pass 2: data at the setup and hold limits
tran 2p 21.5n 0 10p
let vdd_v = v(vddl)[0]
let vh = 0.5*vdd_v
let vhd = 0.5*v(vddd)[0]
let v10 = 0.1*vdd_v
let v90 = 0.9*vdd_v
let vsw_v = v(vsw)[0]
let w10 = 0.1*vsw_v
let w50 = 0.5*vsw_v
let w90 = 0.9*vsw_v

* CK edges, 50 % rising (e), 10 % rising (l) and 50 % falling (f)
let e1 = -1
let e11 = -1
let l11 = -1
let eb5 = -1
let rb5 = -1
meas tran e1 when v(ck)=$&vh rise=1
meas tran e3 when v(ck)=$&vh rise=3
meas tran e4 when v(ck)=$&vh rise=4
meas tran e5 when v(ck)=$&vh rise=5
meas tran e6 when v(ck)=$&vh rise=6
meas tran e7 when v(ck)=$&vh rise=7
meas tran e8 when v(ck)=$&vh rise=8
meas tran e9 when v(ck)=$&vh rise=9
meas tran e10 when v(ck)=$&vh rise=10
meas tran e11 when v(ck)=$&vh rise=11
meas tran l5 when v(ck)=$&v10 rise=5
meas tran l6 when v(ck)=$&v10 rise=6
meas tran l9 when v(ck)=$&v10 rise=9
meas tran l10 when v(ck)=$&v10 rise=10
meas tran l11 when v(ck)=$&v10 rise=11
meas tran h5 when v(ck)=$&v90 rise=5
meas tran f5 when v(ck)=$&vh fall=5
meas tran eb5 when v(ckb)=$&vh fall=5
meas tran rb5 when v(ckb)=$&vh rise=5
let failed = (e1 lt 0) + (e11 lt 0) + (l11 lt 0) + (eb5 lt 0) + (rb5 lt 0)

* data edges as reached at the D pin
let dr1 = -1
let df1 = -1
let dr2 = -1
let df2 = -1
let dr3 = -1
let df3 = -1
meas tran dr1 when v(d)=$&vhd rise=1
meas tran df1 when v(d)=$&vhd fall=1
meas tran dr2 when v(d)=$&vhd rise=2
meas tran df2 when v(d)=$&vhd fall=2
meas tran dr3 when v(d)=$&vhd rise=3
meas tran df3 when v(d)=$&vhd fall=3
let failed = failed + (dr1 lt 0) + (df1 lt 0) + (dr2 lt 0) + (df2 lt 0) + (dr3 lt 0) + (df3 lt 0)
let setup_1_ps = (e3-dr1)*1e12
let hold_1_ps = (df1-e4)*1e12
let setup_0_ps = (e7-df2)*1e12
let hold_0_ps = (dr3-e8)*1e12

* crossings after each edge that moves Q, as CK to crossing and the voltage there
let x3 = -1
let x5 = -1
let x6 = -1
let x7 = -1
let x9 = -1
let x10 = -1
meas tran x3 when v(q)=v(qb) cross=1 from=$&e3
meas tran x5 when v(q)=v(qb) cross=1 from=$&e5
meas tran x6 when v(q)=v(qb) cross=1 from=$&e6
meas tran x7 when v(q)=v(qb) cross=1 from=$&e7
meas tran x9 when v(q)=v(qb) cross=1 from=$&e9
meas tran x10 when v(q)=v(qb) cross=1 from=$&e10
let failed = failed + (x3 lt 0) + (x5 lt 0) + (x6 lt 0) + (x7 lt 0) + (x9 lt 0) + (x10 lt 0)
meas tran vx5 find v(q) at=$&x5
meas tran vx6 find v(q) at=$&x6
let ck_to_cross_rise_ps = (x6-e6)*1e12
let ck_to_cross_fall_ps = (x5-e5)*1e12
let ck_to_cross_ps = 0.5*(ck_to_cross_rise_ps+ck_to_cross_fall_ps+abs(ck_to_cross_rise_ps-ck_to_cross_fall_ps))
let ck_to_cross_setup_rise_ps = (x3-e3)*1e12
let ck_to_cross_setup_fall_ps = (x7-e7)*1e12
let cross_rise_v = vx6
let cross_fall_v = vx5
let cross_v = 0.5*(vx5+vx6+abs(vx5-vx6))

* Q edges, 10 to 90 % of VSW, and CK at the pins
meas tran qr10 when v(q)=$&w10 rise=1 from=$&e6
meas tran qr90 when v(q)=$&w90 rise=1 from=$&e6
meas tran qf90 when v(q)=$&w90 fall=1 from=$&e5
meas tran qf10 when v(q)=$&w10 fall=1 from=$&e5
let q_rise_ps = (qr90-qr10)*1e12
let q_fall_ps = (qf10-qf90)*1e12

* make-before-break: the rising gate leaves 10 % after the falling gate is through 50 % and 90 %
meas tran qbf50 when v(qb)=$&w50 fall=1 from=$&e6
meas tran qbf90 when v(qb)=$&w10 fall=1 from=$&e6
meas tran qbr10 when v(qb)=$&w10 rise=1 from=$&e5
meas tran qf50 when v(q)=$&w50 fall=1 from=$&e5
meas tran qf90b when v(q)=$&w10 fall=1 from=$&e5
let lag_rise_ps = (qr10-qbf50)*1e12
let lag_fall_ps = (qbr10-qf50)*1e12
let lag_rise_full_ps = (qr10-qbf90)*1e12
let lag_fall_full_ps = (qbr10-qf90b)*1e12
let lag_ps = 0.5*(lag_rise_ps+lag_fall_ps-abs(lag_rise_ps-lag_fall_ps))
let ck_rise_ps = (h5-l5)*1e12
let ck_ckb_skew_rise_ps = (eb5-e5)*1e12
let ck_ckb_skew_fall_ps = (rb5-f5)*1e12

* flags
* setup_taken: Q is past 90 % of its new level (0 or VSW) 0.5 ns after edge 3 (a 1 that reached D 100 ps
* before it) and after edge 7 (a 0 that reached D 100 ps before it).
* hold_kept: Q stays past 90 % of the old level from 0.5 ns after edge 4 to the next CK rise, although
* D changed 50 ps after edge 4, and likewise after edge 8.
* normal_taken: edges 5, 6, 9 and 10 take data that has been at D for 1.3 ns or more.
let t3a = e3+0.5e-9
let t7a = e7+0.5e-9
meas tran q3a find v(q) at=$&t3a
meas tran q7a find v(q) at=$&t7a
let t4a = e4+0.5e-9
let t8a = e8+0.5e-9
meas tran q4min min v(q) from=$&t4a to=$&l5
meas tran q8max max v(q) from=$&t8a to=$&l9
let t5a = e5+0.5e-9
let t6a = e6+0.5e-9
let t9a = e9+0.5e-9
let t10a = e10+0.5e-9
meas tran q5a find v(q) at=$&t5a
meas tran q6a find v(q) at=$&t6a
meas tran q9a find v(q) at=$&t9a
meas tran q10a find v(q) at=$&t10a
let setup_taken = (q3a gt w90) and (q7a lt w10)
let hold_kept = (q4min gt w90) and (q8max lt w10)
let normal_taken = (q5a lt w10) and (q6a gt w90) and (q9a gt w90) and (q10a lt w10)

* hold-phase movement
* q_move_mv is the largest peak-to-peak excursion of Q or QB from 0.7 ns after an edge to the 10 %
* point of the next CK rise, in the two periods in which the register holds its code while a new one
* reaches D and the master takes it at the falling CK edge (after edge 5, Q = 0, and edge 9, Q = 1).
* It includes the falling CK edge. q_move_same_mv is the same from 0.8 ns after edge 10, where the
* code does not change. q_kick_mv is the largest difference over the first two windows between Q or
* QB and the same output of the reference register, so it is the movement that the new code alone
* causes, with the clock feedthrough taken out.
let w5 = e5+0.7e-9
let w9 = e9+0.7e-9
let w10 = e10+0.8e-9
meas tran qa5 pp v(q) from=$&w5 to=$&l6
meas tran qb5 pp v(qb) from=$&w5 to=$&l6
meas tran qa9 pp v(q) from=$&w9 to=$&l10
meas tran qb9 pp v(qb) from=$&w9 to=$&l10
meas tran qa10 pp v(q) from=$&w10 to=$&l11
meas tran qb10 pp v(qb) from=$&w10 to=$&l11
let dq5 = v(q) - v(qr)
let dqb5 = v(qb) - v(qbr)
let dq9 = v(q) - v(qr)
let dqb9 = v(qb) - v(qbr)
meas tran ka5 pp dq5 from=$&w5 to=$&l6
meas tran kb5 pp dqb5 from=$&w5 to=$&l6
meas tran ka9 pp dq9 from=$&w9 to=$&l10
meas tran kb9 pp dqb9 from=$&w9 to=$&l10
let moves = vector(4)
let moves[0] = qa5
let moves[1] = qb5
let moves[2] = qa9
let moves[3] = qb9
let q_move_mv = 1e3*vecmax(moves)
let q_move_same_mv = 1e3*0.5*(qa10+qb10+abs(qa10-qb10))
let kicks = vector(4)
let kicks[0] = ka5
let kicks[1] = kb5
let kicks[2] = ka9
let kicks[3] = kb9
let q_kick_mv = 1e3*vecmax(kicks)

* power over four periods, D toggling every cycle, every other cycle and static at 1
* The charge drawn from VSW comes from VDDS through the regulator, so it counts at VDD.
meas tran it avg i(VDDT) from=$&e4 to=$&e8
meas tran ih avg i(VDDH) from=$&e4 to=$&e8
meas tran is avg i(VDDS) from=$&e4 to=$&e8
meas tran iwt avg i(VSWT) from=$&e4 to=$&e8
meas tran iwh avg i(VSWH) from=$&e4 to=$&e8
meas tran iws avg i(VSWS) from=$&e4 to=$&e8
let latch_power_toggle_uw = (-it+iwt)*vdd_v*1e6
let latch_power_other_uw = (-ih+iwh)*vdd_v*1e6
let latch_power_static_uw = (-is+iws)*vdd_v*1e6
let vsw_toggle_ua = iwt*1e6

print failed setup_taken hold_kept normal_taken
print setup_1_ps hold_1_ps setup_0_ps hold_0_ps
print ck_to_cross_ps ck_to_cross_rise_ps ck_to_cross_fall_ps ck_to_cross_setup_rise_ps ck_to_cross_setup_fall_ps
print cross_v cross_rise_v cross_fall_v q_rise_ps q_fall_ps
print q_move_mv q_move_same_mv q_kick_mv
print ck_rise_ps ck_ckb_skew_rise_ps ck_ckb_skew_fall_ps
print lag_ps lag_rise_ps lag_fall_ps lag_rise_full_ps lag_fall_full_ps vsw_v
print latch_power_toggle_uw latch_power_other_uw latch_power_static_uw vsw_toggle_ua
.endc
.end
