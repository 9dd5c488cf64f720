* data_driver: sg13g2_buf_1 from the data bridge into one register's D pin, against its stand-in

.param tper=2n cextra=10f
.csparam cextra={cextra}
.param cpin_ck=7.9f cpin_ckb=2.2f
.include benches/data_source.inc

* supplies
VDDS vdds 0 {vdd}
VDDD vddd 0 {vddd}
VCLKSUPPLY clk_supply 0 {vdd}
BVSW vsw 0 V = temper < 0 ? 0.22 : (temper > 75 ? 0.40 : 0.29)

* clock as in the whole-DAC benches, the other 65 registers as their pin charge
VCLK clk_src 0 pulse(0 {vdd} 1n 50p 50p {tper/2-50p} {tper})
XCLKBUF clk clk_src clk_supply 0 sg13g2_buf_4
XCD vdds 0 clk ck ckb ckd dac_clkdrv
XWCK ck 0 cparasitic c=150f
XWCKB ckb 0 cparasitic c=150f
XPCK ck 0 cparasitic c={65*cpin_ck}
XPCKB ckb 0 cparasitic c={65*cpin_ckb}
XCKDROOT ckd_tree ckd vddd 0 sg13g2_buf_16
XCWCKD ckd 0 cparasitic c=20f
XCWCKT ckd_tree 0 cparasitic c=100f

* datapath flop toggling every period
ACKD [ckd_tree] [ckd_dig] clock_bridge
.model clock_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
AFLOP flop_next ckd_dig null null data_dig flop_next flop
.model flop d_dff clk_delay={tcq} rise_delay=1f fall_delay=1f

* kit output cell as the benches had it
ABRIDGE [data_dig data_dig data_dig] [cell_in cell_in_static cell_in_extra] cell_bridge
.model cell_bridge dac_bridge out_low=0 out_high={vddd} t_rise=60p t_fall=60p out_undef=0
XCELL d_cell cell_in vddd 0 sg13g2_buf_1
XWCELL d_cell 0 cparasitic c=8f
XREGCELL vdds 0 vsw ck ckb d_cell q_cell qb_cell dac_latch

* stand-in
ACELL data_dig stand_in_dig data_cell
ASTANDIN [stand_in_dig stand_in_dig stand_in_dig] [stand_in_src stand_in_src_static stand_in_src_extra] data_bridge
RSTANDIN stand_in_src d_stand_in {cell_ohm}
XWSTANDIN d_stand_in 0 cparasitic c=8f
XREGSTANDIN vdds 0 vsw ck ckb d_stand_in q_stand_in qb_stand_in dac_latch

* Output resistance from the edge into cextra more load. These registers keep CK high, so their
* master stays shut: at the slow corners the running clock opens it near the end of the slower edge.
XCELLSTATIC d_cell_static cell_in_static vddd 0 sg13g2_buf_1
XWCELLSTATIC d_cell_static 0 cparasitic c=8f
XREGCELLSTATIC vdds 0 vsw vdds 0 d_cell_static q_cell_static qb_cell_static dac_latch
XCELLEXTRA d_cell_extra cell_in_extra vddd 0 sg13g2_buf_1
XWCELLEXTRA d_cell_extra 0 cparasitic c=8f
CCELLEXTRA d_cell_extra 0 {cextra}
XREGCELLEXTRA vdds 0 vsw vdds 0 d_cell_extra q_cell_extra qb_cell_extra dac_latch
RSTANDINSTATIC stand_in_src_static d_stand_in_static {cell_ohm}
XWSTANDINSTATIC d_stand_in_static 0 cparasitic c=8f
XREGSTANDINSTATIC vdds 0 vsw vdds 0 d_stand_in_static q_stand_in_static qb_stand_in_static dac_latch
RSTANDINEXTRA stand_in_src_extra d_stand_in_extra {cell_ohm}
XWSTANDINEXTRA d_stand_in_extra 0 cparasitic c=8f
CSTANDINEXTRA d_stand_in_extra 0 {cextra}
XREGSTANDINEXTRA vdds 0 vsw vdds 0 d_stand_in_extra q_stand_in_extra qb_stand_in_extra dac_latch

* switch gates and gate lines on the register outputs
CQCELL q_cell 0 97f
CQBCELL qb_cell 0 97f
CQSTANDIN q_stand_in 0 97f
CQBSTANDIN qb_stand_in 0 97f
CQCELLSTATIC q_cell_static 0 97f
CQBCELLSTATIC qb_cell_static 0 97f
CQCELLEXTRA q_cell_extra 0 97f
CQBCELLEXTRA qb_cell_extra 0 97f
CQSTANDINSTATIC q_stand_in_static 0 97f
CQBSTANDINSTATIC qb_stand_in_static 0 97f
CQSTANDINEXTRA q_stand_in_extra 0 97f
CQBSTANDINEXTRA qb_stand_in_extra 0 97f

* held output resistance, 10 uA out of a cell held high and into one held low
XHOLDHIGH hold_high vddd vddd 0 sg13g2_buf_1
IHOLDHIGH hold_high 0 10u
XHOLDLOW hold_low 0 vddd 0 sg13g2_buf_1
IHOLDLOW 0 hold_low 10u

