# Timing of the input datapath, clocked by CKD from dac_clkdrv

set period 2.0

# D[9:0] at the IP's pins against the rising edge of CLK, the datasheet's figures: setup -0.10 ns and
# hold 0.75 ns, so D must be stable from 0.10 ns to 0.75 ns after each rising edge of CLK. The window
# lies after the edge because the datapath samples on CKD behind the clock driver and its own tree
# (0.17 to 0.45 ns routed). A source that launches D on the falling edge of CLK meets it with a clock
# to D of 0 to 1.1 ns.
set d_setup -0.10
set d_hold 0.75

# CLK to CKD at the clock driver's pin, before the datapath's own tree: 136 ps at ff, 1.32 V, -40 C
# and 319 ps at ss, 1.08 V, 125 C
set clkdrv_min 0.135
set clkdrv_max 0.320

# Cell register (dac_latch) at its D pin against CK, as measured at ss_hot, and CK after CKD at the
# driver. The output cells of the datapath drive the register's D line, taken as 23 fF.
set register_setup 0.200
set register_hold 0.050
set ckd_to_ck_min 0.002
set ckd_to_ck_max 0.004

create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set code_inputs [get_ports {d[*]}]
set cell_outputs [get_ports {t[*] b[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $code_inputs [get_ports rst_n]]
set_load 0.023 $cell_outputs

# The clock is defined at CKD, which follows CLK by the driver's delay, so the window at the pins
# moves earlier by that delay. The latest D counts from the fastest driver and the earliest from the
# slowest.
set_input_delay -clock clk -max [expr {$period - $d_setup - $clkdrv_min}] $code_inputs
set_input_delay -clock clk -min [expr {$d_hold - $clkdrv_max}] $code_inputs

# The cell registers take T and B on CK, which leaves the driver just after CKD.
set_output_delay -clock clk -max [expr {$register_setup - $ckd_to_ck_min}] $cell_outputs
set_output_delay -clock clk -min [expr {-$register_hold - $ckd_to_ck_max}] $cell_outputs

# RST_N is asynchronous and only resets the release synchroniser, so it keeps a bound on its delay
# and no hold check.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
