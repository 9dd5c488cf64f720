* cell_drive: unary cell 31 and the 1 LSB cell 63 of dac_array switched by their own registers from dac_clkdrv
* All 67 registers drive the array at mid-code, so CK and CKB carry every register pin and every other
* switch gate sits at its held level. Cell 31 turns on as cell 63 turns off at edge 3, and both go back
* at edge 5. The outputs are held at 50 mV, so only each cell's own common node moves.

.option method=gear reltol=1e-4
.param period=2n dvsw=0

* supplies
VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
VDDD vddd 0 {vddd}
BVSW vsw 0 V = {dvsw} + (temper < 0 ? 0.22 : (temper > 75 ? 0.40 : 0.29))

* bias chain
VREF vref_src 0 0.6
RREF vref_src vref 1k
RSET fsadj 0 4.8k
CSET fsadj 0 5p
XOTA vdd 0 vref fsadj vbn vbt dac_ota
XGBIAS vdd 0 vbn fsadj vbt ibl0 ibl1 dac_gbias
XLBIAS vdd 0 ibl0 ibl1 vbp vbc dac_lbias

* clock, CLK edge k rises at 1 ns + k periods
VCLK clk_src 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
XCLKBUF clk clk_src vdds 0 sg13g2_buf_4
XCD vdds 0 clk ck ckb ckd dac_clkdrv
XWCK ck 0 cparasitic c=150f
XWCKB ckb 0 cparasitic c=150f
XCKDLOAD ckd_out ckd vddd 0 sg13g2_buf_1
XWCKD ckd 0 cparasitic c=20f

* data of the two flipping cells, 0.6 ns after the edge before the one that takes it
VD31 d31_src 0 pwl(0 0 4.6n 0 4.65n {vddd} 8.6n {vddd} 8.65n 0)
VD63 d63_src 0 pwl(0 {vddd} 4.6n {vddd} 4.65n 0 8.6n 0 8.65n {vddd})
XBD31 d31 d31_src vddd 0 sg13g2_buf_1
XBD63 d63 d63_src vddd 0 sg13g2_buf_1
XWD31 d31 0 cparasitic c=8f
XWD63 d63 0 cparasitic c=8f

