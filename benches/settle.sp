Dercol integrator settling on the largest step of each sign, after a chop swap
.include benches/sampler.inc
.include benches/phase_loads.inc
.param state=0.07

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
.include benches/references.inc

* PIXEL BUS
* Full-scale inputs through the bus source impedance, vin = +0.2 V for the rising step and -0.2 V for the falling one.
vpixr_s pixr_s 0 0.8
rpixr pixr_s pixr 5k
cpixr pixr 0 1.5p
vpixf_s pixf_s 0 0.4
rpixf pixf_s pixf 5k
cpixf pixf 0 1.5p

* PHASES
* rst holds the preset state until 0.5 ns. The chop phases swap at 2.0 to 2.4 ns, 3.1 ns before phi2 opens at
* 5.55 ns (edge midpoint), which is then held while the tail is watched to 53.55 ns.
vrs rsraw 0 pwl(0 0 0.5n 0 0.6n {vdd})
vp1 p1raw 0 pwl(0 0 5.0n 0 5.1n {vdd})
vp1d p1draw 0 pwl(0 0 5.2n 0 5.3n {vdd})
* the CMFB refresh phase runs under rst too, so that Cr is never left floating, and again once the input chopper has opened,
* as in the column
vpr prraw 0 pwl(0 0 1.0n 0 1.1n {vdd} 2.2n {vdd} 2.3n 0 5.0n 0 5.1n {vdd})
vp2 p2raw 0 pwl(0 {vdd} 5.5n {vdd} 5.6n 0)
* the core's phi2 pins refresh the CMFB's Cr under rst as well, so that phir shares a refreshed Cr
vpc pcraw 0 pwl(0 0 1.0n 0 1.1n {vdd} 5.5n {vdd} 5.6n 0)
vp2d p2draw 0 pwl(0 {vdd} 5.7n {vdd} 5.8n 0)
vq1 q1raw 0 pwl(0 0 2.0n 0 2.1n {vdd})
vq2 q2raw 0 pwl(0 {vdd} 2.3n {vdd} 2.4n 0)
xirs rst rsraw vdd vss sg13g2_inv_4
xirsb rstb rst vdd vss sg13g2_inv_4
xip1 phi1 p1raw vdd vss sg13g2_inv_4
xip1b phi1b phi1 vdd vss sg13g2_inv_4
xipr phir prraw vdd vss sg13g2_inv_4
xiprb phirb phir vdd vss sg13g2_inv_4
xip1d phi1d p1draw vdd vss sg13g2_inv_4
xip1db phi1db phi1d vdd vss sg13g2_inv_4
xip2 phi2 p2raw vdd vss sg13g2_inv_4
xip2b phi2b phi2 vdd vss sg13g2_inv_4
xipc phic pcraw vdd vss sg13g2_inv_4
xipcb phicb phic vdd vss sg13g2_inv_4
xip2d phi2d p2draw vdd vss sg13g2_inv_4
xip2db phi2db phi2d vdd vss sg13g2_inv_4
* the output chopper follows the input chopper by one and two stages, as in clkgen
xiq1 chop1 q1raw vdd vss sg13g2_inv_4
xiq1db chop1db chop1 vdd vss sg13g2_inv_4
xiq1d chop1d chop1db vdd vss sg13g2_inv_4
xiq2 chop2 q2raw vdd vss sg13g2_inv_4
xiq2db chop2db chop2 vdd vss sg13g2_inv_4
xiq2d chop2d chop2db vdd vss sg13g2_inv_4

* COLUMN WINDOW
* The error is read from the instant the column's phi2 would close. That window is measured here, at this corner, on
* a clkgen with the column's phase loads, because it is 0.3 ns shorter at ss_cold than at tt.
* Its supply ramps up in the first 0.5 ns, since the operating point at ss_cold failed with its latch powered.
vddw vddw 0 pwl(0 0 0.5n {vdd})
vclkw clkw_s 0 pulse({vdd} 0 1n 100p 100p 7.4n 15n)
xclkw clkw clkw_s vddw vss sg13g2_inv_1
xcgw clkw vss w1 w1b w1d w1db w2 w2b w2d w2db wq1 wq2 wq1d wq1db wq2d wq2db wr wrb wrs wrsb vddw vss clkgen
xldw w1 w1b w1d w1db w2 w2b w2d w2db wq1 wq2 wq1d wq1db wq2d wq2db wr wrb vddw vss phase_loads

