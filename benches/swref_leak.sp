* swref_leak: leak of one OFF switch of the array with its gate on the VSW that dac_swref makes
* Unary cell 31 conducts through its IOUTP switch with the gate on VSS, and its IOUTN switch is held
* OFF at VSW like every other OFF gate. Both outputs are swept over 0 to 0.1 V together.
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
VLOW gate_low 0 0
XSWREF vdd 0 vsw dac_swref

* bias chain
VREF vref_src 0 0.6
RREF vref_src vref 1k
RSET fsadj 0 4.8k
CSET fsadj 0 5p
XOTA vdd 0 vref fsadj vbn vbt dac_ota
XGBIAS vdd 0 vbn fsadj vbt ibl0 ibl1 dac_gbias
XLBIAS vdd 0 ibl0 ibl1 vbp vbc dac_lbias

VOUTP outp 0 0.05
VOUTN outn 0 0.05

XARRAY vdd vbp vbc outp outn
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low vsw
+ vsw vsw vsw vsw vsw vsw vsw vsw vsw vsw vsw vsw
+ vsw vsw vsw vsw vsw vsw vsw vsw vsw vsw vsw vsw
+ vsw vsw vsw vsw vsw vsw gate_low gate_low gate_low gate_low
+ vsw vsw vsw vsw vsw vsw vsw vsw vsw vsw vsw vsw
+ vsw vsw vsw vsw vsw vsw vsw vsw vsw vsw vsw vsw
+ vsw vsw vsw vsw vsw vsw vsw vsw gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low vsw vsw vsw vsw
+ dac_array

.control
foreach vout 0 0.05 0.1
  alter voutp dc = $vout
  alter voutn dc = $vout
  op
  let ion = abs(@n.xarray.xmp31a.nsg13_lv_pmos[ids] + @n.xarray.xmp31b.nsg13_lv_pmos[ids])
  let ioff = abs(@n.xarray.xmn31a.nsg13_lv_pmos[ids] + @n.xarray.xmn31b.nsg13_lv_pmos[ids])
  let leak_pct = ioff / (ion + ioff) * 100
  let vsw_v = v(vsw)
  let com_v = v(xarray.com31)
  let cell_ua = (ion + ioff) * 1e6
  echo "leak vout=$vout leak_pct=$&leak_pct vsw_v=$&vsw_v com_v=$&com_v cell_ua=$&cell_ua"
end
.endc
.end
