* glitch: whole DAC, 0 to 1023, then 511 to 512 and back, each held five periods
.param tper=2n
.include benches/dac_env.inc
.include cells/dac_core.sp
.include cells/dac_top.sp

* finger currents of unary cell 31, which turns on at 511 to 512, and of the 1 LSB cell (binary cell
* 63), which turns off there, with the 1 LSB cell's common node
.control
save @n.xdut.xcore.xarray.xmp31a.nsg13_lv_pmos[ids] @n.xdut.xcore.xarray.xmp31b.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xarray.xmn31a.nsg13_lv_pmos[ids] @n.xdut.xcore.xarray.xmn31b.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xarray.xmp63a.nsg13_lv_pmos[ids] @n.xdut.xcore.xarray.xmp63b.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xarray.xmn63a.nsg13_lv_pmos[ids] @n.xdut.xcore.xarray.xmn63b.nsg13_lv_pmos[ids]
save v(xdut.xcore.xarray.com63)
.endc

.include benches/glitch_run.inc

.control
let i_pa = @n.xdut.xcore.xarray.xmp31a.nsg13_lv_pmos[ids]
let i_pb = @n.xdut.xcore.xarray.xmp31b.nsg13_lv_pmos[ids]
let i_na = @n.xdut.xcore.xarray.xmn31a.nsg13_lv_pmos[ids]
let i_nb = @n.xdut.xcore.xarray.xmn31b.nsg13_lv_pmos[ids]
let i_lsb_pa = @n.xdut.xcore.xarray.xmp63a.nsg13_lv_pmos[ids]
let i_lsb_pb = @n.xdut.xcore.xarray.xmp63b.nsg13_lv_pmos[ids]
let i_lsb_na = @n.xdut.xcore.xarray.xmn63a.nsg13_lv_pmos[ids]
let i_lsb_nb = @n.xdut.xcore.xarray.xmn63b.nsg13_lv_pmos[ids]
let v_com_lsb = v(xdut.xcore.xarray.com63)
wrdata fingers.txt i_pa i_pb i_na i_nb i_lsb_pa i_lsb_pb i_lsb_na i_lsb_nb v_com_lsb
.endc
.end
