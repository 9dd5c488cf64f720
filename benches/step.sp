* step: whole DAC, full-scale steps up and down, each held five periods
.param tper=2n
.include benches/dac_env.inc
.include cells/dac_core.sp
.include cells/dac_top.sp
.model stimulus d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/step.vvp"] delay={tcq}

.control
save v(ioutp) v(ioutn) v(clk) v(fsadj) v(xdut.xcore.vbp) v(xdut.xcore.vbc) v(vdda) v(vssa) v(vdds) v(vsss) v(xdut.vsw)
* 26 pattern periods, 3 of latency and the clock's 1 ns start
tran 5p 62n 0 20p
let v_diff = v(ioutp) - v(ioutn)
let v_clk = v(clk)
let v_outp = v(ioutp)
let v_outn = v(ioutn)
let v_vdda = v(vdda)
let v_vssa = v(vssa)
let v_vdds = v(vdds)
let v_vsss = v(vsss)
let v_vsw = v(xdut.vsw)
meas tran fsadj_v avg v(fsadj) from=40n to=50n
meas tran vbp_v avg v(xdut.xcore.vbp) from=40n to=50n
meas tran vbc_v avg v(xdut.xcore.vbc) from=40n to=50n
set wr_singlescale
set wr_vecnames
wrdata step.txt v_diff v_clk v_outp v_outn v_vdda v_vssa v_vdds v_vsss v_vsw
.endc
.end
