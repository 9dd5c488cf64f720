* dac_clkdrv: CK and CKB for the cell registers, CKD for the datapath
.subckt dac_clkdrv VDD VSS CLK CK CKB CKD

* input
XMN1 a CLK VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMP1 a CLK VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6

* CK, three inverters
XMN2 k1 a VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3
XMP2 k1 a VDD VDD sg13_lv_pmos w=12u l=0.13u ng=6
XMN3 k2 k1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
XMP3 k2 k1 VDD VDD sg13_lv_pmos w=32u l=0.13u ng=16
XMN4 CK k2 VSS VSS sg13_lv_nmos w=44u l=0.13u ng=22 $ 67 x 7.9 fF of register CK pins and 150 fF wire, edge about 95 ps at ss_hot
XMP4 CK k2 VDD VDD sg13_lv_pmos w=96u l=0.13u ng=48

* CKB, pass gate and two inverters
* The pass gate stands in for the first inverter of the CK path, so both outputs see the same number
* of stages. CKB drives only the masters' NMOS pass gates, under a third of the CK load, hence the
* smaller stages.
XMN5 a VDD b1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ sets the CK-CKB skew at the CK rising edge
XMP5 a VSS b1 VDD sg13_lv_pmos w=6.5u l=0.13u ng=3 $ and at the falling edge
XMN6 b2 b1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMP6 b2 b1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XMN7 CKB b2 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5 $ 67 x 2.2 fF of register CKB pins and 150 fF wire
XMP7 CKB b2 VDD VDD sg13_lv_pmos w=20u l=0.13u ng=10

* CKD, datapath copy of CK
XMN8 CKD k2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ 30 fF, one clock-tree buffer and wire
XMP8 CKD k2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
.ends
