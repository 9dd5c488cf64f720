* whole-DAC bench environment: board supplies, package, reference, set resistor, clock, datapath, data drivers, load
* The including deck defines .model stimulus (d_cosim on the pattern's build) and .param tper.

* board supplies
VDDA vdda_board 0 {vdd}
VDDS vdds_board 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref_src 0 0.6
VCLKSUPPLY clk_supply 0 {vdd}

.include dac_package.inc
.include dac_reset_ic.inc
