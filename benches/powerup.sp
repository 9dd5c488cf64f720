* powerup: the whole macro behind its package from supplies ramping over 1 us, clock running, no .ic
.param tper=2n

* the macro's board supplies and the reference, 0 to their final value in 1 us, so every supply reaches
* 90 % at 0.9 us
VDDA vdda_board 0 pwl(0 0 1u {vdd})
VDDS vdds_board 0 pwl(0 0 1u {vdd})
VDDD vddd 0 pwl(0 0 1u {vddd})
VREF vref_src 0 pwl(0 0 1u 0.6)

* The clock runs from the start: its driver on the board, the kit buffer of the package file, is
* already supplied. With that supply ramping too, the buffer's full-swing input at 0.13 V of supply
* stopped the run at 131 ns (timestep too small on its supply's branch).
VCLKSUPPLY clk_supply 0 {vdd}

.include benches/dac_package.inc
.include cells/dac_core.sp
.include cells/dac_top.sp
.model stimulus d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/powerup.vvp"] delay={tcq}

* The bias chain takes up to 7.2 us to start at the slow corner (startup bench), and the measure wants
* the output settled over the last 0.5 us of the record. The 20 ps maximum step is the step bench's:
* at 200 ps single periods of a settled output read up to 0.86 LSB apart (runs/supply_order.md). The
* record is written every 0.5 us as well as at the end, so that a run stopped before its end
* leaves what it reached. VSW-VSSS, the switches' OFF level from dac_swref, is written beside FSADJ.
.control
save v(ioutp) v(ioutn) v(clk) v(fsadj) v(xdut.vsw) v(vsss)
set wr_singlescale
set wr_vecnames
let part = 1
let part_end = 0.5u
stop when time > $&part_end
tran 5p 10u 0 20p
while part < 20
  let v_diff = v(ioutp) - v(ioutn)
  let v_clk = v(clk)
  let v_fsadj = v(fsadj)
  let v_vsw = v(xdut.vsw) - v(vsss)
  wrdata powerup.txt v_diff v_clk v_fsadj v_vsw
  delete all
  let part = part + 1
  if part < 20
    let part_end = part * 0.5u
    stop when time > $&part_end
  end
  resume
end
let v_diff = v(ioutp) - v(ioutn)
let v_clk = v(clk)
let v_fsadj = v(fsadj)
let v_vsw = v(xdut.vsw) - v(vsss)
wrdata powerup.txt v_diff v_clk v_fsadj v_vsw
.endc
.end