* registers, cells 0 to 30 on IOUTP, 32 to 62 and the other binary cells on IOUTN
XREG0 vdds 0 vsw ck ckb vdds gn0 gp0 dac_latch
XREG1 vdds 0 vsw ck ckb vdds gn1 gp1 dac_latch
XREG2 vdds 0 vsw ck ckb vdds gn2 gp2 dac_latch
XREG3 vdds 0 vsw ck ckb vdds gn3 gp3 dac_latch
XREG4 vdds 0 vsw ck ckb vdds gn4 gp4 dac_latch
XREG5 vdds 0 vsw ck ckb vdds gn5 gp5 dac_latch
XREG6 vdds 0 vsw ck ckb vdds gn6 gp6 dac_latch
XREG7 vdds 0 vsw ck ckb vdds gn7 gp7 dac_latch
XREG8 vdds 0 vsw ck ckb vdds gn8 gp8 dac_latch
XREG9 vdds 0 vsw ck ckb vdds gn9 gp9 dac_latch
XREG10 vdds 0 vsw ck ckb vdds gn10 gp10 dac_latch
XREG11 vdds 0 vsw ck ckb vdds gn11 gp11 dac_latch
XREG12 vdds 0 vsw ck ckb vdds gn12 gp12 dac_latch
XREG13 vdds 0 vsw ck ckb vdds gn13 gp13 dac_latch
XREG14 vdds 0 vsw ck ckb vdds gn14 gp14 dac_latch
XREG15 vdds 0 vsw ck ckb vdds gn15 gp15 dac_latch
XREG16 vdds 0 vsw ck ckb vdds gn16 gp16 dac_latch
XREG17 vdds 0 vsw ck ckb vdds gn17 gp17 dac_latch
XREG18 vdds 0 vsw ck ckb vdds gn18 gp18 dac_latch
XREG19 vdds 0 vsw ck ckb vdds gn19 gp19 dac_latch
XREG20 vdds 0 vsw ck ckb vdds gn20 gp20 dac_latch
XREG21 vdds 0 vsw ck ckb vdds gn21 gp21 dac_latch
XREG22 vdds 0 vsw ck ckb vdds gn22 gp22 dac_latch
XREG23 vdds 0 vsw ck ckb vdds gn23 gp23 dac_latch
XREG24 vdds 0 vsw ck ckb vdds gn24 gp24 dac_latch
XREG25 vdds 0 vsw ck ckb vdds gn25 gp25 dac_latch
XREG26 vdds 0 vsw ck ckb vdds gn26 gp26 dac_latch
XREG27 vdds 0 vsw ck ckb vdds gn27 gp27 dac_latch
XREG28 vdds 0 vsw ck ckb vdds gn28 gp28 dac_latch
XREG29 vdds 0 vsw ck ckb vdds gn29 gp29 dac_latch
XREG30 vdds 0 vsw ck ckb vdds gn30 gp30 dac_latch
XREG31 vdds 0 vsw ck ckb d31 gn31 gp31 dac_latch
XREG32 vdds 0 vsw ck ckb 0 gn32 gp32 dac_latch
XREG33 vdds 0 vsw ck ckb 0 gn33 gp33 dac_latch
XREG34 vdds 0 vsw ck ckb 0 gn34 gp34 dac_latch
XREG35 vdds 0 vsw ck ckb 0 gn35 gp35 dac_latch
XREG36 vdds 0 vsw ck ckb 0 gn36 gp36 dac_latch
XREG37 vdds 0 vsw ck ckb 0 gn37 gp37 dac_latch
XREG38 vdds 0 vsw ck ckb 0 gn38 gp38 dac_latch
XREG39 vdds 0 vsw ck ckb 0 gn39 gp39 dac_latch
XREG40 vdds 0 vsw ck ckb 0 gn40 gp40 dac_latch
XREG41 vdds 0 vsw ck ckb 0 gn41 gp41 dac_latch
XREG42 vdds 0 vsw ck ckb 0 gn42 gp42 dac_latch
XREG43 vdds 0 vsw ck ckb 0 gn43 gp43 dac_latch
XREG44 vdds 0 vsw ck ckb 0 gn44 gp44 dac_latch
XREG45 vdds 0 vsw ck ckb 0 gn45 gp45 dac_latch
XREG46 vdds 0 vsw ck ckb 0 gn46 gp46 dac_latch
XREG47 vdds 0 vsw ck ckb 0 gn47 gp47 dac_latch
XREG48 vdds 0 vsw ck ckb 0 gn48 gp48 dac_latch
XREG49 vdds 0 vsw ck ckb 0 gn49 gp49 dac_latch
XREG50 vdds 0 vsw ck ckb 0 gn50 gp50 dac_latch
XREG51 vdds 0 vsw ck ckb 0 gn51 gp51 dac_latch
XREG52 vdds 0 vsw ck ckb 0 gn52 gp52 dac_latch
XREG53 vdds 0 vsw ck ckb 0 gn53 gp53 dac_latch
XREG54 vdds 0 vsw ck ckb 0 gn54 gp54 dac_latch
XREG55 vdds 0 vsw ck ckb 0 gn55 gp55 dac_latch
XREG56 vdds 0 vsw ck ckb 0 gn56 gp56 dac_latch
XREG57 vdds 0 vsw ck ckb 0 gn57 gp57 dac_latch
XREG58 vdds 0 vsw ck ckb 0 gn58 gp58 dac_latch
XREG59 vdds 0 vsw ck ckb 0 gn59 gp59 dac_latch
XREG60 vdds 0 vsw ck ckb 0 gn60 gp60 dac_latch
XREG61 vdds 0 vsw ck ckb 0 gn61 gp61 dac_latch
XREG62 vdds 0 vsw ck ckb 0 gn62 gp62 dac_latch
XREG63 vdds 0 vsw ck ckb d63 gn63 gp63 dac_latch
XREG64 vdds 0 vsw ck ckb 0 gn64 gp64 dac_latch
XREG65 vdds 0 vsw ck ckb 0 gn65 gp65 dac_latch
XREG66 vdds 0 vsw ck ckb 0 gn66 gp66 dac_latch

