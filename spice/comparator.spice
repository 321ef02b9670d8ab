.subckt comparator inp inn clk rst outp outn vdd vss

* STRONGARM LATCH
XMtail tail clk foot vss sg13_lv_nmos w=2u l=0.13u   ; decision time at 1 mV within the ss_cold budget
XMen foot run vss vss sg13_lv_nmos w=4u l=0.13u   ; twice the tail, so the strobe hardly slows
XMinp dp inp tail vss sg13_lv_nmos w=2u l=0.2u ng=2   ; offset within the 50 mV 3-sigma budget
XMinn dn inn tail vss sg13_lv_nmos w=2u l=0.2u ng=2
XMnp outa outb dp vss sg13_lv_nmos w=1u l=0.13u
XMnn outb outa dn vss sg13_lv_nmos w=1u l=0.13u
XMpp outa outb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpn outb outa vdd vdd sg13_lv_pmos w=1u l=0.13u

* RESET
* The input pair drains are reset with the outputs, so no charge from the
* previous decision is left to pull the next one.
XMra outa clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrb outb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrp dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrn dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* RESET RELEASE
* In the column rst falls while clk is high, and a tail enabled there would start a decision on nothing. rst clears
* run at once, but run is set again only while clk and rst are both low, so the tail stays off and the output stays
* at 0 until the next strobe.
Xidle idle rst clk vdd vss sg13g2_nor2_1
Xrun run rst force vdd vss sg13g2_nor2_1
Xforce force idle run vdd vss sg13g2_nor2_1

* SR LATCH
* Inverters isolate the latch nodes from the NOR latch, whose input capacitance
* depends on the stored bit and would otherwise favour the last decision.
* force holds outp at 0 and outn at 1.
Xbufa seta outa vdd vss sg13g2_inv_1
Xbufb setb outb vdd vss sg13g2_inv_1
Xsetp outp setb outn force vdd vss sg13g2_nor3_1
Xsetn outn seta run outp vdd vss sg13g2_a21oi_1

* WIRE LOADS
* Estimated from the kit's 0_1k wire-load table (sg13g2_stdcell liberty): 0.1 fF/um over the table's length for the
* net's fanout, counting each gate and each drain or source beyond the first, so 0.64, 1.45, 2.25 and 3.86 fF for
* a fanout of 1, 2, 3 and 5. The two sides of the latch carry the same. The ports' wires are the column's.
.param wfo1=0.64f wfo2=1.45f wfo3=2.25f wfo5=3.86f
xwtail tail vss cparasitic c={wfo2}
xwfoot foot vss cparasitic c={wfo1}
xwdp dp vss cparasitic c={wfo2}
xwdn dn vss cparasitic c={wfo2}
xwouta outa vss cparasitic c={wfo5}
xwoutb outb vss cparasitic c={wfo5}
xwidle idle vss cparasitic c={wfo1}
xwrun run vss cparasitic c={wfo3}
xwforce force vss cparasitic c={wfo2}
xwseta seta vss cparasitic c={wfo1}
xwsetb setb vss cparasitic c={wfo1}

.ends comparator
