* whole-DAC bench environment below the board supplies: package, reference, set resistor, clock, datapath, data drivers, load

.param rset=4.8k

* package: two bond wires for each supply and ground pin of the macro, each 1 nH and 0.1 ohm, from
* the board's planes. Node 0 is the board ground, to which the loads, the set resistor and the
* reference return. VDDD stays ideal because the datapath sits elsewhere on the chip.
RWVDDA1 vdda_board wvdda1 0.1
LWVDDA1 wvdda1 vdda 1n
RWVDDA2 vdda_board wvdda2 0.1
LWVDDA2 wvdda2 vdda 1n
RWVSSA1 0 wvssa1 0.1
LWVSSA1 wvssa1 vssa 1n
RWVSSA2 0 wvssa2 0.1
LWVSSA2 wvssa2 vssa 1n
RWVDDS1 vdds_board wvdds1 0.1
LWVDDS1 wvdds1 vdds 1n
RWVDDS2 vdds_board wvdds2 0.1
LWVDDS2 wvdds2 vdds 1n
RWVSSS1 0 wvsss1 0.1
LWVSSS1 wvsss1 vsss 1n
RWVSSS2 0 wvsss2 0.1
LWVSSS2 wvsss2 vsss 1n

* bench reference and off-chip set resistor with pin and board capacitance
RREF vref_src vref 1k
RSET fsadj 0 {rset}
CSET fsadj 0 5p

* clock: 50 ps edges into a kit buffer, which stands for the driver outside the macro and has its
* own supply on the board
VCLK clk_src 0 pulse(0 {vdd} 1n 50p 50p {tper/2-50p} {tper})
XCLKBUF clk clk_src clk_supply 0 sg13g2_buf_4

* load: 50 ohm double termination and 2 pF of pad, ESD and package per side
RLOADP ioutp 0 25
CLOADP ioutp 0 2p
RLOADN ioutn 0 25
CLOADN ioutn 0 2p

XDUT vdda vssa vdds vsss clk vref fsadj ioutp ioutn ckd t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18
+ t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 b0 b1 b2 b3
+ dac_top

* datapath clock tree root on CKD
XCKDROOT ckd_tree ckd vddd 0 sg13g2_buf_16
XCWCKD ckd 0 cparasitic c=20f
XCWCKT ckd_tree 0 cparasitic c=100f

* Datapath flop clock-to-Q at the corner's supply, from the kit Liberty at 23 fF (fast, typical,
* slow). It is the d_cosim output delay; the output cells below are simulated.
.param tcq={vddd < 1.14 ? 530p : (vddd < 1.26 ? 360p : 240p)}

* datapath in Icarus, clocked by the tree root
ACKD [ckd_tree] [ckd_dig] clock_bridge
.model clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
ADATAPATH [ckd_dig] [ t62_dig t61_dig t60_dig t59_dig t58_dig t57_dig t56_dig t55_dig t54_dig t53_dig t52_dig
+ t51_dig t50_dig t49_dig t48_dig t47_dig t46_dig t45_dig t44_dig t43_dig t42_dig t41_dig t40_dig t39_dig
+ t38_dig t37_dig t36_dig t35_dig t34_dig t33_dig t32_dig t31_dig t30_dig t29_dig t28_dig t27_dig t26_dig
+ t25_dig t24_dig t23_dig t22_dig t21_dig t20_dig t19_dig t18_dig t17_dig t16_dig t15_dig t14_dig t13_dig
+ t12_dig t11_dig t10_dig t9_dig t8_dig t7_dig t6_dig t5_dig t4_dig t3_dig t2_dig t1_dig t0_dig b3_dig b2_dig
+ b1_dig b0_dig
+ ] null stimulus
ADRIVE [ t62_dig t61_dig t60_dig t59_dig t58_dig t57_dig t56_dig t55_dig t54_dig t53_dig t52_dig t51_dig
+ t50_dig t49_dig t48_dig t47_dig t46_dig t45_dig t44_dig t43_dig t42_dig t41_dig t40_dig t39_dig t38_dig
+ t37_dig t36_dig t35_dig t34_dig t33_dig t32_dig t31_dig t30_dig t29_dig t28_dig t27_dig t26_dig t25_dig
+ t24_dig t23_dig t22_dig t21_dig t20_dig t19_dig t18_dig t17_dig t16_dig t15_dig t14_dig t13_dig t12_dig
+ t11_dig t10_dig t9_dig t8_dig t7_dig t6_dig t5_dig t4_dig t3_dig t2_dig t1_dig t0_dig b3_dig b2_dig b1_dig
+ b0_dig
+ ] [ t62_drv t61_drv t60_drv t59_drv t58_drv t57_drv t56_drv t55_drv t54_drv t53_drv t52_drv t51_drv t50_drv
+ t49_drv t48_drv t47_drv t46_drv t45_drv t44_drv t43_drv t42_drv t41_drv t40_drv t39_drv t38_drv t37_drv
+ t36_drv t35_drv t34_drv t33_drv t32_drv t31_drv t30_drv t29_drv t28_drv t27_drv t26_drv t25_drv t24_drv
+ t23_drv t22_drv t21_drv t20_drv t19_drv t18_drv t17_drv t16_drv t15_drv t14_drv t13_drv t12_drv t11_drv
+ t10_drv t9_drv t8_drv t7_drv t6_drv t5_drv t4_drv t3_drv t2_drv t1_drv t0_drv b3_drv b2_drv b1_drv b0_drv
+ ] data_bridge
.model data_bridge dac_bridge out_low=0 out_high={vddd} t_rise=60p t_fall=60p out_undef=0