* gate wires in dac_core
XCWGP0 gp0 0 cparasitic c=4f
XCWGN0 gn0 0 cparasitic c=4f
XCWGP1 gp1 0 cparasitic c=4f
XCWGN1 gn1 0 cparasitic c=4f
XCWGP2 gp2 0 cparasitic c=4f
XCWGN2 gn2 0 cparasitic c=4f
XCWGP3 gp3 0 cparasitic c=4f
XCWGN3 gn3 0 cparasitic c=4f
XCWGP4 gp4 0 cparasitic c=4f
XCWGN4 gn4 0 cparasitic c=4f
XCWGP5 gp5 0 cparasitic c=4f
XCWGN5 gn5 0 cparasitic c=4f
XCWGP6 gp6 0 cparasitic c=4f
XCWGN6 gn6 0 cparasitic c=4f
XCWGP7 gp7 0 cparasitic c=4f
XCWGN7 gn7 0 cparasitic c=4f
XCWGP8 gp8 0 cparasitic c=4f
XCWGN8 gn8 0 cparasitic c=4f
XCWGP9 gp9 0 cparasitic c=4f
XCWGN9 gn9 0 cparasitic c=4f
XCWGP10 gp10 0 cparasitic c=4f
XCWGN10 gn10 0 cparasitic c=4f
XCWGP11 gp11 0 cparasitic c=4f
XCWGN11 gn11 0 cparasitic c=4f
XCWGP12 gp12 0 cparasitic c=4f
XCWGN12 gn12 0 cparasitic c=4f
XCWGP13 gp13 0 cparasitic c=4f
XCWGN13 gn13 0 cparasitic c=4f
XCWGP14 gp14 0 cparasitic c=4f
XCWGN14 gn14 0 cparasitic c=4f
XCWGP15 gp15 0 cparasitic c=4f
XCWGN15 gn15 0 cparasitic c=4f
XCWGP16 gp16 0 cparasitic c=4f
XCWGN16 gn16 0 cparasitic c=4f
XCWGP17 gp17 0 cparasitic c=4f
XCWGN17 gn17 0 cparasitic c=4f
XCWGP18 gp18 0 cparasitic c=4f
XCWGN18 gn18 0 cparasitic c=4f
XCWGP19 gp19 0 cparasitic c=4f
XCWGN19 gn19 0 cparasitic c=4f
XCWGP20 gp20 0 cparasitic c=4f
XCWGN20 gn20 0 cparasitic c=4f
XCWGP21 gp21 0 cparasitic c=4f
XCWGN21 gn21 0 cparasitic c=4f
XCWGP22 gp22 0 cparasitic c=4f
XCWGN22 gn22 0 cparasitic c=4f
XCWGP23 gp23 0 cparasitic c=4f
XCWGN23 gn23 0 cparasitic c=4f
XCWGP24 gp24 0 cparasitic c=4f
XCWGN24 gn24 0 cparasitic c=4f
XCWGP25 gp25 0 cparasitic c=4f
XCWGN25 gn25 0 cparasitic c=4f
XCWGP26 gp26 0 cparasitic c=4f
XCWGN26 gn26 0 cparasitic c=4f
XCWGP27 gp27 0 cparasitic c=4f
XCWGN27 gn27 0 cparasitic c=4f
XCWGP28 gp28 0 cparasitic c=4f
XCWGN28 gn28 0 cparasitic c=4f
XCWGP29 gp29 0 cparasitic c=4f
XCWGN29 gn29 0 cparasitic c=4f
XCWGP30 gp30 0 cparasitic c=4f
XCWGN30 gn30 0 cparasitic c=4f
XCWGP31 gp31 0 cparasitic c=4f
XCWGN31 gn31 0 cparasitic c=4f
XCWGP32 gp32 0 cparasitic c=4f
XCWGN32 gn32 0 cparasitic c=4f
XCWGP33 gp33 0 cparasitic c=4f
XCWGN33 gn33 0 cparasitic c=4f
XCWGP34 gp34 0 cparasitic c=4f
XCWGN34 gn34 0 cparasitic c=4f
XCWGP35 gp35 0 cparasitic c=4f
XCWGN35 gn35 0 cparasitic c=4f
XCWGP36 gp36 0 cparasitic c=4f
XCWGN36 gn36 0 cparasitic c=4f
XCWGP37 gp37 0 cparasitic c=4f
XCWGN37 gn37 0 cparasitic c=4f
XCWGP38 gp38 0 cparasitic c=4f
XCWGN38 gn38 0 cparasitic c=4f
XCWGP39 gp39 0 cparasitic c=4f
XCWGN39 gn39 0 cparasitic c=4f
XCWGP40 gp40 0 cparasitic c=4f
XCWGN40 gn40 0 cparasitic c=4f
XCWGP41 gp41 0 cparasitic c=4f
XCWGN41 gn41 0 cparasitic c=4f
XCWGP42 gp42 0 cparasitic c=4f
XCWGN42 gn42 0 cparasitic c=4f
XCWGP43 gp43 0 cparasitic c=4f
XCWGN43 gn43 0 cparasitic c=4f
XCWGP44 gp44 0 cparasitic c=4f
XCWGN44 gn44 0 cparasitic c=4f
XCWGP45 gp45 0 cparasitic c=4f
XCWGN45 gn45 0 cparasitic c=4f
XCWGP46 gp46 0 cparasitic c=4f
XCWGN46 gn46 0 cparasitic c=4f
XCWGP47 gp47 0 cparasitic c=4f
XCWGN47 gn47 0 cparasitic c=4f
XCWGP48 gp48 0 cparasitic c=4f
XCWGN48 gn48 0 cparasitic c=4f
XCWGP49 gp49 0 cparasitic c=4f
XCWGN49 gn49 0 cparasitic c=4f
XCWGP50 gp50 0 cparasitic c=4f
XCWGN50 gn50 0 cparasitic c=4f
XCWGP51 gp51 0 cparasitic c=4f
XCWGN51 gn51 0 cparasitic c=4f
XCWGP52 gp52 0 cparasitic c=4f
XCWGN52 gn52 0 cparasitic c=4f
XCWGP53 gp53 0 cparasitic c=4f
XCWGN53 gn53 0 cparasitic c=4f
XCWGP54 gp54 0 cparasitic c=4f
XCWGN54 gn54 0 cparasitic c=4f
XCWGP55 gp55 0 cparasitic c=4f
XCWGN55 gn55 0 cparasitic c=4f
XCWGP56 gp56 0 cparasitic c=4f
XCWGN56 gn56 0 cparasitic c=4f
XCWGP57 gp57 0 cparasitic c=4f
XCWGN57 gn57 0 cparasitic c=4f
XCWGP58 gp58 0 cparasitic c=4f
XCWGN58 gn58 0 cparasitic c=4f
XCWGP59 gp59 0 cparasitic c=4f
XCWGN59 gn59 0 cparasitic c=4f
XCWGP60 gp60 0 cparasitic c=4f
XCWGN60 gn60 0 cparasitic c=4f
XCWGP61 gp61 0 cparasitic c=4f
XCWGN61 gn61 0 cparasitic c=4f
XCWGP62 gp62 0 cparasitic c=4f
XCWGN62 gn62 0 cparasitic c=4f
XCWGP63 gp63 0 cparasitic c=4f
XCWGN63 gn63 0 cparasitic c=4f
XCWGP64 gp64 0 cparasitic c=4f
XCWGN64 gn64 0 cparasitic c=4f
XCWGP65 gp65 0 cparasitic c=4f
XCWGN65 gn65 0 cparasitic c=4f
XCWGP66 gp66 0 cparasitic c=4f
XCWGN66 gn66 0 cparasitic c=4f

