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

* datapath flop delay and the output cells' stand-in, per corner
.include data_source.inc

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

* Datapath output cells: each stands for a sg13g2_buf_1 on VDDD as a digital delay, a ramp from the
* bridge and the cell's output resistance into the pin (benches/data_driver.sp, runs/data_source.md).
* The ramps are referred to node 0, so each data edge's charge returns to the board ground as it did
* through the kit cells. Their high level is the vddd parameter, not the VDDD node, so in
* benches/powerup.sp the pins do not follow the supply ramp.
ACELLT0 t0_dig t0_cell data_cell
ACELLT1 t1_dig t1_cell data_cell
ACELLT2 t2_dig t2_cell data_cell
ACELLT3 t3_dig t3_cell data_cell
ACELLT4 t4_dig t4_cell data_cell
ACELLT5 t5_dig t5_cell data_cell
ACELLT6 t6_dig t6_cell data_cell
ACELLT7 t7_dig t7_cell data_cell
ACELLT8 t8_dig t8_cell data_cell
ACELLT9 t9_dig t9_cell data_cell
ACELLT10 t10_dig t10_cell data_cell
ACELLT11 t11_dig t11_cell data_cell
ACELLT12 t12_dig t12_cell data_cell
ACELLT13 t13_dig t13_cell data_cell
ACELLT14 t14_dig t14_cell data_cell
ACELLT15 t15_dig t15_cell data_cell
ACELLT16 t16_dig t16_cell data_cell
ACELLT17 t17_dig t17_cell data_cell
ACELLT18 t18_dig t18_cell data_cell
ACELLT19 t19_dig t19_cell data_cell
ACELLT20 t20_dig t20_cell data_cell
ACELLT21 t21_dig t21_cell data_cell
ACELLT22 t22_dig t22_cell data_cell
ACELLT23 t23_dig t23_cell data_cell
ACELLT24 t24_dig t24_cell data_cell
ACELLT25 t25_dig t25_cell data_cell
ACELLT26 t26_dig t26_cell data_cell
ACELLT27 t27_dig t27_cell data_cell
ACELLT28 t28_dig t28_cell data_cell
ACELLT29 t29_dig t29_cell data_cell
ACELLT30 t30_dig t30_cell data_cell
ACELLT31 t31_dig t31_cell data_cell
ACELLT32 t32_dig t32_cell data_cell
ACELLT33 t33_dig t33_cell data_cell
ACELLT34 t34_dig t34_cell data_cell
ACELLT35 t35_dig t35_cell data_cell
ACELLT36 t36_dig t36_cell data_cell
ACELLT37 t37_dig t37_cell data_cell
ACELLT38 t38_dig t38_cell data_cell
ACELLT39 t39_dig t39_cell data_cell
ACELLT40 t40_dig t40_cell data_cell
ACELLT41 t41_dig t41_cell data_cell
ACELLT42 t42_dig t42_cell data_cell
ACELLT43 t43_dig t43_cell data_cell
ACELLT44 t44_dig t44_cell data_cell
ACELLT45 t45_dig t45_cell data_cell
ACELLT46 t46_dig t46_cell data_cell
ACELLT47 t47_dig t47_cell data_cell
ACELLT48 t48_dig t48_cell data_cell
ACELLT49 t49_dig t49_cell data_cell
ACELLT50 t50_dig t50_cell data_cell
ACELLT51 t51_dig t51_cell data_cell
ACELLT52 t52_dig t52_cell data_cell
ACELLT53 t53_dig t53_cell data_cell
ACELLT54 t54_dig t54_cell data_cell
ACELLT55 t55_dig t55_cell data_cell
ACELLT56 t56_dig t56_cell data_cell
ACELLT57 t57_dig t57_cell data_cell
ACELLT58 t58_dig t58_cell data_cell
ACELLT59 t59_dig t59_cell data_cell
ACELLT60 t60_dig t60_cell data_cell
ACELLT61 t61_dig t61_cell data_cell
ACELLT62 t62_dig t62_cell data_cell
ACELLB0 b0_dig b0_cell data_cell
ACELLB1 b1_dig b1_cell data_cell
ACELLB2 b2_dig b2_cell data_cell
ACELLB3 b3_dig b3_cell data_cell
ADRIVE [ t62_cell t61_cell t60_cell t59_cell t58_cell t57_cell t56_cell t55_cell t54_cell t53_cell t52_cell
+ t51_cell t50_cell t49_cell t48_cell t47_cell t46_cell t45_cell t44_cell t43_cell t42_cell t41_cell t40_cell
+ t39_cell t38_cell t37_cell t36_cell t35_cell t34_cell t33_cell t32_cell t31_cell t30_cell t29_cell t28_cell
+ t27_cell t26_cell t25_cell t24_cell t23_cell t22_cell t21_cell t20_cell t19_cell t18_cell t17_cell t16_cell
+ t15_cell t14_cell t13_cell t12_cell t11_cell t10_cell t9_cell t8_cell t7_cell t6_cell t5_cell t4_cell
+ t3_cell t2_cell t1_cell t0_cell b3_cell b2_cell b1_cell b0_cell
+ ] [ t62_drv t61_drv t60_drv t59_drv t58_drv t57_drv t56_drv t55_drv t54_drv t53_drv t52_drv t51_drv t50_drv
+ t49_drv t48_drv t47_drv t46_drv t45_drv t44_drv t43_drv t42_drv t41_drv t40_drv t39_drv t38_drv t37_drv
+ t36_drv t35_drv t34_drv t33_drv t32_drv t31_drv t30_drv t29_drv t28_drv t27_drv t26_drv t25_drv t24_drv
+ t23_drv t22_drv t21_drv t20_drv t19_drv t18_drv t17_drv t16_drv t15_drv t14_drv t13_drv t12_drv t11_drv
+ t10_drv t9_drv t8_drv t7_drv t6_drv t5_drv t4_drv t3_drv t2_drv t1_drv t0_drv b3_drv b2_drv b1_drv b0_drv
+ ] data_bridge
RDRVT0 t0_drv t0 {cell_ohm}
RDRVT1 t1_drv t1 {cell_ohm}
RDRVT2 t2_drv t2 {cell_ohm}
RDRVT3 t3_drv t3 {cell_ohm}
RDRVT4 t4_drv t4 {cell_ohm}
RDRVT5 t5_drv t5 {cell_ohm}
RDRVT6 t6_drv t6 {cell_ohm}
RDRVT7 t7_drv t7 {cell_ohm}
RDRVT8 t8_drv t8 {cell_ohm}
RDRVT9 t9_drv t9 {cell_ohm}
RDRVT10 t10_drv t10 {cell_ohm}
RDRVT11 t11_drv t11 {cell_ohm}
RDRVT12 t12_drv t12 {cell_ohm}
RDRVT13 t13_drv t13 {cell_ohm}
RDRVT14 t14_drv t14 {cell_ohm}
RDRVT15 t15_drv t15 {cell_ohm}
RDRVT16 t16_drv t16 {cell_ohm}
RDRVT17 t17_drv t17 {cell_ohm}
RDRVT18 t18_drv t18 {cell_ohm}
RDRVT19 t19_drv t19 {cell_ohm}
RDRVT20 t20_drv t20 {cell_ohm}
RDRVT21 t21_drv t21 {cell_ohm}
RDRVT22 t22_drv t22 {cell_ohm}
RDRVT23 t23_drv t23 {cell_ohm}
RDRVT24 t24_drv t24 {cell_ohm}
RDRVT25 t25_drv t25 {cell_ohm}
RDRVT26 t26_drv t26 {cell_ohm}
RDRVT27 t27_drv t27 {cell_ohm}
RDRVT28 t28_drv t28 {cell_ohm}
RDRVT29 t29_drv t29 {cell_ohm}
RDRVT30 t30_drv t30 {cell_ohm}
RDRVT31 t31_drv t31 {cell_ohm}
RDRVT32 t32_drv t32 {cell_ohm}
RDRVT33 t33_drv t33 {cell_ohm}
RDRVT34 t34_drv t34 {cell_ohm}
RDRVT35 t35_drv t35 {cell_ohm}
RDRVT36 t36_drv t36 {cell_ohm}
RDRVT37 t37_drv t37 {cell_ohm}
RDRVT38 t38_drv t38 {cell_ohm}
RDRVT39 t39_drv t39 {cell_ohm}
RDRVT40 t40_drv t40 {cell_ohm}
RDRVT41 t41_drv t41 {cell_ohm}
RDRVT42 t42_drv t42 {cell_ohm}
RDRVT43 t43_drv t43 {cell_ohm}
RDRVT44 t44_drv t44 {cell_ohm}
RDRVT45 t45_drv t45 {cell_ohm}
RDRVT46 t46_drv t46 {cell_ohm}
RDRVT47 t47_drv t47 {cell_ohm}
RDRVT48 t48_drv t48 {cell_ohm}
RDRVT49 t49_drv t49 {cell_ohm}
RDRVT50 t50_drv t50 {cell_ohm}
RDRVT51 t51_drv t51 {cell_ohm}
RDRVT52 t52_drv t52 {cell_ohm}
RDRVT53 t53_drv t53 {cell_ohm}
RDRVT54 t54_drv t54 {cell_ohm}
RDRVT55 t55_drv t55 {cell_ohm}
RDRVT56 t56_drv t56 {cell_ohm}
RDRVT57 t57_drv t57 {cell_ohm}
RDRVT58 t58_drv t58 {cell_ohm}
RDRVT59 t59_drv t59 {cell_ohm}
RDRVT60 t60_drv t60 {cell_ohm}
RDRVT61 t61_drv t61 {cell_ohm}
RDRVT62 t62_drv t62 {cell_ohm}
RDRVB0 b0_drv b0 {cell_ohm}
RDRVB1 b1_drv b1 {cell_ohm}
RDRVB2 b2_drv b2 {cell_ohm}
RDRVB3 b3_drv b3 {cell_ohm}
