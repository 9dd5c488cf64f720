* supply_order: VDDS last, with the clock running and the array and bias chain already up
.param tper=2n

* VDDA, VDDD, the reference and the clock's board supply are up from the start, so the bias chain
* starts in the operating point. VDDS ramps from 0 over 1 us after 100 ns and is at 90 % at 1.0 us.
VDDA vdda_board 0 {vdd}
VDDS vdds_board 0 pwl(0 0 100n 0 1.1u {vdd})
VDDD vddd 0 {vddd}
VREF vref_src 0 0.6
VCLKSUPPLY clk_supply 0 {vdd}

.include benches/dac_package.inc
.include cells/dac_core.sp
.include cells/dac_top.sp
.model stimulus d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/powerup.vvp"] delay={tcq}

* The 20 ps maximum step is the step bench's: at 200 ps single periods of the settled output read up
* to 0.86 LSB apart (runs/supply_order.md). The record is also written every 0.5 us. It runs to 5 us:
* VDDS also supplies dac_swref, whose OFF level takes up to 3.9 us to start (runs/swref.md), and the
* measure wants 0.5 us of settled output at the end.
.control
save v(ioutp) v(ioutn) v(clk) v(vdds) v(vsss) v(xdut.vsw)
set wr_singlescale
set wr_vecnames
let part = 1
let part_end = 0.5u
stop when time > $&part_end
tran 5p 5u 0 20p
while part < 10
  let v_diff = v(ioutp) - v(ioutn)
  let v_clk = v(clk)
  let v_vdds = v(vdds) - v(vsss)
  let v_vsw = v(xdut.vsw) - v(vsss)
  wrdata supply_order.txt v_diff v_clk v_vdds v_vsw
  delete all
  let part = part + 1
  if part < 10
    let part_end = part * 0.5u
    stop when time > $&part_end
  end
  resume
end
let v_diff = v(ioutp) - v(ioutn)
let v_clk = v(clk)
let v_vdds = v(vdds) - v(vsss)
let v_vsw = v(xdut.vsw) - v(vsss)
wrdata supply_order.txt v_diff v_clk v_vdds v_vsw
.endc
.end