.control
tran 1p 15n 0 5p
let vh = 0.5*v(vddd)[0]
let v10 = 0.1*v(vddd)[0]
let v90 = 0.9*v(vddd)[0]

* third rising and falling data edge at the cell's input, and the clock around them
meas tran in_rise when v(cell_in)=$&vh rise=3
meas tran in_fall when v(cell_in)=$&vh fall=3
let from_rise = in_rise-0.3n
let from_fall = in_fall-0.3n
let clock_from = in_rise-1.5n
meas tran ck_rise when v(ck)=$&vh rise=1 from=$&clock_from
meas tran ck_fall when v(ck)=$&vh fall=1 from=$&ck_rise

* 50 % and 10 to 90 % at each D pin
foreach pin cell stand_in cell_static cell_extra stand_in_static stand_in_extra
  meas tran {$pin}_rise_at when v(d_{$pin})=$&vh rise=1 from=$&from_rise
  meas tran {$pin}_fall_at when v(d_{$pin})=$&vh fall=1 from=$&from_fall
  meas tran {$pin}_r10 when v(d_{$pin})=$&v10 rise=1 from=$&from_rise
  meas tran {$pin}_r90 when v(d_{$pin})=$&v90 rise=1 from=$&from_rise
  meas tran {$pin}_f90 when v(d_{$pin})=$&v90 fall=1 from=$&from_fall
  meas tran {$pin}_f10 when v(d_{$pin})=$&v10 fall=1 from=$&from_fall
end

* D held while the next CK rise closes the master, high after the rising edge and low after the falling
let kick_high_from = in_rise+1.2n
let kick_low_from = in_fall+1.2n
meas tran ck_high_next when v(ck)=$&vh rise=1 from=$&kick_high_from
meas tran ck_low_next when v(ck)=$&vh rise=1 from=$&kick_low_from
let kick_high_to = ck_high_next+0.25n
let kick_low_to = ck_low_next+0.25n
foreach pin cell stand_in
  meas tran {$pin}_kick_high pp v(d_{$pin}) from=$&kick_high_from to=$&kick_high_to
  meas tran {$pin}_kick_low pp v(d_{$pin}) from=$&kick_low_from to=$&kick_low_to
end
meas tran hold_high_v find v(hold_high) at=0.5n
meas tran hold_low_v find v(hold_low) at=0.5n

* Delay from the cell's input, edge, and the effect of cextra. The output resistance is the edge's
* growth over 2.2 cextra, as for an RC edge.
foreach source cell stand_in
  let {$source}_delay_rise_ps = ({$source}_rise_at-in_rise)*1e12
  let {$source}_delay_fall_ps = ({$source}_fall_at-in_fall)*1e12
  let {$source}_edge_rise_ps = ({$source}_r90-{$source}_r10)*1e12
  let {$source}_edge_fall_ps = ({$source}_f10-{$source}_f90)*1e12
  let {$source}_extra_delay_rise_ps = ({$source}_extra_rise_at-{$source}_static_rise_at)*1e12
  let {$source}_extra_delay_fall_ps = ({$source}_extra_fall_at-{$source}_static_fall_at)*1e12
  let {$source}_extra_edge_rise_ps = ({$source}_extra_r90-{$source}_extra_r10-{$source}_static_r90+{$source}_static_r10)*1e12
  let {$source}_extra_edge_fall_ps = ({$source}_extra_f10-{$source}_extra_f90-{$source}_static_f10+{$source}_static_f90)*1e12
  let {$source}_ohm_rise = {$source}_extra_edge_rise_ps*1e-12/(2.2*cextra)
  let {$source}_ohm_fall = {$source}_extra_edge_fall_ps*1e-12/(2.2*cextra)
end
let cell_kick_high_mv = cell_kick_high*1e3
let cell_kick_low_mv = cell_kick_low*1e3
let stand_in_kick_high_mv = stand_in_kick_high*1e3
let stand_in_kick_low_mv = stand_in_kick_low*1e3
let cell_hold_high_ohm = (v(vddd)[0]-hold_high_v)/10e-6
let cell_hold_low_ohm = hold_low_v/10e-6
let d_after_ck_rise_ps = (cell_rise_at-ck_rise)*1e12
let ck_fall_after_d_ps = (ck_fall-cell_rise_at)*1e12

print cell_delay_rise_ps cell_delay_fall_ps cell_edge_rise_ps cell_edge_fall_ps
print cell_extra_delay_rise_ps cell_extra_delay_fall_ps cell_extra_edge_rise_ps cell_extra_edge_fall_ps
print cell_ohm_rise cell_ohm_fall cell_hold_high_ohm cell_hold_low_ohm
print stand_in_delay_rise_ps stand_in_delay_fall_ps stand_in_edge_rise_ps stand_in_edge_fall_ps
print stand_in_extra_delay_rise_ps stand_in_extra_delay_fall_ps stand_in_extra_edge_rise_ps stand_in_extra_edge_fall_ps
print stand_in_ohm_rise stand_in_ohm_fall
print cell_kick_high_mv cell_kick_low_mv stand_in_kick_high_mv stand_in_kick_low_mv
print d_after_ck_rise_ps ck_fall_after_d_ps
.endc
.end
