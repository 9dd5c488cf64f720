* clkdrv_skew: dac_clkdrv into 67 dac_latch clock inputs, skew, delays and supply power

* All 67 registers are instantiated, with static data (odd cells 1, even cells 0) and unloaded
* outputs, so CK and CKB see the real pin capacitance. CKD drives a kit buffer input and 20 fF.
* The registers hang off CK and CKB through 0 V sources, so the charge per edge gives the pin
* capacitance that latch_timing uses for the registers it does not simulate.

.option method=gear reltol=1e-4
.param period=2n tclk0=0.5n

* supplies
VDDK vddk 0 {vdd}
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
BVSW vsw 0 V = temper < 0 ? 0.22 : (temper > 75 ? 0.40 : 0.29)

* clock
VCLK clksrc 0 pulse(0 {vdd} {tclk0} 50p 50p {period/2-50p} {period})
XBCLK clk clksrc vdda 0 sg13g2_buf_4
XCD vddk 0 clk ck ckb ckd dac_clkdrv
XWCK ck 0 cparasitic c=150f
XWCKB ckb 0 cparasitic c=150f
XBCKD ckdl ckd vddd 0 sg13g2_buf_16
XWCKD ckd 0 cparasitic c=20f
VMCK ck ckp 0
VMCKB ckb ckbp 0

* cell registers
XL0 vdda 0 vsw ckp ckbp 0 q0 qb0 dac_latch
XL1 vdda 0 vsw ckp ckbp vdda q1 qb1 dac_latch
XL2 vdda 0 vsw ckp ckbp 0 q2 qb2 dac_latch
XL3 vdda 0 vsw ckp ckbp vdda q3 qb3 dac_latch
XL4 vdda 0 vsw ckp ckbp 0 q4 qb4 dac_latch
XL5 vdda 0 vsw ckp ckbp vdda q5 qb5 dac_latch
XL6 vdda 0 vsw ckp ckbp 0 q6 qb6 dac_latch
XL7 vdda 0 vsw ckp ckbp vdda q7 qb7 dac_latch
XL8 vdda 0 vsw ckp ckbp 0 q8 qb8 dac_latch
XL9 vdda 0 vsw ckp ckbp vdda q9 qb9 dac_latch
XL10 vdda 0 vsw ckp ckbp 0 q10 qb10 dac_latch
XL11 vdda 0 vsw ckp ckbp vdda q11 qb11 dac_latch
XL12 vdda 0 vsw ckp ckbp 0 q12 qb12 dac_latch
XL13 vdda 0 vsw ckp ckbp vdda q13 qb13 dac_latch
XL14 vdda 0 vsw ckp ckbp 0 q14 qb14 dac_latch
XL15 vdda 0 vsw ckp ckbp vdda q15 qb15 dac_latch
XL16 vdda 0 vsw ckp ckbp 0 q16 qb16 dac_latch
XL17 vdda 0 vsw ckp ckbp vdda q17 qb17 dac_latch
XL18 vdda 0 vsw ckp ckbp 0 q18 qb18 dac_latch
XL19 vdda 0 vsw ckp ckbp vdda q19 qb19 dac_latch
XL20 vdda 0 vsw ckp ckbp 0 q20 qb20 dac_latch
XL21 vdda 0 vsw ckp ckbp vdda q21 qb21 dac_latch
XL22 vdda 0 vsw ckp ckbp 0 q22 qb22 dac_latch
XL23 vdda 0 vsw ckp ckbp vdda q23 qb23 dac_latch
XL24 vdda 0 vsw ckp ckbp 0 q24 qb24 dac_latch
XL25 vdda 0 vsw ckp ckbp vdda q25 qb25 dac_latch
XL26 vdda 0 vsw ckp ckbp 0 q26 qb26 dac_latch
XL27 vdda 0 vsw ckp ckbp vdda q27 qb27 dac_latch
XL28 vdda 0 vsw ckp ckbp 0 q28 qb28 dac_latch
XL29 vdda 0 vsw ckp ckbp vdda q29 qb29 dac_latch
XL30 vdda 0 vsw ckp ckbp 0 q30 qb30 dac_latch
XL31 vdda 0 vsw ckp ckbp vdda q31 qb31 dac_latch
XL32 vdda 0 vsw ckp ckbp 0 q32 qb32 dac_latch
XL33 vdda 0 vsw ckp ckbp vdda q33 qb33 dac_latch
XL34 vdda 0 vsw ckp ckbp 0 q34 qb34 dac_latch
XL35 vdda 0 vsw ckp ckbp vdda q35 qb35 dac_latch
XL36 vdda 0 vsw ckp ckbp 0 q36 qb36 dac_latch
XL37 vdda 0 vsw ckp ckbp vdda q37 qb37 dac_latch
XL38 vdda 0 vsw ckp ckbp 0 q38 qb38 dac_latch
XL39 vdda 0 vsw ckp ckbp vdda q39 qb39 dac_latch
XL40 vdda 0 vsw ckp ckbp 0 q40 qb40 dac_latch
XL41 vdda 0 vsw ckp ckbp vdda q41 qb41 dac_latch
XL42 vdda 0 vsw ckp ckbp 0 q42 qb42 dac_latch
XL43 vdda 0 vsw ckp ckbp vdda q43 qb43 dac_latch
XL44 vdda 0 vsw ckp ckbp 0 q44 qb44 dac_latch
XL45 vdda 0 vsw ckp ckbp vdda q45 qb45 dac_latch
XL46 vdda 0 vsw ckp ckbp 0 q46 qb46 dac_latch
XL47 vdda 0 vsw ckp ckbp vdda q47 qb47 dac_latch
XL48 vdda 0 vsw ckp ckbp 0 q48 qb48 dac_latch
XL49 vdda 0 vsw ckp ckbp vdda q49 qb49 dac_latch
XL50 vdda 0 vsw ckp ckbp 0 q50 qb50 dac_latch
XL51 vdda 0 vsw ckp ckbp vdda q51 qb51 dac_latch
XL52 vdda 0 vsw ckp ckbp 0 q52 qb52 dac_latch
XL53 vdda 0 vsw ckp ckbp vdda q53 qb53 dac_latch
XL54 vdda 0 vsw ckp ckbp 0 q54 qb54 dac_latch
XL55 vdda 0 vsw ckp ckbp vdda q55 qb55 dac_latch
XL56 vdda 0 vsw ckp ckbp 0 q56 qb56 dac_latch
XL57 vdda 0 vsw ckp ckbp vdda q57 qb57 dac_latch
XL58 vdda 0 vsw ckp ckbp 0 q58 qb58 dac_latch
XL59 vdda 0 vsw ckp ckbp vdda q59 qb59 dac_latch
XL60 vdda 0 vsw ckp ckbp 0 q60 qb60 dac_latch
XL61 vdda 0 vsw ckp ckbp vdda q61 qb61 dac_latch
XL62 vdda 0 vsw ckp ckbp 0 q62 qb62 dac_latch
XL63 vdda 0 vsw ckp ckbp vdda q63 qb63 dac_latch
XL64 vdda 0 vsw ckp ckbp 0 q64 qb64 dac_latch
XL65 vdda 0 vsw ckp ckbp vdda q65 qb65 dac_latch
XL66 vdda 0 vsw ckp ckbp 0 q66 qb66 dac_latch

