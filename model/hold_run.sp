Dercol integrator holding a preset state through chop swaps, with no charge integrated, for the model's leakage
.include benches/sampler.inc
.include benches/phase_loads.inc
.include benches/references.inc
.param state=0.25
.param cycles=3
.param tper=15n
.csparam stop_time={5n + cycles*tper + 1n}

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK AND RESET
* Bench sources with 100 ps edges through kit inverters. rst is high through the operating point, which sets the
* preset, and falls at 2 ns while clk is low. clk rises at 5 ns and every tper after.
vclk_src clk_s 0 pulse({vdd} 0 5n 100p 100p 7.4n {tper})
vrst_src rst_s 0 pwl(0 0 2n 0 2.1n {vdd})
xiclk clk clk_s vdd vss sg13g2_inv_1
xirst rst rst_s vdd vss sg13g2_inv_1
xirstb rstb rst vdd vss sg13g2_inv_1

* PHASES
* The integrator's own switch cells load these phases beside the column's phase loads.
xclk clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db chop1 chop2 chop1d chop1db chop2d chop2db phir phirb rsts rstsb vdd vss clkgen
xloads phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db chop1 chop2 chop1d chop1db chop2d chop2db phir phirb vdd vss phase_loads

* INTEGRATOR
* Both bottom plates take vrin in phi1 and in phi2, so no charge reaches Ci.
xbias iref vbn vbnc vbp vbpc vdd vss bias
iref vdd iref 10u
xcore vgp vgn inp inn outp outn fbp fbn stp stn sbp sbn phir phirb phi2 phi2b vcmo vbn vbnc vbp vbpc vdd vss core
xchin vgp vgn inp inn chop1 chop2 vss column_chop_in
xchout outp outn fbp fbn chop1d chop1db chop2d chop2db vdd vss column_chop_out
xsmp stp stn sbp sbn vgp vgn vrin vrin vrin vrin vcmi phi1 phi1d phi1db phi2 phi2d phi2db vdd vss sampler
xldp fbp vss cparasitic c=15f   ; comparator input and its wire
xldn fbn vss cparasitic c=15f

* PRESET
* As the column's reset switches, with the Ci output plates held at vcmo +- state/2 rather than shorted. cmc is
* held at the CMFB loop's steady state, because the switched-capacitor loop needs many cycles to find it.
XMRP vgp rst vcmi vss sg13_lv_nmos w=1u l=0.13u   ; the column's island clamp
XMRN vgn rst vcmi vss sg13_lv_nmos w=1u l=0.13u
epp prep 0 value={v(vcmo)+state/2}
epn pren 0 value={v(vcmo)-state/2}
xtpp fbp prep rst rstb vdd vss column_tgate
xtpn fbn pren rst rstb vdd vss column_tgate
ecm scm 0 value={v(vbn)+0.5*(v(outp)+v(outn))-v(vcmo)}
XMCN xcore.cmc rst scm vss sg13_lv_nmos w=1u l=0.13u   ; small, as it only holds a capacitor node
XMCP xcore.cmc rstb scm vdd sg13_lv_pmos w=2u l=0.13u

* OPERATING POINT
* clk is low and rst high, so phi2 is on and the chop flip-flop is clear.
.nodeset v(phi1)=0 v(phi1d)=0 v(phi1b)=1.2 v(phi1db)=1.2 v(phi2)=1.2 v(phi2d)=1.2 v(phi2b)=0 v(phi2db)=0
.nodeset v(xclk.q)=0 v(xclk.qb)=1.2 v(chop1)=1.2 v(chop2)=0 v(chop1d)=1.2 v(chop1db)=0 v(chop2d)=0 v(chop2db)=1.2
.nodeset v(phir)=0 v(phirb)=1.2 v(outp)=0.6 v(outn)=0.6
* clkgen's delay lines with clk low and its reset synchroniser held by rst, as in the column decks
.nodeset v(xclk.skew1)=0 v(xclk.skew2)=0 v(xclk.skew3)=0 v(xclk.skew4)=1.2
.nodeset v(xclk.t1)=0 v(xclk.a1)=1.2 v(xclk.cd1)=0 v(xclk.cd2)=0
.nodeset v(xclk.late1)=1.2 v(xclk.late2)=0 v(xclk.late3)=1.2 v(xclk.late)=0
.nodeset v(xclk.taken)=1.2 v(xclk.hold)=1.2 v(xclk.released)=0 v(rsts)=1.2 v(rstsb)=0

.option reltol=1e-3

.control
save clk fbp fbn
tran 100p $&stop_time 0 100p
let held = v(fbp) - v(fbn)
set wr_singlescale
set wr_vecnames
wrdata hold_run.txt clk held
.endc
.end
