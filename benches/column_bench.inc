* BENCH REFERENCES
* chip-level buffers seen through 50 ohm and 2 pF of decoupling
vrefp_src refp_s 0 0.71
vrefn_src refn_s 0 0.49
vrin_src rin_s 0 0.60
vcmi_src cmi_s 0 0.25
vcmo_src cmo_s 0 0.60
rrefp refp_s vrefp 50
rrefn refn_s vrefn 50
rrin rin_s vrin 50
rcmi cmi_s vcmi 50
rcmo cmo_s vcmo 50
crefp vrefp 0 2p
crefn vrefn 0 2p
crin vrin 0 2p
ccmi vcmi 0 2p
ccmo vcmo 0 2p

* PIXEL BUS AND CALIBRATION LEVELS
* vin_late takes over at t_late, so that one run can hold two conversions
.param vin_late={vin} t_late=1
vpix_src pix_s 0 pwl(0 {0.60 + vin} {t_late} {0.60 + vin} {t_late + 1n} {0.60 + vin_late})
rpix pix_s vpix 5k
cpix vpix 0 1.5p
vcallo_src callo_s 0 0.4766
rcallo callo_s vcallo 5k
ccallo vcallo 0 1.5p
vcalhi_src calhi_s 0 0.7357
rcalhi calhi_s vcalhi 5k
ccalhi vcalhi 0 1.5p

* SUPPLY AND BIAS CURRENT
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
iref vdd iref 10u

* CLOCK AND CONTROLS
* bench sources with 100 ps edges through kit inverters, so each source is the complement
* the inverters stand for chip-level drivers and have their own supply, left out of the column's power
vclk_src clk_s 0 pulse({vdd} 0 5n 100p 100p 7.4n {tper})
* t_rst2 and t_rel2 give a second reset, for runs that hold two conversions
.param t_rst2=1 t_rel2=2
vrst_src rst_s 0 pwl(0 0 {trst} 0 {trst+100p} {vdd} {t_rst2} {vdd} {t_rst2+100p} 0 {t_rel2} 0 {t_rel2+100p} {vdd})
vcal_src cal_s 0 {vdd}
vcalsel_src calsel_s 0 {vdd}
xiclk clk clk_s vddb 0 sg13g2_inv_1
xirst rst rst_s vddb 0 sg13g2_inv_1
xical cal cal_s vddb 0 sg13g2_inv_1
xicalsel calsel calsel_s vddb 0 sg13g2_inv_1

* OPERATING POINT
* The guesses are plain numbers, because ngspice refused expressions in .nodeset in the sign-off fault runs.
* clk starts low, so phi2 is on. Without these guesses for the clkgen latch the operating point failed at ss_cold.
.nodeset v(xcol.phi1)=0 v(xcol.phi1d)=0 v(xcol.phi1b)=1.2 v(xcol.phi1db)=1.2
.nodeset v(xcol.phi2)=1.2 v(xcol.phi2d)=1.2 v(xcol.phi2b)=0 v(xcol.phi2db)=0
* rst is high at the start, so the chop flip-flop is clear and chop1 is on
.nodeset v(xcol.xclk.q)=0 v(xcol.xclk.qb)=1.2 v(xcol.chop1)=1.2 v(xcol.chop2)=0
.nodeset v(xcol.chop1d)=1.2 v(xcol.chop1db)=0 v(xcol.chop2d)=0 v(xcol.chop2db)=1.2 v(xcol.phir)=0 v(xcol.phirb)=1.2
* the delay lines with clk low, without which the operating point of clkgen alone failed at ss_cold
.nodeset v(xcol.xclk.skew1)=0 v(xcol.xclk.skew2)=0 v(xcol.xclk.skew3)=0 v(xcol.xclk.skew4)=1.2
.nodeset v(xcol.xclk.t1)=0 v(xcol.xclk.a1)=1.2 v(xcol.xclk.cd1)=0 v(xcol.xclk.cd2)=0
.nodeset v(xcol.xclk.late1)=1.2 v(xcol.xclk.late2)=0 v(xcol.xclk.late3)=1.2 v(xcol.xclk.late)=0
* the reset synchroniser and the comparator's output latch, both held by rst
.nodeset v(xcol.xclk.taken)=1.2 v(xcol.xclk.hold)=1.2 v(xcol.xclk.released)=0 v(xcol.rsts)=1.2 v(xcol.rstsb)=0
.nodeset v(xcol.xcmp.run)=0 v(xcol.xcmp.force)=1.2 v(d)=0 v(db)=1.2
