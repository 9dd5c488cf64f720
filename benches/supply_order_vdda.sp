* supply_order_vdda: VDDA last, with the clock running and the registers and clock driver already up
.param tper=2n

* VDDS, VDDD and the clock's board supply are up from the start. VDDA and the reference, which is
* received on VDDA, ramp from 0 over 1 us after 100 ns and are at 90 % at 1.0 us, so the bias chain
* starts from nothing while the registers already hold the code.
VDDA vdda_board 0 pwl(0 0 100n 0 1.1u {vdd})
VDDS vdds_board 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref_src 0 pwl(0 0 100n 0 1.1u 0.6)
VCLKSUPPLY clk_supply 0 {vdd}

.include benches/dac_package.inc
.include cells/dac_core.sp
.include cells/dac_top.sp
.model stimulus d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/powerup.vvp"] delay={tcq}

* At tt the bias chain's current is within 0.05 % about 3.7 us after its supply reaches 90 % (startup
* bench at 27 C, runs/powerup.md), and the measure wants the output settled over the last 0.5 us of
* the record. The 20 ps maximum step is the step bench's. The record is also written every 0.5 us.
.control
save v(ioutp) v(ioutn) v(clk) v(vdda) v(vssa)
set wr_singlescale
set wr_vecnames
let part = 1
let part_end = 0.5u
stop when time > $&part_end
tran 5p 6u 0 20p
while part < 12
  let v_diff = v(ioutp) - v(ioutn)
  let v_clk = v(clk)
  let v_vdda = v(vdda) - v(vssa)
  wrdata supply_order_vdda.txt v_diff v_clk v_vdda
  delete all
  let part = part + 1
  if part < 12
    let part_end = part * 0.5u
    stop when time > $&part_end
  end
  resume
end
let v_diff = v(ioutp) - v(ioutn)
let v_clk = v(clk)
let v_vdda = v(vdda) - v(vssa)
wrdata supply_order_vdda.txt v_diff v_clk v_vdda
.endc
.end
