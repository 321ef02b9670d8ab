.subckt clkgen clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db chop1 chop2 chop1d chop1db chop2d chop2db phir phirb rsts rstsb vdd vss

* INPUT
* clk reaches the phase 2 gate late, so phi2 holds on past the clk rise and the integration window gains what the
* gap delays take from it. The skew is built from fast cells, whose delay grows more at ss_cold than the delay cells
* of the gap path, so it lengthens the short ss_cold window most.
Xinb clkb clk vdd vss sg13g2_inv_1
Xskew1 skew1 clk vdd vss sg13g2_dlygate4sd2_1
Xskew2 skew2 skew1 vdd vss sg13g2_dlygate4sd2_1
Xskew3 skew3 skew2 vdd vss sg13g2_dlygate4sd1_1
Xskew4 skew4 skew3 vdd vss sg13g2_inv_1
Xskew5 clkd skew4 vdd vss sg13g2_inv_1

* NON-OVERLAP LATCH
* Each NOR waits for the other phase's delayed (last-off) output plus one delay
* cell, which sets the non-overlap gap.
Xnor1 set1 clkb fb2 vdd vss sg13g2_nor2_1
Xnor2 set2 clkd fb1 vdd vss sg13g2_nor2_1
Xgap1 fb1 phi1d vdd vss sg13g2_dlygate4sd3_1
Xgap2 fb2 phi2d vdd vss sg13g2_dlygate4sd3_1

* PHASE 1
Xa1 a1 set1 vdd vss sg13g2_inv_1
Xt1 t1 a1 vdd vss sg13g2_inv_1
Xphi1 phi1 a1 vdd vss sg13g2_inv_4   ; an inv_2 slows the fall and eats the top-plate lead
Xphi1b phi1b t1 vdd vss sg13g2_inv_2
Xlead1 e1 t1 vdd vss sg13g2_dlygate4sd2_1
Xf1 f1 e1 vdd vss sg13g2_inv_1
Xphi1db phi1db e1 vdd vss sg13g2_inv_4   ; two 12u PMOS gates of the sampling switches
Xphi1d phi1d f1 vdd vss sg13g2_inv_4

* PHASE 2
* phi2db strobes the comparator, one stage ahead of the fall of phi2d that ends the DAC selects.
Xa2 a2 set2 vdd vss sg13g2_inv_1
Xt2 t2 a2 vdd vss sg13g2_inv_1
Xphi2 phi2 a2 vdd vss sg13g2_inv_4
Xphi2b phi2b t2 vdd vss sg13g2_inv_2
Xlead2 e2 t2 vdd vss sg13g2_dlygate4sd2_1
Xf2 f2 e2 vdd vss sg13g2_inv_1
Xphi2db phi2db e2 vdd vss sg13g2_inv_4   ; comparator tail and reset gates
Xphi2d phi2d f2 vdd vss sg13g2_inv_2

* RESET SYNCHRONISER
* rst is taken at a clk rise. Once the flip-flop holds it low, the latch is cleared where clk and phi1 are both low,
* at the end of that phi1, so rsts falls in the gap before phi2. rst sets the latch directly, and rsts rises with it.
Xtake taken clk rst vdd vdd vss sg13g2_dfrbpq_1
Xclear clear taken clk t1 vdd vss sg13g2_nor3_1
Xhold hold clear released vdd vss sg13g2_nor2_1
Xrelease released rst hold vdd vss sg13g2_nor2_1
Xrsts rsts released vdd vss sg13g2_inv_2   ; reset switches and the comparator
Xrstsb rstsb rsts vdd vss sg13g2_inv_2   ; the Ci short's 12u PMOS

* CHOP FLIP-FLOP
* It toggles on phi1 delayed past the comparator decision, and rsts holds it clear through the phi1 of its release,
* so the first phi2 after reset is straight.
Xcd1 cd1 t1 vdd vss sg13g2_dlygate4sd3_1
Xcd2 cd2 cd1 vdd vss sg13g2_dlygate4sd1_1
Xtoggle q qb cd2 qb released vdd vss sg13g2_dfrbp_1

* CHOP NON-OVERLAP
* Each NOR waits for the other phase's delayed (last-off) output plus one delay cell.
Xnc1 c1set q fc2 vdd vss sg13g2_nor2_1
Xnc2 c2set qb fc1 vdd vss sg13g2_nor2_1
Xfc1 fc1 chop1d vdd vss sg13g2_dlygate4sd2_1
Xfc2 fc2 chop2d vdd vss sg13g2_dlygate4sd2_1

