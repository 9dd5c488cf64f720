* dac_ota: five-transistor OTA of the reference loop
.subckt dac_ota VDD VSS INP INN OUT VBT
* INP, the diode side, takes VREF and INN takes FSADJ. FSADJ rises with VBN, so it goes
* to the inverting input to make the loop negative.
* Each device but the tail is a self-cascode pair with one gate. A plain device in this
* kit has an intrinsic gain near 50, which left up to 7 mV of systematic offset across the
* corners' spread between VBN and the mirror node.

* input pair
XM1 x1 INP tail VSS sg13_lv_nmos w=8u l=8u ng=2 $ long L lowers Vth for the 0.6 V common mode, 64 um^2 for 0.7 mV sigma
XM1C mirror INP x1 VSS sg13_lv_nmos w=32u l=2u ng=4 $ four times the W/L of the lower half
XM2 x2 INN tail VSS sg13_lv_nmos w=8u l=8u ng=2
XM2C OUT INN x2 VSS sg13_lv_nmos w=32u l=2u ng=4

* mirror load
XM3 y3 mirror VDD VDD sg13_lv_pmos w=8u l=4u ng=2 $ wide enough to hold the mirror node up at ss, 1.08 V
XM3C mirror mirror y3 VDD sg13_lv_pmos w=32u l=1u ng=4
XM4 y4 mirror VDD VDD sg13_lv_pmos w=8u l=4u ng=2
XM4C OUT mirror y4 VDD sg13_lv_pmos w=32u l=1u ng=4

* tail
XM5 tail VBT VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ a quarter of the VBT diode, about 2.8 uA keeps the OTA's gm low
.ends dac_ota
