* cell_zout: output admittance of unary cell 0 at 50.78 MHz, output at 0.1 V
* Three copies of the array differ only in their codes: cell 0 alone on IOUTP, every cell on
* IOUTN, and every cell on IOUTP. zout comes from the change in IOUTP admittance when cell 0
* moves to IOUTP, the code-dependent part that sets HD3. zout_on adds back the OFF-state share
* of one unary cell, giving the ON cell seen through its cascode and switch.

.param vsd_source=0.27 vsd_cascode=0.2 i_unary=62.5u
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
VLOW gate_low 0 0
VHIGH gate_high 0 {vdd}

* bias replica, decoupled as in the local bias
XRS1 source_drain vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=2
XRS2 source_drain vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=2
XRS3 source_drain vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=2
XRS4 source_drain vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=2
VRS source_drain 0 {vdd-vsd_source}
IBP vbp 0 {i_unary}
FBP 0 vbp VRS 1
CBP vbp vdd 100p
XRC cascode_drain vbc cascode_source vdd sg13_lv_pmos w=32u l=0.5u ng=4
VRCS cascode_source 0 {vdd-vsd_source}
VRCD cascode_drain 0 {vdd-vsd_source-vsd_cascode}
IBC vbc 0 {i_unary}
FBC 0 vbc VRCD 1
CBC vbc 0 100p
.nodeset v(vbp)={vdd-0.6} v(vbc)={vdd-vsd_source-0.6}

* arrays
XCELL_ON vdd vbp vbc outp_on outn gate_low gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low dac_array

XCELL_OFF vdd vbp vbc outp_off outn gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low dac_array

XALL_ON vdd vbp vbc outp_all outn gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high dac_array

* outputs
VOUTP_ON outp_on 0 dc 0.1 ac 1
VOUTP_OFF outp_off 0 dc 0.1 ac 1
VOUTP_ALL outp_all 0 dc 0.1 ac 1
VOUTN outn 0 0.1

.control
ac lin 1 50.78125e6 50.78125e6
let omega = 2 * pi * 50.78125e6
let y_on = -i(voutp_on)
let y_off = -i(voutp_off)
let y_cell = y_on - y_off
let zout_kohm = 1e-3 / abs(y_cell)
let r_cell_kohm = 1e-3 / real(y_cell)
let c_cell_ff = 1e15 * imag(y_cell) / omega
let cout_off_pf = 1e12 * imag(y_off) / omega
let cout_on_pf = 1e12 * imag(-i(voutp_all)) / omega

* share of one unary cell, without the 300 fF output line of dac_array
let c_off_unit_ff = 1e15 * (imag(y_off) / omega - 300e-15) * 16 / 1023
let y_on_cell = y_cell + (y_off - j(omega * 300e-15)) * 16 / 1023
let zout_on_kohm = 1e-3 / abs(y_on_cell)

echo "zout_kohm = $&zout_kohm"
echo "r_cell_kohm = $&r_cell_kohm"
echo "c_cell_ff = $&c_cell_ff"
echo "zout_on_kohm = $&zout_on_kohm"
echo "c_off_unit_ff = $&c_off_unit_ff"
echo "cout_off_pf = $&cout_off_pf"
echo "cout_on_pf = $&cout_on_pf"
.endc
