* dac_latch: cell register with a low-swing make-before-break switch drive
.subckt dac_latch VDD VSS VSW CK CKB D Q QB

* master, open while CK is low
XMN1 D CKB x VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP1 D CK x VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN2 xb x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP2 xb x VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMN3 x xb VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 $ keeper, D overrides it through the pass gate
XMP3 x xb VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1

* slave, set and reset through NMOS while CK is high
* Each side has its own CK device next to the slave node, so the two sides share no node and the
* master's new code, which turns x and xb on together for a moment, cannot pull s toward r.
XMN4 s CK ns VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN5 ns x VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XMN6 r CK nr VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN7 nr xb VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
* Weak PMOS, so a set pulls its node down fast and the other node rises late. The late rise gates
* the pull-ups, which gives the make-before-break delay.
XMP8 s r VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XMN8 s r VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP9 r s VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XMN9 r s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* early edges for the pull-downs, one inverter behind the falling slave node
XMN10 p s VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMP10 p s VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMN11 n r VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMP11 n r VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* switch gates, low to VSS and high to VSW
XMN12 QB p VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMN13 VSW s QB VSS sg13_lv_nmos w=5u l=0.13u ng=2
XMN14 Q n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMN15 VSW r Q VSS sg13_lv_nmos w=5u l=0.13u ng=2
.ends
