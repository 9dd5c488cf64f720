* datapath output timing and the stand-in for its output cells, per corner

* Datapath flop clock-to-Q at the corner's supply, from the kit Liberty at 23 fF (fast, typical,
* slow). It is the d_cosim output delay.
.param tcq={vddd < 1.14 ? 530p : (vddd < 1.26 ? 360p : 240p)}

* Output cell (sg13g2_buf_1 on VDDD): a digital delay, a ramp, and its output resistance into the
* pin. They were fitted on benches/data_driver.sp, so that the 50 % delay from a 60 ps bridge edge and
* the 10 to 90 % edge at one register's D pin are the kit cell's, and the resistance gives the same
* growth of the edge into 10 fF more, averaged over both edges (runs/data_source.md). The ramps are
* shorter than the edges at the pin because the resistor and the pin's load slow them. ss_cold and
* ss_hot share vddd, so their one setting is fitted to the mean of the two.
.param cell_rise_delay={vddd < 1.14 ? 74.2p : (vddd < 1.26 ? 59.5p : 54.1p)}
.param cell_fall_delay={vddd < 1.14 ? 106.3p : (vddd < 1.26 ? 83.2p : 61.4p)}
.param cell_rise_time={vddd < 1.14 ? 87.0p : (vddd < 1.26 ? 58.7p : 39.8p)}
.param cell_fall_time={vddd < 1.14 ? 35.4p : (vddd < 1.26 ? 19.0p : 27.4p)}
.param cell_ohm={vddd < 1.14 ? 3.76k : (vddd < 1.26 ? 2.46k : 1.95k)}
.model data_cell d_buffer rise_delay={cell_rise_delay} fall_delay={cell_fall_delay}
.model data_bridge dac_bridge out_low=0 out_high={vddd} t_rise={cell_rise_time} t_fall={cell_fall_time} out_undef=0
