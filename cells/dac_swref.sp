* dac_swref: OFF level of the switch gates (VSW) from a leak servo
.subckt dac_swref VDD VSS VSW
XSERVO VDD VSS VSW VSW dac_swref_servo
.ends dac_swref

* The OFF replica's gate is a pin of its own, so the loop bench can break the loop there.
.subckt dac_swref_servo VDD VSS VSW SENSE

* bias from a poly resistor
XRB1 VDD rb1 VSS rppd w=0.5u l=38u b=0
XRB2 rb1 rb2 VSS rppd w=0.5u l=38u b=0
XRB3 rb2 rb3 VSS rppd w=0.5u l=38u b=0
XRB4 rb3 rb4 VSS rppd w=0.5u l=38u b=0
XRB5 rb4 rb5 VSS rppd w=0.5u l=38u b=0
XRB6 rb5 rb6 VSS rppd w=0.5u l=38u b=0
XRB7 rb6 rb7 VSS rppd w=0.5u l=38u b=0
XRB8 rb7 nb VSS rppd w=0.5u l=38u b=0 $ 160 kohm, 4 to 7 uA over the corners
XMNB nb nb VSS VSS sg13_lv_nmos w=10u l=8u ng=10 $ ten units
XMNP pb nb VSS VSS sg13_lv_nmos w=10u l=8u ng=10
XMPB pb pb VDD VDD sg13_lv_pmos w=10u l=2u ng=5

* replica pair
* The ON replica is a quarter of one switch side and runs near the array's current density, 18 uA
* at tt against 15.6 uA. The density only moves the leak ratio through moderate inversion, at ss_cold.
XMPS com pb VDD VDD sg13_lv_pmos w=32u l=2u ng=16 $ 3.2 times the bias, 32 reference units
XMON1 VSS VSS com com sg13_lv_pmos w=3u l=0.14u ng=1 $ one finger of each switch length
XMON2 VSS VSS com com sg13_lv_pmos w=3u l=0.3u ng=1
XMOFF1a leak SENSE com com sg13_lv_pmos w=12u l=0.14u ng=4 $ eight array switches, 32 times the ON replica
XMOFF1b leak SENSE com com sg13_lv_pmos w=12u l=0.3u ng=4
XMOFF2a leak SENSE com com sg13_lv_pmos w=12u l=0.14u ng=4
XMOFF2b leak SENSE com com sg13_lv_pmos w=12u l=0.3u ng=4
XMOFF3a leak SENSE com com sg13_lv_pmos w=12u l=0.14u ng=4
XMOFF3b leak SENSE com com sg13_lv_pmos w=12u l=0.3u ng=4
XMOFF4a leak SENSE com com sg13_lv_pmos w=12u l=0.14u ng=4
XMOFF4b leak SENSE com com sg13_lv_pmos w=12u l=0.3u ng=4
XMOFF5a leak SENSE com com sg13_lv_pmos w=12u l=0.14u ng=4
XMOFF5b leak SENSE com com sg13_lv_pmos w=12u l=0.3u ng=4
XMOFF6a leak SENSE com com sg13_lv_pmos w=12u l=0.14u ng=4
XMOFF6b leak SENSE com com sg13_lv_pmos w=12u l=0.3u ng=4
XMOFF7a leak SENSE com com sg13_lv_pmos w=12u l=0.14u ng=4
XMOFF7b leak SENSE com com sg13_lv_pmos w=12u l=0.3u ng=4
XMOFF8a leak SENSE com com sg13_lv_pmos w=12u l=0.14u ng=4
XMOFF8b leak SENSE com com sg13_lv_pmos w=12u l=0.3u ng=4

* leak against reference
* The leak is mirrored twice onto the gate node, where one reference unit pulls against it, so more
* leak than 1/32 of the ON replica's current raises the follower's gate.
XMLD leak leak VSS VSS sg13_lv_nmos w=8u l=4u ng=4 $ weak inversion keeps the replica's drain at 0.1 to 0.28 V
XMLC pl ncas lm VSS sg13_lv_nmos w=12u l=1u ng=2 $ holds the mirror's drain near the diode's; unmatched, DIBL gave 30 to 50 % more current
XMLM lm leak VSS VSS sg13_lv_nmos w=8u l=4u ng=4
XMPL pl pl VDD VDD sg13_lv_pmos w=4u l=8u ng=2
XMPG gate pl VDD VDD sg13_lv_pmos w=4u l=8u ng=2
XMNRC gate ncas nr VSS sg13_lv_nmos w=12u l=1u ng=2 $ cascode; the bare unit held the DC loop gain near 40
XMNR nr nb VSS VSS sg13_lv_nmos w=1u l=8u ng=1 $ one unit, 1/32 of the ON replica
XMPC ncas pb VDD VDD sg13_lv_pmos w=2u l=2u ng=1 $ cascode gate, about 1 uA
XMNC ncas ncas VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* compensation
* The gate node is the dominant pole. The follower's pole is lowest at no load (bleed only, into the
* decoupling), so the crossover sits near 0.1 to 0.2 MHz at every corner.
XCG VSS gate VSS VSS sg13_lv_nmos w=40u l=20u ng=2 $ about 10 pF

* output
XMF VDD gate VSW VSS sg13_lv_nmos w=300u l=0.3u ng=60 $ wide, keeps the gate below 0.9 V at 3.6 mA and ss_hot
* The bleed sets the follower's standing current against the gates' charge: a busy code adds about
* 0.2 mA at once, which the loop takes back only over microseconds. At 1 mA the follower's VGS moves
* 5 to 7 mV for it, against 18 to 23 mV at 100 uA (runs/swref.md, the bleed).
XRL1 VSW VSS VSS rppd w=20u l=22u b=0 $ bleed, about 1 mA at tt
.ends dac_swref_servo