XARRAY vdd vbp vbc outp outn
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11
+ gp12 gp13 gp14 gp15 gp16 gp17 gp18 gp19 gp20 gp21 gp22 gp23
+ gp24 gp25 gp26 gp27 gp28 gp29 gp30 gp31 gp32 gp33 gp34 gp35
+ gp36 gp37 gp38 gp39 gp40 gp41 gp42 gp43 gp44 gp45 gp46 gp47
+ gp48 gp49 gp50 gp51 gp52 gp53 gp54 gp55 gp56 gp57 gp58 gp59
+ gp60 gp61 gp62 gp63 gp64 gp65 gp66
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11
+ gn12 gn13 gn14 gn15 gn16 gn17 gn18 gn19 gn20 gn21 gn22 gn23
+ gn24 gn25 gn26 gn27 gn28 gn29 gn30 gn31 gn32 gn33 gn34 gn35
+ gn36 gn37 gn38 gn39 gn40 gn41 gn42 gn43 gn44 gn45 gn46 gn47
+ gn48 gn49 gn50 gn51 gn52 gn53 gn54 gn55 gn56 gn57 gn58 gn59
+ gn60 gn61 gn62 gn63 gn64 gn65 gn66
+ dac_array

VOUTP outp 0 0.05
VOUTN outn 0 0.05

