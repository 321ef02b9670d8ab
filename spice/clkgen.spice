.subckt clkgen clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db chop1 chop2 chop1d chop1db chop2d chop2db phir phirb vdd vss

* INPUT
* clk reaches the phase 2 gate two delay cells late, so phi2 holds on past the
* clk rise and the integration window gains what the gap delays take from it.
* Xskew2 stretches more at ss_cold than at ff_hot, so it lengthens the short ss_cold
* window most. It also delays phi1, and at ss_cold the comparator decision then lands
* 3.44 ns after the clk rise, against 3.5 ns allowed by the falling-edge register (schematic).
Xinb clkb clk vdd vss sg13g2_inv_1
Xskew clks clk vdd vss sg13g2_dlygate4sd3_1
Xskew2 clkd clks vdd vss sg13g2_dlygate4sd1_1   $ window 6.81 ns at ss_cold, 7.18 at ff_hot, schematic

* NON-OVERLAP LATCH
* Each NOR waits for the other phase's delayed (last-off) output plus one delay
* cell, which sets the non-overlap gap.
Xnor1 set1 clkb fb2 vdd vss sg13g2_nor2_1
Xnor2 set2 clkd fb1 vdd vss sg13g2_nor2_1
Xgap1 fb1 phi1d vdd vss sg13g2_dlygate4sd3_1   $ gap 0.43 ns at ff_hot, schematic
Xgap2 fb2 phi2d vdd vss sg13g2_dlygate4sd3_1

* PHASE 1
Xa1 a1 set1 vdd vss sg13g2_inv_1
Xt1 t1 a1 vdd vss sg13g2_inv_1
Xphi1 phi1 a1 vdd vss sg13g2_inv_4   $ an inv_2 slows the fall and eats the top-plate lead
Xphi1b phi1b t1 vdd vss sg13g2_inv_2
Xlead1 e1 t1 vdd vss sg13g2_dlygate4sd2_1   $ lead 0.24 ns at ff_hot, schematic
Xf1 f1 e1 vdd vss sg13g2_inv_1
Xphi1db phi1db e1 vdd vss sg13g2_inv_4   $ four 4u PMOS gates
Xphi1d phi1d f1 vdd vss sg13g2_inv_4

* PHASE 2
Xa2 a2 set2 vdd vss sg13g2_inv_1
Xt2 t2 a2 vdd vss sg13g2_inv_1
Xphi2 phi2 a2 vdd vss sg13g2_inv_4
Xphi2b phi2b t2 vdd vss sg13g2_inv_2
Xlead2 e2 t2 vdd vss sg13g2_dlygate4sd2_1
Xf2 f2 e2 vdd vss sg13g2_inv_1
Xphi2db phi2db e2 vdd vss sg13g2_inv_2
Xphi2d phi2d f2 vdd vss sg13g2_inv_2

* CHOP FLIP-FLOP
* It toggles on phi1 delayed past the comparator decision, and rst clears it to the straight phase. rst changes
* only while clk is low, so its release never meets this clock edge.
Xrstb rstb rst vdd vss sg13g2_inv_1
Xcd1 cd1 t1 vdd vss sg13g2_dlygate4sd3_1
Xcd2 cd2 cd1 vdd vss sg13g2_dlygate4sd3_1
Xcd3 cd3 cd2 vdd vss sg13g2_dlygate4sd3_1
Xtoggle q qb cd3 qb rstb vdd vss sg13g2_dfrbp_1

* CHOP NON-OVERLAP
* Each NOR waits for the other phase's delayed (last-off) output plus one delay cell.
Xnc1 c1set q fc2 vdd vss sg13g2_nor2_1
Xnc2 c2set qb fc1 vdd vss sg13g2_nor2_1
Xfc1 fc1 chop1d vdd vss sg13g2_dlygate4sd2_1
Xfc2 fc2 chop2d vdd vss sg13g2_dlygate4sd2_1

* CHOP DRIVERS
* chop1 and chop2 drive the input chopper. The output chopper's pair follows one and two stages later, so the
* input chopper opens first and the OTA inputs keep only the settled error when they leave their islands. Opened
* together with the output chopper's PMOS one stage ahead, the inputs carried the switches' kick on fbp and fbn,
* which is in proportion to the state, to the other island: the column gained 1.2% of its state a cycle (2.6% on
* the schematic core, and a 0.06% loss with ideal output switches).
Xc1a c1a c1set vdd vss sg13g2_inv_1
Xchop1 chop1 c1a vdd vss sg13g2_inv_2
Xchop1db chop1db chop1 vdd vss sg13g2_inv_2   $ two 18u PMOS gates
Xchop1d chop1d chop1db vdd vss sg13g2_inv_2   $ two 9u NMOS gates
Xc2a c2a c2set vdd vss sg13g2_inv_1
Xchop2 chop2 c2a vdd vss sg13g2_inv_2
Xchop2db chop2db chop2 vdd vss sg13g2_inv_2
Xchop2d chop2d chop2db vdd vss sg13g2_inv_2

* CMFB REFRESH PHASE
* phir runs from one delay cell after the chop flip-flop's clock, once the input chopper has opened, to the end of
* phi1. Refreshed from the start of phi1, the CMFB's top plates stepped from the outputs to vcmo and kicked each output
* by the state through 4 to 5 fF of wiring just before the input chopper opened, and the column lost 0.8% of its
* state a cycle (about 0.3% with the refresh late).
Xlate late cd3 vdd vss sg13g2_dlygate4sd3_1
Xphirn phirn t1 late vdd vss sg13g2_nand2_1
Xphir phir phirn vdd vss sg13g2_inv_1
Xphirb phirb phir vdd vss sg13g2_inv_1
.ends
