Dercol integrator settling on the largest step of each sign

* SUPPLY AND REFERENCES
* Every reference is a bench buffer behind 50 ohm and 2 pF.
vdd vdd 0 {vdd}
vss vss 0 0
vcmo_s vcmo_s 0 0.6
rcmo vcmo_s vcmo 50
ccmo vcmo 0 2p
vcmi_s vcmi_s 0 0.25
rcmi vcmi_s vcmi 50
ccmi vcmi 0 2p
vrin_s vrin_s 0 0.6
rrin vrin_s vrin 50
crin vrin 0 2p
vrefp_s vrefp_s 0 0.71
rrefp vrefp_s vrefp 50
crefp vrefp 0 2p
vrefn_s vrefn_s 0 0.49
rrefn vrefn_s vrefn 50
crefn vrefn 0 2p

* PIXEL BUS
* Full-scale inputs through the bus source impedance, vin = +0.2 V for the rising step and -0.2 V for the falling one.
vpixr_s pixr_s 0 0.8
rpixr pixr_s pixr 5k
cpixr pixr 0 1.5p
vpixf_s pixf_s 0 0.4
rpixf pixf_s pixf 5k
cpixf pixf 0 1.5p

* PHASES
* phi2 opens at 1.55 ns (edge midpoint) and is then held, and the tail is watched to 48.55 ns. The bottom-plate phases lag by 0.2 ns.
vp1 p1raw 0 pwl(0 0 1.0n 0 1.1n {vdd})
vp1d p1draw 0 pwl(0 0 1.2n 0 1.3n {vdd})
vp2 p2raw 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
vp2d p2draw 0 pwl(0 {vdd} 1.7n {vdd} 1.8n 0)
xip1 phi1 p1raw vdd vss sg13g2_inv_4
xip1b phi1b phi1 vdd vss sg13g2_inv_4
xip1d phi1d p1draw vdd vss sg13g2_inv_4
xip1db phi1db phi1d vdd vss sg13g2_inv_4
xip2 phi2 p2raw vdd vss sg13g2_inv_4
xip2b phi2b phi2 vdd vss sg13g2_inv_4
xip2d phi2d p2draw vdd vss sg13g2_inv_4
xip2db phi2db phi2d vdd vss sg13g2_inv_4

* COLUMN WINDOW
* The error is read from the instant the column's phi2 would close. That window is measured here, at this corner, on
* a clkgen with the column's phase loads, because it is 0.3 ns shorter at ss_cold than at tt.
.include benches/phase_loads.inc
* Its supply ramps up in the first 0.5 ns, since the operating point at ss_cold failed with its latch powered.
vddw vddw 0 pwl(0 0 0.5n {vdd})
vclkw clkw_s 0 pulse({vdd} 0 1n 100p 100p 7.4n 15n)
xclkw clkw clkw_s vddw vss sg13g2_inv_1
xcgw clkw w1 w1b w1d w1db w2 w2b w2d w2db vddw vss clkgen
xldw w1 w1b w1d w1db w2 w2b w2d w2db vddw vss phase_loads

* COLUMN SWITCHES
.include spice/column.spice
.subckt sampler stp stn sbp sbn vgp vgn vinp vinn dacp dacn vcmi phi1 phi1d phi1db phi2 phi2d phi2db vdd vss
xtp2 stp vgp phi2 vss column_topswitch
xtn2 stn vgn phi2 vss column_topswitch
xtp1 stp vcmi phi1 vss column_topswitch
xtn1 stn vcmi phi1 vss column_topswitch
xbp1 sbp vinp phi1d phi1db vdd vss column_tgate
xbn1 sbn vinn phi1d phi1db vdd vss column_tgate
xbp2 sbp dacp phi2d phi2db vdd vss column_tgate
xbn2 sbn dacn phi2d phi2db vdd vss column_tgate
.ends sampler

* RESET
* Ci is cleared with the inputs on vcmi and the outputs shorted, as in the column. cmc is preset to the steady state of the CMFB loop in the same interval, because the switched-capacitor loop needs many cycles to find it alone.
vrs rsraw 0 pwl(0 0 0.5n 0 0.6n {vdd})
xirs rst rsraw vdd vss sg13g2_inv_4
xirsb rstb rst vdd vss sg13g2_inv_4

.subckt reset vgp vgn outp outn cmc vcmi vcmo vbn rst rstb vdd vss
XMRP vgp rst vcmi vss sg13_lv_nmos w=1u l=0.13u
XMRN vgn rst vcmi vss sg13_lv_nmos w=1u l=0.13u
XMON outp rst outn vss sg13_lv_nmos w=1u l=0.13u
XMOP outp rstb outn vdd sg13_lv_pmos w=2u l=0.13u
ecm scm 0 value={v(vbn)+0.5*(v(outp)+v(outn))-v(vcmo)}
XMCN cmc rst scm vss sg13_lv_nmos w=1u l=0.13u
XMCP cmc rstb scm vdd sg13_lv_pmos w=2u l=0.13u
.ends reset

