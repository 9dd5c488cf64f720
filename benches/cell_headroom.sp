* cell_headroom: unary cell 0 on at 100 mV and 0 V output, device margins
* All other cells steer to IOUTN. VBP and VBC come from an ideal replica loop that sets
* 62.5 uA in a unary source at V_SD = vsd_source and in a cascode with its source there.

.param vsd_source=0.27 vsd_cascode=0.2 i_unary=62.5u
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
VLOW gate_low 0 0
VHIGH gate_high 0 {vdd}

* bias replica
XRS1 source_drain vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=2
XRS2 source_drain vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=2
XRS3 source_drain vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=2
XRS4 source_drain vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=2
VRS source_drain 0 {vdd-vsd_source}
IBP vbp 0 {i_unary}
FBP 0 vbp VRS 1
CBP vbp 0 1p
XRC cascode_drain vbc cascode_source vdd sg13_lv_pmos w=32u l=0.5u ng=4
VRCS cascode_source 0 {vdd-vsd_source}
VRCD cascode_drain 0 {vdd-vsd_source-vsd_cascode}
IBC vbc 0 {i_unary}
FBC 0 vbc VRCD 1
CBC vbc 0 1p
.nodeset v(vbp)={vdd-0.6} v(vbc)={vdd-vsd_source-0.6}

* array and outputs
XARRAY vdd vbp vbc outp outn gate_low gate_high gate_high gate_high gate_high gate_high gate_high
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
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low dac_array
VOUTP outp 0 0.1
VOUTN outn 0 0.1

.control
op
echo "vbp = $&v(vbp)"
echo "vbc = $&v(vbc)"
let v_common = v(xarray.com0)
let v_source = v(xarray.src0)
echo "v_common = $&v_common"
echo "v_source_drain = $&v_source"
let vsd_source = @n.xarray.xms0a.nsg13_lv_pmos[vds]
let vdsat_source = @n.xarray.xms0a.nsg13_lv_pmos[vdss]
let vsd_cascode = @n.xarray.xmc0.nsg13_lv_pmos[vds]
let vdsat_cascode = @n.xarray.xmc0.nsg13_lv_pmos[vdss]
let vsd_switch_short = @n.xarray.xmp0a.nsg13_lv_pmos[vds]
let vdsat_switch_short = @n.xarray.xmp0a.nsg13_lv_pmos[vdss]
let vsd_switch_long = @n.xarray.xmp0b.nsg13_lv_pmos[vds]
let vdsat_switch_long = @n.xarray.xmp0b.nsg13_lv_pmos[vdss]
let margin_source = vsd_source - vdsat_source
let margin_cascode = vsd_cascode - vdsat_cascode
let margin_switch_short = vsd_switch_short - vdsat_switch_short
let margin_switch_long = vsd_switch_long - vdsat_switch_long
echo "vsd_source = $&vsd_source"
echo "vdsat_source = $&vdsat_source"
echo "margin_source = $&margin_source"
echo "vsd_cascode = $&vsd_cascode"
echo "vdsat_cascode = $&vdsat_cascode"
echo "margin_cascode = $&margin_cascode"
echo "vsd_switch_short = $&vsd_switch_short"
echo "vdsat_switch_short = $&vdsat_switch_short"
echo "margin_switch_short = $&margin_switch_short"
echo "vsd_switch_long = $&vsd_switch_long"
echo "vdsat_switch_long = $&vdsat_switch_long"
echo "margin_switch_long = $&margin_switch_long"
let i_short = @n.xarray.xmp0a.nsg13_lv_pmos[ids]
let i_long = @n.xarray.xmp0b.nsg13_lv_pmos[ids]
let share_short_pct = 100 * i_short / (i_short + i_long)
echo "switch_share_short_pct = $&share_short_pct"
dc VOUTP 0 0.1 0.1
let i_0mv = i(voutp)[0]
let i_100mv = i(voutp)[1]
let i_cell_ua = 1e6 * i_0mv
let err_100mv_pct = 100 * (i_100mv - i_0mv) / i_0mv
echo "i_cell_ua = $&i_cell_ua"
echo "err_100mv_pct = $&err_100mv_pct"
.endc
