* latch_timing: dac_latch setup, hold, CK-to-crossing delay, crossing voltage and power

* The other 66 registers are instantiated with static data and unloaded outputs, so CK and CKB
* carry the real pin load.

.option method=gear reltol=1e-4
.param period=2n tclk0=0.5n
.param tdr1=4.5n tdf1=4.9n tdf2=10.5n tdr2=10.9n

* supplies
VDDA vdda 0 {vdd}
VDDK vddk 0 {vdd}
VDDL vddl 0 {vdd}
VDDT vddt 0 {vdd}
VDDS vdds 0 {vdd}
VDDD vddd 0 {vddd}

* clock
VCLK clksrc 0 pulse(0 {vdd} {tclk0} 50p 50p {period/2-50p} {period})
XBCLK clk clksrc vdda 0 sg13g2_buf_4
XCD vddk 0 clk ck ckb ckd dac_clkdrv
XWCK ck 0 cparasitic c=150f
XWCKB ckb 0 cparasitic c=150f
XBCKD ckdl ckd vddd 0 sg13g2_buf_16
XWCKD ckd 0 cparasitic c=20f

* register under test, data from a kit buffer
* D rises 100 ps before edge 3 and falls 50 ps after it, so edge 3 must take a 1 and edge 4 a 0;
* the mirror image sits on edge 6. Edges 4, 5, 7 and 8 take data that settled a whole period earlier.
VDS dsrc 0 pwl(0 0 {tdr1} 0 {tdr1+50p} {vddd} {tdf1} {vddd} {tdf1+50p} 0
+ {tclk0+3*period+1.3n} 0 {tclk0+3*period+1.3n+50p} {vddd} {tdf2} {vddd} {tdf2+50p} 0
+ {tdr2} 0 {tdr2+50p} {vddd} {tclk0+6*period+1.3n} {vddd} {tclk0+6*period+1.3n+50p} 0)
XBD d dsrc vddd 0 sg13g2_buf_1
XL vddl 0 ck ckb d q qb dac_latch
XSWP sdrain qb scommon vdda sg13_lv_pmos w=24u l=0.3u ng=4
XSWN sdrain q scommon vdda sg13_lv_pmos w=24u l=0.3u ng=4
XWQB qb 0 cparasitic c=5f
XWQ q 0 cparasitic c=5f

* buffer delay replicas, each edge while CK is in the same state as the test edge it stands for
VDR drsrc 0 pwl(0 0 2.3n 0 2.35n {vddd} 5.2n {vddd} 5.25n 0)
XBDR dr drsrc vddd 0 sg13g2_buf_1
XLR vddl 0 ck ckb dr qr qbr dac_latch
VDR2 dr2src 0 pwl(0 0 5.2n 0 5.25n {vddd} 6.3n {vddd} 6.35n 0)
XBDR2 dr2 dr2src vddd 0 sg13g2_buf_1
XLR2 vddl 0 ck ckb dr2 qr2 qbr2 dac_latch

* power: data toggling every cycle, and static data
VDT dtsrc 0 pulse(0 {vddd} {tclk0+1.3n} 50p 50p {period-50p} {2*period})
XBDT dt dtsrc vddd 0 sg13g2_buf_1
XLT vddt 0 ck ckb dt qt qbt dac_latch
XSWTP sdrain qbt scommon vdda sg13_lv_pmos w=24u l=0.3u ng=4
XSWTN sdrain qt scommon vdda sg13_lv_pmos w=24u l=0.3u ng=4
XWQBT qbt 0 cparasitic c=5f
XWQT qt 0 cparasitic c=5f
XBDS ds vddd vddd 0 sg13g2_buf_1
XLS vdds 0 ck ckb ds qs qbs dac_latch
XSWSP sdrain qbs scommon vdda sg13_lv_pmos w=24u l=0.3u ng=4
XSWSN sdrain qs scommon vdda sg13_lv_pmos w=24u l=0.3u ng=4
XWQBS qbs 0 cparasitic c=5f
XWQS qs 0 cparasitic c=5f

