* dac_latch: edge-triggered cell register with low-crossing switch drive
.subckt dac_latch VDD VSS CK CKB D Q QB

* master latch, open while CK is low
XMN1 D CKB m1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 $ wide to shorten the setup time
XMP1 D CK m1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN2 m2 m1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP2 m2 m1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
* keeper from m2, so the loop closes one stage behind the pass gate and the setup time stays short
XMN3 m1 CK fn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMN4 fn m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP3 m1 CKB fp VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMP4 fp m2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* data buffers for the set and reset gates
XMN5 m3 m2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP5 m3 m2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMN20 m4 m3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP20 m4 m3 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1

* set and reset, high while CK is high
* Set takes m3 and reset m4, two and three stages behind the master's pass gate, so a new word
* entering the master as CK falls reaches them after CK has shut these gates.
XMN6 sb CK sx VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 $ the only large CK load, sets the CK pin capacitance
XMN7 sx m3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMP6 sb CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP7 sb m3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN8 s sb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP8 s sb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3 $ drives the 10u pull-down and its delay inverter
XMN9 rb CK rx VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XMN10 rx m4 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMP9 rb CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP10 rb m4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN11 r rb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP11 r rb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3

* switch gate drive
* The falling side is pulled down directly by s or r. The rising side is pulled up one inverter later
* (sd, rd), so the falling gate is low before the other one leaves ground. The pull-down of sd and rd
* sets that delay and with it the crossing (about 65 mV at ss_cold, 140 mV at ff_hot).
XMN12 QB s VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5 $ about 60 fF of switch gate and wire
XMN13 Q r VSS VSS sg13_lv_nmos w=10u l=0.13u ng=5
XMN14 sd s VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ crossing delay
XMP14 sd s VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMN15 rd r VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP15 rd r VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP16 Q sd VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ rise about 100 ps at ss_hot
XMP17 QB rd VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* slave state, held between edges
XMP18 QB Q VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XMP19 Q QB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XMN16 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN17 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