.control
tran 1p 9n
let vh = 0.5*v(vdda)[0]
let v10 = 0.1*v(vdda)[0]
let v90 = 0.9*v(vdda)[0]
let tclk_r = -1
let tck_r = -1
let tckb_f = -1
let tckd_r = -1
let tclk_f = -1
let tck_f = -1
let tckb_r = -1
let tckd_f = -1
meas tran tclk_r when v(clk)=$&vh rise=3
meas tran tck_r when v(ck)=$&vh rise=3
meas tran tckb_f when v(ckb)=$&vh fall=3
meas tran tckd_r when v(ckd)=$&vh rise=3
meas tran tclk_f when v(clk)=$&vh fall=3
meas tran tck_f when v(ck)=$&vh fall=3
meas tran tckb_r when v(ckb)=$&vh rise=3
meas tran tckd_f when v(ckd)=$&vh fall=3
meas tran ckr10 when v(ck)=$&v10 rise=3
meas tran ckr90 when v(ck)=$&v90 rise=3
meas tran ckf90 when v(ck)=$&v90 fall=3
meas tran ckf10 when v(ck)=$&v10 fall=3
meas tran ckbf90 when v(ckb)=$&v90 fall=3
meas tran ckbf10 when v(ckb)=$&v10 fall=3
meas tran ik avg i(VDDK) from=4.5n to=8.5n
meas tran qckr integ i(VMCK) from=4.5n to=5.5n
meas tran qckf integ i(VMCK) from=5.5n to=6.5n
meas tran qckbf integ i(VMCKB) from=4.5n to=5.5n
meas tran qckbr integ i(VMCKB) from=5.5n to=6.5n
let ck_pin_ff = (qckr-qckf)/2/v(vdda)[0]/67*1e15
let ckb_pin_ff = (qckbr-qckbf)/2/v(vdda)[0]/67*1e15
let failed = (tck_r lt 0) or (tckb_f lt 0) or (tckd_r lt 0) or (tck_f lt 0) or (tckb_r lt 0) or (tckd_f lt 0)
let skew_rise_ps = (tckb_f-tck_r)*1e12
let skew_fall_ps = (tckb_r-tck_f)*1e12
let ck_delay_rise_ps = (tck_r-tclk_r)*1e12
let ck_delay_fall_ps = (tck_f-tclk_f)*1e12
let ckd_delay_rise_ps = (tckd_r-tclk_r)*1e12
let ck_to_ckd_rise_ps = (tckd_r-tck_r)*1e12
let ck_to_ckd_fall_ps = (tckd_f-tck_f)*1e12
let ck_rise_ps = (ckr90-ckr10)*1e12
let ck_fall_ps = (ckf10-ckf90)*1e12
let ckb_fall_ps = (ckbf10-ckbf90)*1e12
let clkdrv_power_uw = -ik*v(vdda)[0]*1e6
print failed skew_rise_ps skew_fall_ps ck_delay_rise_ps ck_delay_fall_ps ckd_delay_rise_ps
print ck_to_ckd_rise_ps ck_to_ckd_fall_ps ck_rise_ps ck_fall_ps ckb_fall_ps clkdrv_power_uw
print ck_pin_ff ckb_pin_ff
.endc
.end
