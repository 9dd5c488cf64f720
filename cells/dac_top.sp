* dac_top: the analog macro, bias loop around the core
.subckt dac_top VDDA VSSA VDDS VSSS CLK VREF FSADJ IOUTP IOUTN CKD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42
+ T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 B0 B1 B2 B3

* loop: the OTA holds FSADJ at VREF through VBN
XOTA VDDA VSSA VREF FSADJ VBN VBT dac_ota
XGBIAS VDDA VSSA VBN FSADJ VBT IBL0 IBL1 dac_gbias

XCORE VDDA VSSA VDDS VSSS VSW CLK IBL0 IBL1 IOUTP IOUTN CKD T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17
+ T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44
+ T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 B0 B1 B2 B3
+ dac_core

* OFF level of the switch gates, with its own decoupling
XSWREF VDDS VSSS VSW dac_swref
XDECW VSW VSSS dac_decap_vsw

* decoupling of each supply pair, and of VDDA against VSSS, which holds the ON switches' gate drive
* to the sources' supply when the register bursts lift VSSS
* The ON gates sit on VSSS and drag the common nodes with it, so VSSS's ring after a full-scale step
* reaches the outputs. Two VDDS banks and three VDDA-VSSS banks take settling at ss_hot from 2.10 to
* 1.72 ns; either alone left it at 2.07 or 2.05 ns (runs/settle_vsss.md).
XDECA VDDA VSSA dac_decap_vdda
XDECS1 VDDS VSSS dac_decap_vdds
XDECS2 VDDS VSSS dac_decap_vdds
XDECX1 VDDA VSSS dac_decap_vdda
XDECX2 VDDA VSSS dac_decap_vdda
XDECX3 VDDA VSSS dac_decap_vdda

* wire loads: bias lines from the global mirror to the array
XCWIBL0 IBL0 VSSA cparasitic c=50f
XCWIBL1 IBL1 VSSA cparasitic c=50f
XCWVBN VBN VSSA cparasitic c=20f
.ends dac_top