* CHOP DRIVERS
* chop1 and chop2 drive the input chopper. The output chopper's pair follows one and two stages later, so the
* input chopper opens first and the OTA inputs keep only the settled error when they leave their islands.
Xc1a c1a c1set vdd vss sg13g2_inv_1
Xchop1 chop1 c1a vdd vss sg13g2_inv_2
Xchop1db chop1db chop1 vdd vss sg13g2_inv_2   ; two 24u PMOS gates of the output chopper
Xchop1d chop1d chop1db vdd vss sg13g2_inv_2   ; two 12u NMOS gates of the output chopper
Xc2a c2a c2set vdd vss sg13g2_inv_1
Xchop2 chop2 c2a vdd vss sg13g2_inv_2
Xchop2db chop2db chop2 vdd vss sg13g2_inv_2
Xchop2d chop2d chop2db vdd vss sg13g2_inv_2

* CMFB REFRESH PHASE
* phir runs from a fixed delay after phi1 rises to the end of phi1. The delay outlasts the swap at every corner,
* so the CMFB's switches move only once both choppers have closed, and it does not pass through the flip-flop, so
* the refresh also runs under reset.
* The delay is two long-channel inverters, each charging the next one's gate through a 1.6 um channel, and two kit
* inverters that square the edge. They take about a quarter of the energy of a chain of kit delay cells as long.
* Long channels slow more when hot than the kit cells do, and phir starts 0.55 to 0.98 ns after the swap ends.
XLN1 late1 cd2 vss vss sg13_lv_nmos w=0.15u l=1.6u   ; late1 falls once cd2 rises, and its fall sets the delay
XLP1 late1 cd2 vdd vdd sg13_lv_pmos w=0.3u l=1.6u
XLN2 late2 late1 vss vss sg13_lv_nmos w=0.15u l=1.6u
XLP2 late2 late1 vdd vdd sg13_lv_pmos w=0.3u l=1.6u   ; late2 rises with it
Xlate3 late3 late2 vdd vss sg13g2_inv_1
Xlate4 late late3 vdd vss sg13g2_inv_1
Xphirn phirn t1 late vdd vss sg13g2_nand2_1
Xphir phir phirn vdd vss sg13g2_inv_1
Xphirb phirb phir vdd vss sg13g2_inv_1

* WIRE LOADS
* Estimated from the kit's 0_1k wire-load table (sg13g2_stdcell liberty): 0.1 fF/um over the table's length for the
* net's fanout, so 0.64, 1.45, 2.25 and 3.86 fF for a fanout of 1, 2, 3 and 5. The ports' wires are the column's.
.param wfo1=0.64f wfo2=1.45f wfo3=2.25f wfo5=3.86f
xwclkb clkb vss cparasitic c={wfo1}
xwskew1 skew1 vss cparasitic c={wfo1}
xwskew2 skew2 vss cparasitic c={wfo1}
xwskew3 skew3 vss cparasitic c={wfo1}
xwskew4 skew4 vss cparasitic c={wfo1}
xwclkd clkd vss cparasitic c={wfo1}
xwset1 set1 vss cparasitic c={wfo1}
xwset2 set2 vss cparasitic c={wfo1}
xwfb1 fb1 vss cparasitic c={wfo1}
xwfb2 fb2 vss cparasitic c={wfo1}
xwa1 a1 vss cparasitic c={wfo2}
xwa2 a2 vss cparasitic c={wfo2}
xwt1 t1 vss cparasitic c={wfo5}
xwt2 t2 vss cparasitic c={wfo2}
xwe1 e1 vss cparasitic c={wfo2}
xwe2 e2 vss cparasitic c={wfo2}
xwf1 f1 vss cparasitic c={wfo1}
xwf2 f2 vss cparasitic c={wfo1}
xwtaken taken vss cparasitic c={wfo1}
xwclear clear vss cparasitic c={wfo1}
xwhold hold vss cparasitic c={wfo1}
xwreleased released vss cparasitic c={wfo3}
xwcd1 cd1 vss cparasitic c={wfo1}
xwcd2 cd2 vss cparasitic c={wfo2}
xwq q vss cparasitic c={wfo1}
xwqb qb vss cparasitic c={wfo2}
xwc1set c1set vss cparasitic c={wfo1}
xwc2set c2set vss cparasitic c={wfo1}
xwfc1 fc1 vss cparasitic c={wfo1}
xwfc2 fc2 vss cparasitic c={wfo1}
xwc1a c1a vss cparasitic c={wfo1}
xwc2a c2a vss cparasitic c={wfo1}
xwlate1 late1 vss cparasitic c={wfo1}
xwlate2 late2 vss cparasitic c={wfo1}
xwlate3 late3 vss cparasitic c={wfo1}
xwlate late vss cparasitic c={wfo1}
xwphirn phirn vss cparasitic c={wfo1}

.ends clkgen
