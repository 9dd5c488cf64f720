* switch_edges: one unary cell of dac_array switched by ideal gate edges of a set swing, delay and edge time
* Cell 31 turns on (GP31 falls, GN31 rises dly later) at 2 ns and back at 6 ns. The other cells hold
* mid-code at the same swing. The outputs are held at 50 mV, so only the cell's own common node moves.
.option method=gear reltol=1e-4
.param vh=0.3 dly=40p tf=50p

VDD vdd 0 {vdd}
VLOW gate_low 0 0
VHIGH gate_vh 0 {vh}

* bias chain
VREF vref_src 0 0.6
RREF vref_src vref 1k
RSET fsadj 0 4.8k
CSET fsadj 0 5p
XOTA vdd 0 vref fsadj vbn vbt dac_ota
XGBIAS vdd 0 vbn fsadj vbt ibl0 ibl1 dac_gbias
XLBIAS vdd 0 ibl0 ibl1 vbp vbc dac_lbias

VGP gp31 0 pwl(0 {vh} 2n {vh} {2n+tf} 0 {6n+dly} 0 {6n+dly+tf} {vh})
VGN gn31 0 pwl(0 0 {2n+dly} 0 {2n+dly+tf} {vh} 6n {vh} {6n+tf} 0)
VOUTP outp 0 0.05
VOUTN outn 0 0.05

XARRAY vdd vbp vbc outp outn
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gp31 gate_vh
+ gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh
+ gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh
+ gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_low gate_low gate_low gate_low
+ gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh
+ gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh
+ gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gate_vh gn31 gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low gate_low
+ gate_low gate_low gate_low gate_low gate_low gate_vh gate_vh gate_vh gate_vh
+ dac_array

.control
option noinit
foreach swing 0.25 0.3 0.35 0.4 1.2
  foreach delay 0 30p 40p 60p
    foreach edge 50p 100p
      alterparam vh = $swing
      alterparam dly = $delay
      alterparam tf = $edge
      reset
      save v(xarray.com31)
      save @n.xarray.xmp31a.nsg13_lv_pmos[ids] @n.xarray.xmp31b.nsg13_lv_pmos[ids]
      save @n.xarray.xmn31a.nsg13_lv_pmos[ids] @n.xarray.xmn31b.nsg13_lv_pmos[ids]
      tran 1p 9n
      let isum = abs(@n.xarray.xmp31a.nsg13_lv_pmos[ids] + @n.xarray.xmp31b.nsg13_lv_pmos[ids] + @n.xarray.xmn31a.nsg13_lv_pmos[ids] + @n.xarray.xmn31b.nsg13_lv_pmos[ids])
      let ileak = abs(@n.xarray.xmp31a.nsg13_lv_pmos[ids] + @n.xarray.xmp31b.nsg13_lv_pmos[ids])
      meas tran held find isum at=1.9n
      meas tran leak find ileak at=1.9n
      meas tran com_held find v(xarray.com31) at=1.9n
      meas tran least_on min isum from=2n to=3.5n
      meas tran least_off min isum from=6n to=7.5n
      meas tran com_low_on min v(xarray.com31) from=2n to=3.5n
      meas tran com_low_off min v(xarray.com31) from=6n to=7.5n
      meas tran com_high_on max v(xarray.com31) from=2n to=3.5n
      meas tran com_high_off max v(xarray.com31) from=6n to=7.5n
      let least = least_on
      if least_off < least_on
        let least = least_off
      end
      let low = com_low_on
      if com_low_off < com_low_on
        let low = com_low_off
      end
      let high = com_high_on
      if com_high_off > com_high_on
        let high = com_high_off
      end
      let least = least / held * 100
      let dip = (com_held - low) * 1000
      let rise = (high - com_held) * 1000
      let leak_pct = leak / held * 100
      echo "edges swing=$swing delay=$delay edge=$edge least_pct=$&least dip_mv=$&dip rise_mv=$&rise leak_pct=$&leak_pct com_v=$&com_held"
    end
  end
end
.endc
.end
