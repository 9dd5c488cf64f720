* dac_decap_vdda: decoupling of the array supply against either ground
.subckt dac_decap_vdda VDD VSS

* bare bank, 101 pF
XMC1 VSS VDD VSS VSS sg13_lv_nmos w=8000u l=1u ng=800

* damping branch, 302 pF behind 2.2 ohm, which holds the Q of both VDDA modes near one
XRD1 VDD d1 VSS rsil w=10u l=5u b=0
XMD1 VSS d1 VSS VSS sg13_lv_nmos w=12000u l=1u ng=1200
XRD2 VDD d2 VSS rsil w=10u l=5u b=0
XMD2 VSS d2 VSS VSS sg13_lv_nmos w=12000u l=1u ng=1200
.ends dac_decap_vdda