* the other registers (63 here, with the four test copies above 67 in all)
XLO0 vdda 0 ck ckb 0 qo0 qbo0 dac_latch
XLO1 vdda 0 ck ckb vdda qo1 qbo1 dac_latch
XLO2 vdda 0 ck ckb 0 qo2 qbo2 dac_latch
XLO3 vdda 0 ck ckb vdda qo3 qbo3 dac_latch
XLO4 vdda 0 ck ckb 0 qo4 qbo4 dac_latch
XLO5 vdda 0 ck ckb vdda qo5 qbo5 dac_latch
XLO6 vdda 0 ck ckb 0 qo6 qbo6 dac_latch
XLO7 vdda 0 ck ckb vdda qo7 qbo7 dac_latch
XLO8 vdda 0 ck ckb 0 qo8 qbo8 dac_latch
XLO9 vdda 0 ck ckb vdda qo9 qbo9 dac_latch
XLO10 vdda 0 ck ckb 0 qo10 qbo10 dac_latch
XLO11 vdda 0 ck ckb vdda qo11 qbo11 dac_latch
XLO12 vdda 0 ck ckb 0 qo12 qbo12 dac_latch
XLO13 vdda 0 ck ckb vdda qo13 qbo13 dac_latch
XLO14 vdda 0 ck ckb 0 qo14 qbo14 dac_latch
XLO15 vdda 0 ck ckb vdda qo15 qbo15 dac_latch
XLO16 vdda 0 ck ckb 0 qo16 qbo16 dac_latch
XLO17 vdda 0 ck ckb vdda qo17 qbo17 dac_latch
XLO18 vdda 0 ck ckb 0 qo18 qbo18 dac_latch
XLO19 vdda 0 ck ckb vdda qo19 qbo19 dac_latch
XLO20 vdda 0 ck ckb 0 qo20 qbo20 dac_latch
XLO21 vdda 0 ck ckb vdda qo21 qbo21 dac_latch
XLO22 vdda 0 ck ckb 0 qo22 qbo22 dac_latch
XLO23 vdda 0 ck ckb vdda qo23 qbo23 dac_latch
XLO24 vdda 0 ck ckb 0 qo24 qbo24 dac_latch
XLO25 vdda 0 ck ckb vdda qo25 qbo25 dac_latch
XLO26 vdda 0 ck ckb 0 qo26 qbo26 dac_latch
XLO27 vdda 0 ck ckb vdda qo27 qbo27 dac_latch
XLO28 vdda 0 ck ckb 0 qo28 qbo28 dac_latch
XLO29 vdda 0 ck ckb vdda qo29 qbo29 dac_latch
XLO30 vdda 0 ck ckb 0 qo30 qbo30 dac_latch
XLO31 vdda 0 ck ckb vdda qo31 qbo31 dac_latch
XLO32 vdda 0 ck ckb 0 qo32 qbo32 dac_latch
XLO33 vdda 0 ck ckb vdda qo33 qbo33 dac_latch
XLO34 vdda 0 ck ckb 0 qo34 qbo34 dac_latch
XLO35 vdda 0 ck ckb vdda qo35 qbo35 dac_latch
XLO36 vdda 0 ck ckb 0 qo36 qbo36 dac_latch
XLO37 vdda 0 ck ckb vdda qo37 qbo37 dac_latch
XLO38 vdda 0 ck ckb 0 qo38 qbo38 dac_latch
XLO39 vdda 0 ck ckb vdda qo39 qbo39 dac_latch
XLO40 vdda 0 ck ckb 0 qo40 qbo40 dac_latch
XLO41 vdda 0 ck ckb vdda qo41 qbo41 dac_latch
XLO42 vdda 0 ck ckb 0 qo42 qbo42 dac_latch
XLO43 vdda 0 ck ckb vdda qo43 qbo43 dac_latch
XLO44 vdda 0 ck ckb 0 qo44 qbo44 dac_latch
XLO45 vdda 0 ck ckb vdda qo45 qbo45 dac_latch
XLO46 vdda 0 ck ckb 0 qo46 qbo46 dac_latch
XLO47 vdda 0 ck ckb vdda qo47 qbo47 dac_latch
XLO48 vdda 0 ck ckb 0 qo48 qbo48 dac_latch
XLO49 vdda 0 ck ckb vdda qo49 qbo49 dac_latch
XLO50 vdda 0 ck ckb 0 qo50 qbo50 dac_latch
XLO51 vdda 0 ck ckb vdda qo51 qbo51 dac_latch
XLO52 vdda 0 ck ckb 0 qo52 qbo52 dac_latch
XLO53 vdda 0 ck ckb vdda qo53 qbo53 dac_latch
XLO54 vdda 0 ck ckb 0 qo54 qbo54 dac_latch
XLO55 vdda 0 ck ckb vdda qo55 qbo55 dac_latch
XLO56 vdda 0 ck ckb 0 qo56 qbo56 dac_latch
XLO57 vdda 0 ck ckb vdda qo57 qbo57 dac_latch
XLO58 vdda 0 ck ckb 0 qo58 qbo58 dac_latch
XLO59 vdda 0 ck ckb vdda qo59 qbo59 dac_latch
XLO60 vdda 0 ck ckb 0 qo60 qbo60 dac_latch
XLO61 vdda 0 ck ckb vdda qo61 qbo61 dac_latch
XLO62 vdda 0 ck ckb 0 qo62 qbo62 dac_latch

