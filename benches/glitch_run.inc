* glitch run: pattern, probes of the cell that turns on at 511 to 512 (unary cell 31), record for meas.glitch
.model stimulus d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/glitch.vvp"] delay={tcq}

.control
save v(ioutp) v(ioutn) v(clk) v(vdda) v(vssa) v(vdds) v(vsss) v(xdut.vsw) v(fsadj)
+ v(xdut.xcore.xarray.com31) v(xdut.xcore.xarray.src31) v(xdut.xcore.vbp) v(xdut.xcore.vbc)
+ v(xdut.xcore.gp31) v(xdut.xcore.gn31)
* 33 pattern periods, 3 of latency and the clock's 1 ns start
tran 5p 76n 0 20p
let v_diff = v(ioutp) - v(ioutn)
let v_clk = v(clk)
let v_vdda = v(vdda)
let v_vssa = v(vssa)
let v_vdds = v(vdds)
let v_vsss = v(vsss)
let v_vsw = v(xdut.vsw)
let v_fsadj = v(fsadj)
let v_com = v(xdut.xcore.xarray.com31)
let v_src = v(xdut.xcore.xarray.src31)
let v_vbp = v(xdut.xcore.vbp)
let v_vbc = v(xdut.xcore.vbc)
let v_gp = v(xdut.xcore.gp31)
let v_gn = v(xdut.xcore.gn31)
set wr_singlescale
set wr_vecnames
wrdata glitch.txt v_diff v_clk v_vdda v_vssa v_vdds v_vsss v_vsw v_fsadj v_com v_src v_vbp v_vbc v_gp v_gn
.endc
