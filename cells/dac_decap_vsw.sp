* dac_decap_vsw: MOS and MIM decoupling of VSW to VSS
.subckt dac_decap_vsw VSW VSS

* NMOS bank, 52,000 um^2
* VSW sits near the NMOS threshold, so the bank gives 2.2 to 2.8 fF/um^2 at ss_cold (VSW 0.22 V) and
* 8 to 11 fF/um^2 at the other corners. ss_cold sets its size: a full-scale step (2 pC) leaves
* VSW 9.5 mV low 2 ns later there.
XMC1 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC2 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC3 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC4 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC5 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC6 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC7 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC8 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC9 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC10 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC11 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC12 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC13 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC14 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC15 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC16 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC17 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC18 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC19 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC20 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC21 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC22 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC23 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC24 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC25 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200
XMC26 VSS VSW VSS VSS sg13_lv_nmos w=2000u l=1u ng=200

* MIM over the NMOS bank, 79 pF in the same area
XCM1 VSW VSS cap_cmim w=40u l=40u
XCM2 VSW VSS cap_cmim w=40u l=40u
XCM3 VSW VSS cap_cmim w=40u l=40u
XCM4 VSW VSS cap_cmim w=40u l=40u
XCM5 VSW VSS cap_cmim w=40u l=40u
XCM6 VSW VSS cap_cmim w=40u l=40u
XCM7 VSW VSS cap_cmim w=40u l=40u
XCM8 VSW VSS cap_cmim w=40u l=40u
XCM9 VSW VSS cap_cmim w=40u l=40u
XCM10 VSW VSS cap_cmim w=40u l=40u
XCM11 VSW VSS cap_cmim w=40u l=40u
XCM12 VSW VSS cap_cmim w=40u l=40u
XCM13 VSW VSS cap_cmim w=40u l=40u
XCM14 VSW VSS cap_cmim w=40u l=40u
XCM15 VSW VSS cap_cmim w=40u l=40u
XCM16 VSW VSS cap_cmim w=40u l=40u
XCM17 VSW VSS cap_cmim w=40u l=40u
XCM18 VSW VSS cap_cmim w=40u l=40u
XCM19 VSW VSS cap_cmim w=40u l=40u
XCM20 VSW VSS cap_cmim w=40u l=40u
XCM21 VSW VSS cap_cmim w=40u l=40u
XCM22 VSW VSS cap_cmim w=40u l=40u
XCM23 VSW VSS cap_cmim w=40u l=40u
XCM24 VSW VSS cap_cmim w=40u l=40u
XCM25 VSW VSS cap_cmim w=40u l=40u
XCM26 VSW VSS cap_cmim w=40u l=40u
XCM27 VSW VSS cap_cmim w=40u l=40u
XCM28 VSW VSS cap_cmim w=40u l=40u
XCM29 VSW VSS cap_cmim w=40u l=40u
XCM30 VSW VSS cap_cmim w=40u l=40u
XCM31 VSW VSS cap_cmim w=40u l=40u
XCM32 VSW VSS cap_cmim w=40u l=40u
XCM33 VSW VSS cap_cmim w=40u l=40u
.ends dac_decap_vsw