* switch common node and drain, 1 ohm each so the solver does not stall at tt
VSCOM scommonv 0 0.68
RSCOM scommonv scommon 1
VSDRN sdrainv 0 0.05
RSDRN sdrainv sdrain 1

.control
* pass 1: CK edges and buffer delay
tran 1p 16.6n
let vh = 0.5*v(vdda)[0]
let vhd = 0.5*v(vddd)[0]
meas tran e3 when v(ck)=$&vh rise=3
meas tran e6 when v(ck)=$&vh rise=6
meas tran drs when v(drsrc)=$&vhd rise=1
meas tran drp when v(dr)=$&vhd rise=1
meas tran dfs when v(drsrc)=$&vhd fall=1
meas tran dfp when v(dr)=$&vhd fall=1
meas tran drs2 when v(dr2src)=$&vhd rise=1
meas tran drp2 when v(dr2)=$&vhd rise=1
meas tran dfs2 when v(dr2src)=$&vhd fall=1
meas tran dfp2 when v(dr2)=$&vhd fall=1
let t_r1 = e3-100e-12-(drp-drs)-25e-12
let t_f1 = e3+50e-12-(dfp-dfs)-25e-12
let t_f2 = e6-100e-12-(dfp2-dfs2)-25e-12
let t_r2 = e6+50e-12-(drp2-drs2)-25e-12
let buf_rise_ps = (drp-drs)*1e12
let buf_fall_ps = (dfp2-dfs2)*1e12
print buf_rise_ps buf_fall_ps
alterparam tdr1 = $&t_r1
alterparam tdf1 = $&t_f1
alterparam tdf2 = $&t_f2
alterparam tdr2 = $&t_r2
reset

* pass 2: data at the setup and hold limits
tran 1p 16.6n
let vdd_v = v(vdda)[0]
let vh = 0.5*vdd_v
let vhd = 0.5*v(vddd)[0]
let v10 = 0.1*vdd_v
let v90 = 0.9*vdd_v
let failed = 0
let e3 = -1
let e4 = -1
let e5 = -1
let e6 = -1
let e7 = -1
let e8 = -1
meas tran e3 when v(ck)=$&vh rise=3
meas tran e4 when v(ck)=$&vh rise=4
meas tran e5 when v(ck)=$&vh rise=5
meas tran e6 when v(ck)=$&vh rise=6
meas tran e7 when v(ck)=$&vh rise=7
meas tran e8 when v(ck)=$&vh rise=8
meas tran eb5 when v(ckb)=$&vh fall=5
meas tran e5f when v(ck)=$&vh fall=5
meas tran eb5r when v(ckb)=$&vh rise=5
meas tran dpr1 when v(d)=$&vhd rise=1
meas tran dpf1 when v(d)=$&vhd fall=1
meas tran dpf2 when v(d)=$&vhd fall=2
meas tran dpr2 when v(d)=$&vhd rise=3
let setup_1_ps = (e3-dpr1)*1e12
let hold_1_ps = (dpf1-e3)*1e12
let setup_0_ps = (e6-dpf2)*1e12
let hold_0_ps = (dpr2-e6)*1e12