* datapath output cells on VDDD
XDRVT0 t0 t0_drv vddd 0 sg13g2_buf_1
XDRVT1 t1 t1_drv vddd 0 sg13g2_buf_1
XDRVT2 t2 t2_drv vddd 0 sg13g2_buf_1
XDRVT3 t3 t3_drv vddd 0 sg13g2_buf_1
XDRVT4 t4 t4_drv vddd 0 sg13g2_buf_1
XDRVT5 t5 t5_drv vddd 0 sg13g2_buf_1
XDRVT6 t6 t6_drv vddd 0 sg13g2_buf_1
XDRVT7 t7 t7_drv vddd 0 sg13g2_buf_1
XDRVT8 t8 t8_drv vddd 0 sg13g2_buf_1
XDRVT9 t9 t9_drv vddd 0 sg13g2_buf_1
XDRVT10 t10 t10_drv vddd 0 sg13g2_buf_1
XDRVT11 t11 t11_drv vddd 0 sg13g2_buf_1
XDRVT12 t12 t12_drv vddd 0 sg13g2_buf_1
XDRVT13 t13 t13_drv vddd 0 sg13g2_buf_1
XDRVT14 t14 t14_drv vddd 0 sg13g2_buf_1
XDRVT15 t15 t15_drv vddd 0 sg13g2_buf_1
XDRVT16 t16 t16_drv vddd 0 sg13g2_buf_1
XDRVT17 t17 t17_drv vddd 0 sg13g2_buf_1
XDRVT18 t18 t18_drv vddd 0 sg13g2_buf_1
XDRVT19 t19 t19_drv vddd 0 sg13g2_buf_1
XDRVT20 t20 t20_drv vddd 0 sg13g2_buf_1
XDRVT21 t21 t21_drv vddd 0 sg13g2_buf_1
XDRVT22 t22 t22_drv vddd 0 sg13g2_buf_1
XDRVT23 t23 t23_drv vddd 0 sg13g2_buf_1
XDRVT24 t24 t24_drv vddd 0 sg13g2_buf_1
XDRVT25 t25 t25_drv vddd 0 sg13g2_buf_1
XDRVT26 t26 t26_drv vddd 0 sg13g2_buf_1
XDRVT27 t27 t27_drv vddd 0 sg13g2_buf_1
XDRVT28 t28 t28_drv vddd 0 sg13g2_buf_1
XDRVT29 t29 t29_drv vddd 0 sg13g2_buf_1
XDRVT30 t30 t30_drv vddd 0 sg13g2_buf_1
XDRVT31 t31 t31_drv vddd 0 sg13g2_buf_1
XDRVT32 t32 t32_drv vddd 0 sg13g2_buf_1
XDRVT33 t33 t33_drv vddd 0 sg13g2_buf_1
XDRVT34 t34 t34_drv vddd 0 sg13g2_buf_1
XDRVT35 t35 t35_drv vddd 0 sg13g2_buf_1
XDRVT36 t36 t36_drv vddd 0 sg13g2_buf_1
XDRVT37 t37 t37_drv vddd 0 sg13g2_buf_1
XDRVT38 t38 t38_drv vddd 0 sg13g2_buf_1
XDRVT39 t39 t39_drv vddd 0 sg13g2_buf_1
XDRVT40 t40 t40_drv vddd 0 sg13g2_buf_1
XDRVT41 t41 t41_drv vddd 0 sg13g2_buf_1
XDRVT42 t42 t42_drv vddd 0 sg13g2_buf_1
XDRVT43 t43 t43_drv vddd 0 sg13g2_buf_1
XDRVT44 t44 t44_drv vddd 0 sg13g2_buf_1
XDRVT45 t45 t45_drv vddd 0 sg13g2_buf_1
XDRVT46 t46 t46_drv vddd 0 sg13g2_buf_1
XDRVT47 t47 t47_drv vddd 0 sg13g2_buf_1
XDRVT48 t48 t48_drv vddd 0 sg13g2_buf_1
XDRVT49 t49 t49_drv vddd 0 sg13g2_buf_1
XDRVT50 t50 t50_drv vddd 0 sg13g2_buf_1
XDRVT51 t51 t51_drv vddd 0 sg13g2_buf_1
XDRVT52 t52 t52_drv vddd 0 sg13g2_buf_1
XDRVT53 t53 t53_drv vddd 0 sg13g2_buf_1
XDRVT54 t54 t54_drv vddd 0 sg13g2_buf_1
XDRVT55 t55 t55_drv vddd 0 sg13g2_buf_1
XDRVT56 t56 t56_drv vddd 0 sg13g2_buf_1
XDRVT57 t57 t57_drv vddd 0 sg13g2_buf_1
XDRVT58 t58 t58_drv vddd 0 sg13g2_buf_1
XDRVT59 t59 t59_drv vddd 0 sg13g2_buf_1
XDRVT60 t60 t60_drv vddd 0 sg13g2_buf_1
XDRVT61 t61 t61_drv vddd 0 sg13g2_buf_1
XDRVT62 t62 t62_drv vddd 0 sg13g2_buf_1
XDRVB0 b0 b0_drv vddd 0 sg13g2_buf_1
XDRVB1 b1 b1_drv vddd 0 sg13g2_buf_1
XDRVB2 b2 b2_drv vddd 0 sg13g2_buf_1
XDRVB3 b3 b3_drv vddd 0 sg13g2_buf_1
