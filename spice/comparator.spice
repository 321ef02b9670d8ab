.subckt comparator inp inn clk outp outn vdd vss

* STRONGARM LATCH
XMtail tail clk vss vss sg13_lv_nmos w=2u l=0.13u   $ 1.33 ns at 1 mV at ss_cold, schematic
XMinp dp inp tail vss sg13_lv_nmos w=2u l=0.2u ng=2   $ offset sigma 9.8 mV over 30 samples at tt, schematic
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

* SR LATCH
* Inverters isolate the latch nodes from the NOR latch, whose input capacitance
* depends on the stored bit and would otherwise favour the last decision.
Xbufa seta outa vdd vss sg13g2_inv_1
Xbufb setb outb vdd vss sg13g2_inv_1
Xsetp outp setb outn vdd vss sg13g2_nor2_1
Xsetn outn seta outp vdd vss sg13g2_nor2_1

.ends
