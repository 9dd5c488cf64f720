* dac_decap_vdds: decoupling of the cell registers' and clock driver's supply
.subckt dac_decap_vdds VDD VSS

* bare bank, 605 pF
* It delivers the burst after each clock edge. Gate on VDD holds the channel in inversion, and 1 um
* fingers keep the channel resistance that the quasi-static model leaves out small against the
* damping branch.
XMC1 VSS VDD VSS VSS sg13_lv_nmos w=12000u l=1u ng=1200
XMC2 VSS VDD VSS VSS sg13_lv_nmos w=12000u l=1u ng=1200
XMC3 VSS VDD VSS VSS sg13_lv_nmos w=12000u l=1u ng=1200
XMC4 VSS VDD VSS VSS sg13_lv_nmos w=12000u l=1u ng=1200

* damping branch, 1.81 nF behind 1.28 ohm
* The series resistance is near sqrt(L/C) of the bare bank against the two pins' loop of 1 nH, which
* takes the Q of both package modes below one.
XRD1 VDD d1 VSS rsil w=10u l=9.7u b=0
XMD1 VSS d1 VSS VSS sg13_lv_nmos w=24000u l=1u ng=2400
XRD2 VDD d2 VSS rsil w=10u l=9.7u b=0
XMD2 VSS d2 VSS VSS sg13_lv_nmos w=24000u l=1u ng=2400
XRD3 VDD d3 VSS rsil w=10u l=9.7u b=0
XMD3 VSS d3 VSS VSS sg13_lv_nmos w=24000u l=1u ng=2400
XRD4 VDD d4 VSS rsil w=10u l=9.7u b=0
XMD4 VSS d4 VSS VSS sg13_lv_nmos w=24000u l=1u ng=2400
XRD5 VDD d5 VSS rsil w=10u l=9.7u b=0
XMD5 VSS d5 VSS VSS sg13_lv_nmos w=24000u l=1u ng=2400
XRD6 VDD d6 VSS rsil w=10u l=9.7u b=0
XMD6 VSS d6 VSS VSS sg13_lv_nmos w=24000u l=1u ng=2400
.ends dac_decap_vdds
