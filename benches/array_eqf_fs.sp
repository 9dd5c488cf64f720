* array_eqf_fs: full-scale current of the drawn dac_array_eqf with the real bias chain
.include cells/dac_ota.sp
.include cells/dac_gbias.sp
.include cells/dac_lbias.sp
.include cells/dac_swref.sp

* Gates are tied to VSS and to the OFF level: at DC they draw no current, so a buffer would only add
* its output resistance.
VDDA vdda 0 {vdd}
VLOW gate_low 0 0

* bench reference and off-chip set resistor
VREF vref_src 0 0.6
RREF vref_src vref 1k
RSET fsadj 0 4.8k
CSET fsadj 0 5p

* bias chain
XOTA vdda 0 vref fsadj vbn vbt dac_ota
XGBIAS vdda 0 vbn fsadj vbt ibl0 ibl1 dac_gbias
XLBIAS vdda 0 ibl0 ibl1 vbp vbc dac_lbias

* OFF level of the switch gates
XSWREF vdda 0 gate_high dac_swref

* every cell steered to IOUTP
XARRAY vdda vbp vbc ioutp ioutn gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high gate_high
+ gate_high gate_high dac_array_eqf

* 50 ohm double termination and 2 pF per side
RLOADP ioutp 0 25
CLOADP ioutp 0 2p
RLOADN ioutn 0 25
CLOADN ioutn 0 2p

.control
op
let ioutp_ma = v(ioutp)/25*1e3
let ioutn_ma = v(ioutn)/25*1e3
let ifs_ma = ioutp_ma + ioutn_ma
let fsadj_v = v(fsadj)
let vbp_v = v(vbp)
let vbc_v = v(vbc)
print ifs_ma ioutp_ma ioutn_ma fsadj_v vbp_v vbc_v
.endc
.end