* PRESET
* As the column's reset, with the Ci output plates held at vcmo +- state/2 rather than shorted. cmc is preset to the
* steady state of the CMFB loop in the same interval, because the switched-capacitor loop needs many cycles to find it.
.subckt preset vgp vgn fbp fbn outp outn cmc vcmi vcmo vbn rst rstb vdd vss state=0
XMRP vgp rst vcmi vss sg13_lv_nmos w=1u l=0.13u
XMRN vgn rst vcmi vss sg13_lv_nmos w=1u l=0.13u
epp prep 0 value={v(vcmo)+state/2}
epn pren 0 value={v(vcmo)-state/2}
xtpp fbp prep rst rstb vdd vss column_tgate
xtpn fbn pren rst rstb vdd vss column_tgate
ecm scm 0 value={v(vbn)+0.5*(v(outp)+v(outn))-v(vcmo)}
XMCN cmc rst scm vss sg13_lv_nmos w=1u l=0.13u
XMCP cmc rstb scm vdd sg13_lv_pmos w=2u l=0.13u
.ends preset

* RISING STEP, vin = +0.2 V AND d = 0
xbiasr irefr vbnr vbncr vbpr vbpcr vdd vss bias
irefr vdd irefr 10u
xcorer vgpr vgnr inpr innr outpr outnr fbpr fbnr stpr stnr sbpr sbnr phir phirb phic phicb vcmo vbnr vbncr vbpr vbpcr vdd vss core
xchinr vgpr vgnr inpr innr chop1 chop2 vss column_chop_in
xchoutr outpr outnr fbpr fbnr chop1d chop1db chop2d chop2db vdd vss column_chop_out
xsmpr stpr stnr sbpr sbnr vgpr vgnr pixr vrin vrefn vrefp vcmi phi1 phi1d phi1db phi2 phi2d phi2db vdd vss sampler
xprer vgpr vgnr fbpr fbnr outpr outnr xcorer.cmc vcmi vcmo vbnr rst rstb vdd vss preset state={state}
xldpr fbpr vss cparasitic c=15f
xldnr fbnr vss cparasitic c=15f

* FALLING STEP, vin = -0.2 V AND d = 1
xbiasf ireff vbnf vbncf vbpf vbpcf vdd vss bias
ireff vdd ireff 10u
xcoref vgpf vgnf inpf innf outpf outnf fbpf fbnf stpf stnf sbpf sbnf phir phirb phic phicb vcmo vbnf vbncf vbpf vbpcf vdd vss core
xchinf vgpf vgnf inpf innf chop1 chop2 vss column_chop_in
xchoutf outpf outnf fbpf fbnf chop1d chop1db chop2d chop2db vdd vss column_chop_out
xsmpf stpf stnf sbpf sbnf vgpf vgnf pixf vrin vrefp vrefn vcmi phi1 phi1d phi1db phi2 phi2d phi2db vdd vss sampler
xpref vgpf vgnf fbpf fbnf outpf outnf xcoref.cmc vcmi vcmo vbnf rst rstb vdd vss preset state={-state}
xldpf fbpf vss cparasitic c=15f
xldnf fbnf vss cparasitic c=15f

* OPERATING POINT
* Guesses at the preset state of state = 0.07 V, as plain numbers. Without them the operating point at tt and ff_hot
* fell back to a transient one.
.nodeset v(outpr)=0.6 v(outnr)=0.6 v(outpf)=0.6 v(outnf)=0.6
.nodeset v(fbpr)=0.635 v(fbnr)=0.565 v(fbpf)=0.565 v(fbnf)=0.635
.nodeset v(vgpr)=0.25 v(vgnr)=0.25 v(vgpf)=0.25 v(vgnf)=0.25 v(inpr)=0.25 v(innr)=0.25 v(inpf)=0.25 v(innf)=0.25
.nodeset v(vbnr)=0.39 v(vbncr)=0.6 v(vbpr)=0.75 v(vbpcr)=0.57 v(vbnf)=0.39 v(vbncf)=0.6 v(vbpf)=0.75 v(vbpcf)=0.57
.nodeset v(xcorer.nfp)=0.22 v(xcorer.nfn)=0.22 v(xcorer.pfp)=1.03 v(xcorer.pfn)=1.03
.nodeset v(xcorer.ncgp)=0.6 v(xcorer.ncgn)=0.6 v(xcorer.pcgp)=0.56 v(xcorer.pcgn)=0.56 v(xcorer.cmc)=0.39
.nodeset v(xcoref.nfp)=0.22 v(xcoref.nfn)=0.22 v(xcoref.pfp)=1.03 v(xcoref.pfn)=1.03
.nodeset v(xcoref.ncgp)=0.6 v(xcoref.ncgn)=0.6 v(xcoref.pcgp)=0.56 v(xcoref.pcgn)=0.56 v(xcoref.cmc)=0.39