.save v(ck) v(vdds) v(vsw) v(gp31) v(gn31) v(gp63) v(gn63) v(xarray.com31) v(xarray.com63)
.save @n.xarray.xmp31a.nsg13_lv_pmos[ids] @n.xarray.xmp31b.nsg13_lv_pmos[ids]
.save @n.xarray.xmn31a.nsg13_lv_pmos[ids] @n.xarray.xmn31b.nsg13_lv_pmos[ids]
.save @n.xarray.xmp63a.nsg13_lv_pmos[ids] @n.xarray.xmp63b.nsg13_lv_pmos[ids]
.save @n.xarray.xmn63a.nsg13_lv_pmos[ids] @n.xarray.xmn63b.nsg13_lv_pmos[ids]

.control
tran 1p 11.5n 0 5p
let vh = 0.5*v(vdds)[0]
meas tran e3 when v(ck)=$&vh rise=3
meas tran e5 when v(ck)=$&vh rise=5
let w3 = e3-0.3n
let w5 = e5-0.3n
let x3 = e3+1.2n
let x5 = e5+1.2n

* summed current of each cell's four switch fingers against its level before the edge, and the
* fall of its common node below the level before the edge
let i31 = abs(@n.xarray.xmp31a.nsg13_lv_pmos[ids] + @n.xarray.xmp31b.nsg13_lv_pmos[ids] + @n.xarray.xmn31a.nsg13_lv_pmos[ids] + @n.xarray.xmn31b.nsg13_lv_pmos[ids])
let i63 = abs(@n.xarray.xmp63a.nsg13_lv_pmos[ids] + @n.xarray.xmp63b.nsg13_lv_pmos[ids] + @n.xarray.xmn63a.nsg13_lv_pmos[ids] + @n.xarray.xmn63b.nsg13_lv_pmos[ids])
foreach cell 31 63
  meas tran held{$cell}_a avg i{$cell} from=$&w3 to=$&e3
  meas tran held{$cell}_b avg i{$cell} from=$&w5 to=$&e5
  meas tran com{$cell}_a avg v(xarray.com{$cell}) from=$&w3 to=$&e3
  meas tran com{$cell}_b avg v(xarray.com{$cell}) from=$&w5 to=$&e5
  meas tran least{$cell}_a min i{$cell} from=$&e3 to=$&x3
  meas tran least{$cell}_b min i{$cell} from=$&e5 to=$&x5
  meas tran low{$cell}_a min v(xarray.com{$cell}) from=$&e3 to=$&x3
  meas tran low{$cell}_b min v(xarray.com{$cell}) from=$&e5 to=$&x5
  let least_{$cell}_first_pct = 100*least{$cell}_a/held{$cell}_a
  let least_{$cell}_second_pct = 100*least{$cell}_b/held{$cell}_b
  let dip_{$cell}_first_mv = 1000*(com{$cell}_a-low{$cell}_a)
  let dip_{$cell}_second_mv = 1000*(com{$cell}_b-low{$cell}_b)
end
let least_31_pct = least_31_first_pct
if least_31_second_pct < least_31_pct
  let least_31_pct = least_31_second_pct
end
let least_63_pct = least_63_first_pct
if least_63_second_pct < least_63_pct
  let least_63_pct = least_63_second_pct
end
let dip_31_mv = dip_31_first_mv
if dip_31_second_mv > dip_31_mv
  let dip_31_mv = dip_31_second_mv
end
let dip_63_mv = dip_63_first_mv
if dip_63_second_mv > dip_63_mv
  let dip_63_mv = dip_63_second_mv
end

* gate crossing of cell 31 after each edge
meas tran cross_on when v(gp31)=v(gn31) cross=1 from=$&e3
meas tran cross_off when v(gp31)=v(gn31) cross=1 from=$&e5
meas tran cross_on_v find v(gp31) at=$&cross_on
meas tran cross_off_v find v(gp31) at=$&cross_off
let ck_to_cross_on_ps = (cross_on-e3)*1e12
let ck_to_cross_off_ps = (cross_off-e5)*1e12
let vsw_v = v(vsw)[0]
let com31_v = com31_a

print least_31_pct dip_31_mv least_63_pct dip_63_mv
print least_31_first_pct least_31_second_pct dip_31_first_mv dip_31_second_mv
print least_63_first_pct least_63_second_pct dip_63_first_mv dip_63_second_mv
print ck_to_cross_on_ps ck_to_cross_off_ps cross_on_v cross_off_v vsw_v com31_v
.endc
.end