* RISING STEP, vin = +0.2 V AND d = 0
xbiasr irefr vbnr vbncr vbpr vbpcr vdd vss bias
irefr vdd irefr 10u
xcorer vgpr vgnr outpr outnr outpr outnr stpr stnr sbpr sbnr phi1 phi1b phi2 phi2b vcmo vbnr vbncr vbpr vbpcr vdd vss core
xsmpr stpr stnr sbpr sbnr vgpr vgnr pixr vrin vrefn vrefp vcmi phi1 phi1d phi1db phi2 phi2d phi2db vdd vss sampler
xrstr vgpr vgnr outpr outnr xcorer.cmc vcmi vcmo vbnr rst rstb vdd vss reset
xldpr outpr vss cparasitic c=15f
xldnr outnr vss cparasitic c=15f

* FALLING STEP, vin = -0.2 V AND d = 1
xbiasf ireff vbnf vbncf vbpf vbpcf vdd vss bias
ireff vdd ireff 10u
xcoref vgpf vgnf outpf outnf outpf outnf stpf stnf sbpf sbnf phi1 phi1b phi2 phi2b vcmo vbnf vbncf vbpf vbpcf vdd vss core
xsmpf stpf stnf sbpf sbnf vgpf vgnf pixf vrin vrefp vrefn vcmi phi1 phi1d phi1db phi2 phi2d phi2db vdd vss sampler
xrstf vgpf vgnf outpf outnf xcoref.cmc vcmi vcmo vbnf rst rstb vdd vss reset
xldpf outpf vss cparasitic c=15f
xldnf outnf vss cparasitic c=15f

.nodeset v(outpr)=0.6 v(outnr)=0.6 v(outpf)=0.6 v(outnf)=0.6

.control
save vdd w2 outpr outnr outpf outnf xcorer.ncgp xcorer.ncgn xcoref.ncgp xcoref.ncgn
save @n.xcorer.xota.xmn1.nsg13_lv_nmos[ids] @n.xcorer.xota.xmn2.nsg13_lv_nmos[ids]
save @n.xcoref.xota.xmn1.nsg13_lv_nmos[ids] @n.xcoref.xota.xmn2.nsg13_lv_nmos[ids]
tran 5p 48.6n 0 5p

* WINDOW OF THE SECOND CLOCK
let th = 0.5*v(vdd)[0]
meas tran w2on when v(w2)=th rise=1 td=20n > /dev/null
meas tran w2off when v(w2)=th fall=1 td=26n > /dev/null
let window = w2off - w2on
let close = 1.55e-9 + window
let window_ns = 1e9*window

* SETTLING ERRORS
* Both are taken against the mean over the last nanosecond, from the close of the window on.
let vodr = v(outpr)-v(outnr)
let vodf = v(outpf)-v(outnf)
meas tran startr find vodr at=1.5n > /dev/null
meas tran startf find vodf at=1.5n > /dev/null
meas tran finalr avg vodr from=47.55n to=48.55n > /dev/null
meas tran finalf avg vodf from=47.55n to=48.55n > /dev/null
let devr = abs(vodr-finalr)
let devf = abs(vodf-finalf)
meas tran worstr max devr from=$&close to=48.55n > /dev/null
meas tran worstf max devf from=$&close to=48.55n > /dev/null
let rise = 100*worstr/abs(finalr-startr)
let fall = 100*worstf/abs(finalf-startf)
let stepr = 1e3*(finalr-startr)
let stepf = 1e3*(finalf-startf)
echo "steps in mV: rising $&stepr, falling $&stepf"

* CASCODE CURRENT AND BOOSTER SWING IN PHI2
let icas = @n.xcorer.xota.xmn1.nsg13_lv_nmos[ids]
meas tran icas1 min icas from=1.55n to=$&close > /dev/null
let icas = @n.xcorer.xota.xmn2.nsg13_lv_nmos[ids]
meas tran icas2 min icas from=1.55n to=$&close > /dev/null
let icas = @n.xcoref.xota.xmn1.nsg13_lv_nmos[ids]
meas tran icas3 min icas from=1.55n to=$&close > /dev/null
let icas = @n.xcoref.xota.xmn2.nsg13_lv_nmos[ids]
meas tran icas4 min icas from=1.55n to=$&close > /dev/null
compose icas_all values icas1 icas2 icas3 icas4
let casmin = 1e6*vecmin(icas_all)

meas tran bmax1 max v(xcorer.ncgp) from=1.55n to=$&close > /dev/null
meas tran bmin1 min v(xcorer.ncgp) from=1.55n to=$&close > /dev/null
meas tran bmax2 max v(xcorer.ncgn) from=1.55n to=$&close > /dev/null
meas tran bmin2 min v(xcorer.ncgn) from=1.55n to=$&close > /dev/null
meas tran bmax3 max v(xcoref.ncgp) from=1.55n to=$&close > /dev/null
meas tran bmin3 min v(xcoref.ncgp) from=1.55n to=$&close > /dev/null
meas tran bmax4 max v(xcoref.ncgn) from=1.55n to=$&close > /dev/null
meas tran bmin4 min v(xcoref.ncgn) from=1.55n to=$&close > /dev/null
compose swings values bmax1-bmin1 bmax2-bmin2 bmax3-bmin3 bmax4-bmin4
let swing = 1e3*vecmax(swings)

echo "window_ns = $&window_ns"
echo "error_rise_pct = $&rise"
echo "error_fall_pct = $&fall"
echo "cascode_min_ua = $&casmin"
echo "boost_n_swing_mv = $&swing"
wrdata settle_waves.txt vodr vodf
.endc
.end
