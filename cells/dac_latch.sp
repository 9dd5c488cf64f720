* dac_latch: cell register with a low-swing make-before-break switch drive
.subckt dac_latch VDD VSS VSW CK CKB D Q QB

* master, open while CK is low
XMN1 D CKB x VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ x follows the kit buffer's slow edge
XMP1 D CK x VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ as XMN1 for a rising D
XMN2 xb x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives one set device
XMP2 xb x VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ twice the NMOS, threshold near mid-supply
XMN3 x xb VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 $ keeper, D overrides it through the pass gate
XMP3 x xb VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 $ as XMN3

* slave, set and reset through NMOS while CK is high
* Each side has its own CK device next to the slave node, so the two sides share no node and the
* master's new code, which turns x and xb on together for a moment, cannot pull s toward r.
XMN4 s CK ns VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ 7.9 fF CK pin in all, the clock driver's power
XMN5 ns x VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 $ with XMN4 beats XMP8 by about 4 to 1
XMN6 r CK nr VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ as XMN4
XMN7 nr xb VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 $ as XMN5
* The PMOS are weak, so a set pulls its node down fast and the other node rises late. The late
* rise turns the pull-up on, which gives the make-before-break delay.
XMP8 s r VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 $ r and s rise about 35 ps after QB or Q is down at ss_hot
XMN8 s r VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ only holds s low
XMP9 r s VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 $ as XMP8
XMN9 r s VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as XMN8

* early edges for the pull-downs, one inverter behind the falling slave node
XMN10 p s VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ threshold near mid-supply, so p falls early in s's slow rise
XMP10 p s VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ p rises in about 30 ps into XMN12
XMN11 n r VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ as XMN10
XMP11 n r VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ as XMP10

* switch gates, low to VSS and high to VSW
XMN12 QB p VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ 97 fF gate and line, fall about 95 ps at ss_hot, 4 um dipped com 54 mV at ff_hot
XMN13 VSW s QB VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ source at VSW with body effect, rise about 210 ps at ss_hot
XMN14 Q n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 $ as XMN12
XMN15 VSW r Q VSS sg13_lv_nmos w=5u l=0.13u ng=2 $ as XMN13
.ends
