* decap_z: impedance at the die of each decoupling bank with its package, one copy a supply pair
VDD supply 0 {vdd}

.subckt die_supplies supply vdda vssa vdds vsss
RWVDDA1 supply wvdda1 0.1
LWVDDA1 wvdda1 vdda 1n
RWVDDA2 supply wvdda2 0.1
LWVDDA2 wvdda2 vdda 1n
RWVSSA1 0 wvssa1 0.1
LWVSSA1 wvssa1 vssa 1n
RWVSSA2 0 wvssa2 0.1
LWVSSA2 wvssa2 vssa 1n
RWVDDS1 supply wvdds1 0.1
LWVDDS1 wvdds1 vdds 1n
RWVDDS2 supply wvdds2 0.1
LWVDDS2 wvdds2 vdds 1n
RWVSSS1 0 wvsss1 0.1
LWVSSS1 wvsss1 vsss 1n
RWVSSS2 0 wvsss2 0.1
LWVSSS2 wvsss2 vsss 1n
XDECA vdda vssa dac_decap_vdda
XDECS1 vdds vsss dac_decap_vdds
XDECS2 vdds vsss dac_decap_vdds
XDECX1 vdda vsss dac_decap_vdda
XDECX2 vdda vsss dac_decap_vdda
XDECX3 vdda vsss dac_decap_vdda
.ends

* 1 A into each pair in turn
XA supply a_vdda a_vssa a_vdds a_vsss die_supplies
IA a_vssa a_vdda dc 0 ac 1
XS supply s_vdda s_vssa s_vdds s_vsss die_supplies
IS s_vsss s_vdds dc 0 ac 1
XX supply x_vdda x_vssa x_vdds x_vsss die_supplies
IX x_vsss x_vdda dc 0 ac 1

.control
ac dec 200 1meg 10g
let z_vdda_vssa = mag(v(a_vdda) - v(a_vssa))
let z_vdds_vsss = mag(v(s_vdds) - v(s_vsss))
let z_vdda_vsss = mag(v(x_vdda) - v(x_vsss))
set wr_singlescale
set wr_vecnames
wrdata decap_z.txt z_vdda_vssa z_vdds_vsss z_vdda_vsss
.endc
.end