.control
save vdd w2 fbpr fbnr fbpf fbnf outpr outnr outpf outnf xcorer.ncgp xcorer.ncgn xcoref.ncgp xcoref.ncgn
tran 20p 53.6n 0 20p

* WINDOW OF THE SECOND CLOCK
let th = 0.5*v(vdd)[0]
meas tran w2on when v(w2)=th rise=1 td=20n > /dev/null
meas tran w2off when v(w2)=th fall=1 td=26n > /dev/null
let window = w2off - w2on
let open = 5.55e-9
let close = open + window
let window_ns = 1e9*window

* SETTLING ERRORS
* Both are taken on the Ci side of the output chopper, against the mean over the last nanosecond.
let state_rise = v(fbpr)-v(fbnr)
let state_fall = v(fbpf)-v(fbnf)
meas tran start_rise find state_rise at=5.5n > /dev/null
meas tran start_fall find state_fall at=5.5n > /dev/null
meas tran final_rise avg state_rise from=52.55n to=53.55n > /dev/null
meas tran final_fall avg state_fall from=52.55n to=53.55n > /dev/null
let error_rise = abs(state_rise-final_rise)
let error_fall = abs(state_fall-final_fall)
meas tran worst_rise max error_rise from=$&close to=53.55n > /dev/null
meas tran worst_fall max error_fall from=$&close to=53.55n > /dev/null
let rise = 100*worst_rise/abs(final_rise-start_rise)
let fall = 100*worst_fall/abs(final_fall-start_fall)
let step_rise = 1e3*(final_rise-start_rise)
let step_fall = 1e3*(final_fall-start_fall)
let end_rise = 1e3*final_rise
let end_fall = 1e3*final_fall
echo "steps in mV: rising $&step_rise to $&end_rise, falling $&step_fall to $&end_fall"

* OUTPUT TURNED OVER BY THE SWAP
* The OTA output must have crossed to the other side well before phi2 opens.
let turn_rise = abs((v(outpr)-v(outnr)) + start_rise)
let turn_fall = abs((v(outpf)-v(outnf)) + start_fall)
meas tran turn_rise_left find turn_rise at=5.5n > /dev/null
meas tran turn_fall_left find turn_fall at=5.5n > /dev/null
let turn_left = 1e3*max(turn_rise_left, turn_fall_left)

* BOOSTER SWING IN PHI2
* A cascode that cuts off on the step rails its booster, so the excursion of boost_n's outputs stands for the
* cascode current, which the extracted core's numbered devices do not show.
meas tran boost_max1 max v(xcorer.ncgp) from=$&open to=$&close > /dev/null
meas tran boost_min1 min v(xcorer.ncgp) from=$&open to=$&close > /dev/null
meas tran boost_max2 max v(xcorer.ncgn) from=$&open to=$&close > /dev/null
meas tran boost_min2 min v(xcorer.ncgn) from=$&open to=$&close > /dev/null
meas tran boost_max3 max v(xcoref.ncgp) from=$&open to=$&close > /dev/null
meas tran boost_min3 min v(xcoref.ncgp) from=$&open to=$&close > /dev/null
meas tran boost_max4 max v(xcoref.ncgn) from=$&open to=$&close > /dev/null
meas tran boost_min4 min v(xcoref.ncgn) from=$&open to=$&close > /dev/null
compose swings values boost_max1-boost_min1 boost_max2-boost_min2 boost_max3-boost_min3 boost_max4-boost_min4
let swing = 1e3*vecmax(swings)

echo "window_ns = $&window_ns"
echo "error_rise_pct = $&rise"
echo "error_fall_pct = $&fall"
echo "turn_left_mv = $&turn_left"
echo "boost_n_swing_mv = $&swing"
wrdata settle_waves.txt state_rise state_fall
.endc
.end