* crossings
let x3 = -1
let x4 = -1
let x5 = -1
let x6 = -1
meas tran x3 when v(q)=v(qb) cross=1 from=$&e3
meas tran x4 when v(q)=v(qb) cross=1 from=$&e4
meas tran x5 when v(q)=v(qb) cross=1 from=$&e5
meas tran x6 when v(q)=v(qb) cross=1 from=$&e6
meas tran vx4 find v(q) at=$&x4
meas tran vx5 find v(q) at=$&x5
let ck_to_cross_rise_ps = (x5-e5)*1e12
let ck_to_cross_fall_ps = (x4-e4)*1e12
let ck_to_cross_setup_rise_ps = (x3-e3)*1e12
let ck_to_cross_setup_fall_ps = (x6-e6)*1e12
let cross_v_rise = vx5
let cross_v_fall = vx4
if x3 lt e3
  let failed = failed+1
end
if x4 lt e4
  let failed = failed+1
end
if x5 lt e5
  let failed = failed+1
end
if x6 lt e6
  let failed = failed+1
end

* edges
meas tran qr10 when v(q)=$&v10 rise=1 from=$&e5
meas tran qr90 when v(q)=$&v90 rise=1 from=$&e5
meas tran qf90 when v(q)=$&v90 fall=1 from=$&e4
meas tran qf10 when v(q)=$&v10 fall=1 from=$&e4
let q_rise_ps = (qr90-qr10)*1e12
let q_fall_ps = (qf10-qf90)*1e12
meas tran ckr10 when v(ck)=$&v10 rise=5
meas tran ckr90 when v(ck)=$&v90 rise=5
let ck_rise_ps = (ckr90-ckr10)*1e12
let ck_ckb_skew_rise_ps = (eb5-e5)*1e12
let ck_ckb_skew_fall_ps = (eb5r-e5f)*1e12

* what each edge took
let t_a3 = e3+0.6e-9
let t_a4 = e4+0.6e-9
let t_a5 = e5+0.6e-9
let t_a6 = e6+0.6e-9
let t_a7 = e7+0.6e-9
let t_a8 = e8+0.6e-9
meas tran qmin3 min v(q) from=$&t_a3 to=$&e4
meas tran qmax4 max v(q) from=$&t_a4 to=$&e5
meas tran qmin5 min v(q) from=$&t_a5 to=$&e6
meas tran qmax6 max v(q) from=$&t_a6 to=$&e7
meas tran qmin7 min v(q) from=$&t_a7 to=$&e8
meas tran qmax8 max v(q) from=$&t_a8 to=16.5n
let t_b4 = e4-20e-12
let t_b7 = e7-20e-12
meas tran qend3 find v(q) at=$&t_b4
meas tran qend6 find v(q) at=$&t_b7
let setup_taken = (qmin3 gt v90) and (qmax6 lt v10)
let setup_taken_in_period = (qend3 gt v90) and (qend6 lt v10)
let hold_kept = setup_taken_in_period and (qmax4 lt v10) and (qmin5 gt v90) and (qmin7 gt v90) and (qmax8 lt v10)

* power per register, four periods
meas tran it avg i(VDDT) from=8.5n to=16.5n
meas tran is avg i(VDDS) from=8.5n to=16.5n
let latch_power_toggle_uw = -it*vdd_v*1e6
let latch_power_static_uw = -is*vdd_v*1e6

print failed setup_taken setup_taken_in_period hold_kept setup_1_ps hold_1_ps setup_0_ps hold_0_ps
print ck_to_cross_rise_ps ck_to_cross_fall_ps ck_to_cross_setup_rise_ps ck_to_cross_setup_fall_ps
print cross_v_rise cross_v_fall q_rise_ps q_fall_ps ck_rise_ps ck_ckb_skew_rise_ps ck_ckb_skew_fall_ps
print latch_power_toggle_uw latch_power_static_uw
.endc
.end
