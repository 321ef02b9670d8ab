Dercol loop stability of the integrator, CMFB and boosters

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vlo lo 0 0
.include benches/references.inc

.include benches/sampler.inc

* BLOCKS OF THE CORE
* The core cell may be its extracted netlist, which brings none of its blocks.
.include spice/ota.spice
.include spice/boost_n.spice
.include spice/boost_p.spice
.include spice/cmfb.spice

* OPEN CORE
* The blocks of core with every loop port brought out, for the CMFB and booster loops, which cannot be broken
* inside the core cell. The integrator loops are broken at the core cell's own ports.
.subckt opencore vgp vgn inp inn outp outn fbp fbn cmo cmx ncgp ncgn bncgp bncgn pcgp pcgn bpcgp bpcgn stp stn sbp sbn phi1 phi1b phi2 phi2b vcmo vbn vbnc vbp vbpc vdd vss
xota inp inn outp outn cmo ncgp ncgn nfp nfn pcgp pcgn pfp pfn vbn vbp vdd vss ota
xboostn nfp nfn bncgp bncgn vbn vbnc vbp vdd vss boost_n
xboostp pfp pfn bpcgp bpcgn vbp vbpc vbn vdd vss boost_p
xcmfb outp outn cmx vcmo vbn phi1 phi1b phi2 phi2b vdd vss cmfb
xcsp1 stp sbp cap_cmim w=4u l=4u
xcsp2 stp sbp cap_cmim w=4u l=4u
xcsn1 stn sbn cap_cmim w=4u l=4u
xcsn2 stn sbn cap_cmim w=4u l=4u
xcip1 vgp fbp cap_cmim w=4u l=4u
xcip2 vgp fbp cap_cmim w=4u l=4u
xcip3 vgp fbp cap_cmim w=4u l=4u
xcip4 vgp fbp cap_cmim w=4u l=4u
xcin1 vgn fbn cap_cmim w=4u l=4u
xcin2 vgn fbn cap_cmim w=4u l=4u
xcin3 vgn fbn cap_cmim w=4u l=4u
xcin4 vgn fbn cap_cmim w=4u l=4u
* WIRING OF THE DRAWN CORE
* The booster and CMFB loops are broken outside the drawn core, so its extracted wiring is put back here.
xwgp vgp vss cparasitic c=14f
xwgn vgn vss cparasitic c=14f
xwip inp vss cparasitic c=7f
xwin inn vss cparasitic c=7f
xwop outp vss cparasitic c=29f
xwon outn vss cparasitic c=29f
xwfp fbp vss cparasitic c=15f
xwfn fbn vss cparasitic c=15f
xwnp nfp vss cparasitic c=27f
xwnn nfn vss cparasitic c=27f
xwpp pfp vss cparasitic c=27f
xwpn pfn vss cparasitic c=27f
xwcp ncgp vss cparasitic c=21f
xwcn ncgn vss cparasitic c=21f
xwqp pcgp vss cparasitic c=20f
xwqn pcgn vss cparasitic c=20f
xwcm cmo vss cparasitic c=32f
.ends opencore

* DC SERVOS
* The integrator inputs and cmc are held by charge alone. Each servo gives them their steady state through a 1T inductor, which is open at every analysed frequency.
.subckt servo vgp vgn outp outn cmc vcmi vcmo vbn
eip sip 0 value={v(vcmi)+0.5*(v(outp)-v(outn))}
ein sin 0 value={v(vcmi)-0.5*(v(outp)-v(outn))}
lip sip vgp 1T
lin sin vgn 1T
ecm scm 0 value={v(vbn)+0.5*(v(outp)+v(outn))-v(vcmo)}
lcm scm cmc 1T
.ends servo

* INTEGRATING PHASE LOOP
* Broken between the core's outputs and the output chopper, with both choppers straight.
* Each loop is opened by a series voltage source and a shunt current source at the same point, so that both sides keep their real loads.
xbias2 iref2 vbn2 vbnc2 vbp2 vbpc2 vdd vss bias
iref2 vdd iref2 10u
xcore2 vgp2 vgn2 inp2 inn2 outp2 outn2 fbp2 fbn2 stp2 stn2 sbp2 sbn2 lo hi hi lo vcmo vbn2 vbnc2 vbp2 vbpc2 vdd vss core
xsmp2 stp2 stn2 sbp2 sbn2 vgp2 vgn2 vrin vrin vrefp vrefn vcmi lo lo hi hi hi lo vdd vss sampler
xsrv2 vgp2 vgn2 outp2 outn2 xcore2.cmc vcmi vcmo vbn2 servo
xchin2 vgp2 vgn2 inp2 inn2 hi lo vss column_chop_in
xchout2 chp2 chn2 fbp2 fbn2 hi lo lo hi vdd vss column_chop_out
xldp2 fbp2 vss cparasitic c=15f
xldn2 fbn2 vss cparasitic c=15f
vbkp2 outp2 chp2 dc 0 ac 1
vbkn2 outn2 chn2 dc 0 ac -1
ibkp2 0 chp2 dc 0 ac 0
ibkn2 0 chn2 dc 0 ac 0

* HOLDING PHASE LOOP IN PHIR
* Cr joins the outputs.
xbias1 iref1 vbn1 vbnc1 vbp1 vbpc1 vdd vss bias
iref1 vdd iref1 10u
xcore1 vgp1 vgn1 inp1 inn1 outp1 outn1 fbp1 fbn1 stp1 stn1 sbp1 sbn1 hi lo lo hi vcmo vbn1 vbnc1 vbp1 vbpc1 vdd vss core
xsmp1 stp1 stn1 sbp1 sbn1 vgp1 vgn1 vrin vrin vrefp vrefn vcmi hi hi lo lo lo hi vdd vss sampler
xsrv1 vgp1 vgn1 outp1 outn1 xcore1.cmc vcmi vcmo vbn1 servo
xchin1 vgp1 vgn1 inp1 inn1 hi lo vss column_chop_in
xchout1 chp1 chn1 fbp1 fbn1 hi lo lo hi vdd vss column_chop_out
xldp1 fbp1 vss cparasitic c=15f
xldn1 fbn1 vss cparasitic c=15f
vbkp1 outp1 chp1 dc 0 ac 1
vbkn1 outn1 chn1 dc 0 ac -1
ibkp1 0 chp1 dc 0 ac 0
ibkn1 0 chn1 dc 0 ac 0

* HOLDING PHASE LOOP BEFORE PHIR
* From the swap to phir, Cr is away from the outputs, as in phi2, so the core's CMFB pins take the phi2 state.
xbias11 iref11 vbn11 vbnc11 vbp11 vbpc11 vdd vss bias
iref11 vdd iref11 10u
xcore11 vgp11 vgn11 inp11 inn11 outp11 outn11 fbp11 fbn11 stp11 stn11 sbp11 sbn11 lo hi hi lo vcmo vbn11 vbnc11 vbp11 vbpc11 vdd vss core
xsmp11 stp11 stn11 sbp11 sbn11 vgp11 vgn11 vrin vrin vrefp vrefn vcmi hi hi lo lo lo hi vdd vss sampler
xsrv11 vgp11 vgn11 outp11 outn11 xcore11.cmc vcmi vcmo vbn11 servo
xchin11 vgp11 vgn11 inp11 inn11 hi lo vss column_chop_in
xchout11 chp11 chn11 fbp11 fbn11 hi lo lo hi vdd vss column_chop_out
xldp11 fbp11 vss cparasitic c=15f
xldn11 fbn11 vss cparasitic c=15f
vbkp11 outp11 chp11 dc 0 ac 1
vbkn11 outn11 chn11 dc 0 ac -1
ibkp11 0 chp11 dc 0 ac 0
ibkn11 0 chn11 dc 0 ac 0

* CMFB LOOP, PHI1 STATE
xbias3 iref3 vbn3 vbnc3 vbp3 vbpc3 vdd vss bias
iref3 vdd iref3 10u
xopen3 vgp3 vgn3 inp3 inn3 outp3 outn3 fbp3 fbn3 cmo3 cmx3 ncgp3 ncgn3 ncgp3 ncgn3 pcgp3 pcgn3 pcgp3 pcgn3 stp3 stn3 sbp3 sbn3 hi lo lo hi vcmo vbn3 vbnc3 vbp3 vbpc3 vdd vss opencore
xsmp3 stp3 stn3 sbp3 sbn3 vgp3 vgn3 vrin vrin vrefp vrefn vcmi hi hi lo lo lo hi vdd vss sampler
xsrv3 vgp3 vgn3 outp3 outn3 cmo3 vcmi vcmo vbn3 servo
xchin3 vgp3 vgn3 inp3 inn3 hi lo vss column_chop_in
xchout3 outp3 outn3 fbp3 fbn3 hi lo lo hi vdd vss column_chop_out
xldp3 fbp3 vss cparasitic c=15f
xldn3 fbn3 vss cparasitic c=15f
vbk3 cmx3 cmo3 dc 0 ac 1
ibk3 0 cmo3 dc 0 ac 0

* CMFB LOOP, PHI2 STATE
xbias4 iref4 vbn4 vbnc4 vbp4 vbpc4 vdd vss bias
iref4 vdd iref4 10u
xopen4 vgp4 vgn4 inp4 inn4 outp4 outn4 fbp4 fbn4 cmo4 cmx4 ncgp4 ncgn4 ncgp4 ncgn4 pcgp4 pcgn4 pcgp4 pcgn4 stp4 stn4 sbp4 sbn4 lo hi hi lo vcmo vbn4 vbnc4 vbp4 vbpc4 vdd vss opencore
xsmp4 stp4 stn4 sbp4 sbn4 vgp4 vgn4 vrin vrin vrefp vrefn vcmi lo lo hi hi hi lo vdd vss sampler
xsrv4 vgp4 vgn4 outp4 outn4 cmo4 vcmi vcmo vbn4 servo
xchin4 vgp4 vgn4 inp4 inn4 hi lo vss column_chop_in
xchout4 outp4 outn4 fbp4 fbn4 hi lo lo hi vdd vss column_chop_out
xldp4 fbp4 vss cparasitic c=15f
xldn4 fbn4 vss cparasitic c=15f
vbk4 cmx4 cmo4 dc 0 ac 1
ibk4 0 cmo4 dc 0 ac 0

* NMOS BOOSTER LOOPS, DIFFERENTIAL AND COMMON MODE
* The boosters run in the integrating state, where the folding nodes see the heaviest output load.
xbias5 iref5 vbn5 vbnc5 vbp5 vbpc5 vdd vss bias
iref5 vdd iref5 10u
xopen5 vgp5 vgn5 inp5 inn5 outp5 outn5 fbp5 fbn5 cm5 cm5 ncgp5 ncgn5 bncgp5 bncgn5 pcgp5 pcgn5 pcgp5 pcgn5 stp5 stn5 sbp5 sbn5 lo hi hi lo vcmo vbn5 vbnc5 vbp5 vbpc5 vdd vss opencore
xsmp5 stp5 stn5 sbp5 sbn5 vgp5 vgn5 vrin vrin vrefp vrefn vcmi lo lo hi hi hi lo vdd vss sampler
xsrv5 vgp5 vgn5 outp5 outn5 cm5 vcmi vcmo vbn5 servo
xchin5 vgp5 vgn5 inp5 inn5 hi lo vss column_chop_in
xchout5 outp5 outn5 fbp5 fbn5 hi lo lo hi vdd vss column_chop_out
xldp5 fbp5 vss cparasitic c=15f
xldn5 fbn5 vss cparasitic c=15f
vbkp5 bncgp5 ncgp5 dc 0 ac 1
vbkn5 bncgn5 ncgn5 dc 0 ac -1
ibkp5 0 ncgp5 dc 0 ac 0
ibkn5 0 ncgn5 dc 0 ac 0

xbias6 iref6 vbn6 vbnc6 vbp6 vbpc6 vdd vss bias
iref6 vdd iref6 10u
xopen6 vgp6 vgn6 inp6 inn6 outp6 outn6 fbp6 fbn6 cm6 cm6 ncgp6 ncgn6 bncgp6 bncgn6 pcgp6 pcgn6 pcgp6 pcgn6 stp6 stn6 sbp6 sbn6 lo hi hi lo vcmo vbn6 vbnc6 vbp6 vbpc6 vdd vss opencore
xsmp6 stp6 stn6 sbp6 sbn6 vgp6 vgn6 vrin vrin vrefp vrefn vcmi lo lo hi hi hi lo vdd vss sampler
xsrv6 vgp6 vgn6 outp6 outn6 cm6 vcmi vcmo vbn6 servo
xchin6 vgp6 vgn6 inp6 inn6 hi lo vss column_chop_in
xchout6 outp6 outn6 fbp6 fbn6 hi lo lo hi vdd vss column_chop_out
xldp6 fbp6 vss cparasitic c=15f
xldn6 fbn6 vss cparasitic c=15f
vbkp6 bncgp6 ncgp6 dc 0 ac 1
vbkn6 bncgn6 ncgn6 dc 0 ac 1
ibkp6 0 ncgp6 dc 0 ac 0
ibkn6 0 ncgn6 dc 0 ac 0

* PMOS BOOSTER LOOPS, DIFFERENTIAL AND COMMON MODE
xbias7 iref7 vbn7 vbnc7 vbp7 vbpc7 vdd vss bias
iref7 vdd iref7 10u
xopen7 vgp7 vgn7 inp7 inn7 outp7 outn7 fbp7 fbn7 cm7 cm7 ncgp7 ncgn7 ncgp7 ncgn7 pcgp7 pcgn7 bpcgp7 bpcgn7 stp7 stn7 sbp7 sbn7 lo hi hi lo vcmo vbn7 vbnc7 vbp7 vbpc7 vdd vss opencore
xsmp7 stp7 stn7 sbp7 sbn7 vgp7 vgn7 vrin vrin vrefp vrefn vcmi lo lo hi hi hi lo vdd vss sampler
xsrv7 vgp7 vgn7 outp7 outn7 cm7 vcmi vcmo vbn7 servo
xchin7 vgp7 vgn7 inp7 inn7 hi lo vss column_chop_in
xchout7 outp7 outn7 fbp7 fbn7 hi lo lo hi vdd vss column_chop_out
xldp7 fbp7 vss cparasitic c=15f
xldn7 fbn7 vss cparasitic c=15f
vbkp7 bpcgp7 pcgp7 dc 0 ac 1
vbkn7 bpcgn7 pcgn7 dc 0 ac -1
ibkp7 0 pcgp7 dc 0 ac 0
ibkn7 0 pcgn7 dc 0 ac 0

xbias8 iref8 vbn8 vbnc8 vbp8 vbpc8 vdd vss bias
iref8 vdd iref8 10u
xopen8 vgp8 vgn8 inp8 inn8 outp8 outn8 fbp8 fbn8 cm8 cm8 ncgp8 ncgn8 ncgp8 ncgn8 pcgp8 pcgn8 bpcgp8 bpcgn8 stp8 stn8 sbp8 sbn8 lo hi hi lo vcmo vbn8 vbnc8 vbp8 vbpc8 vdd vss opencore
xsmp8 stp8 stn8 sbp8 sbn8 vgp8 vgn8 vrin vrin vrefp vrefn vcmi lo lo hi hi hi lo vdd vss sampler
xsrv8 vgp8 vgn8 outp8 outn8 cm8 vcmi vcmo vbn8 servo
xchin8 vgp8 vgn8 inp8 inn8 hi lo vss column_chop_in
xchout8 outp8 outn8 fbp8 fbn8 hi lo lo hi vdd vss column_chop_out
xldp8 fbp8 vss cparasitic c=15f
xldn8 fbn8 vss cparasitic c=15f
vbkp8 bpcgp8 pcgp8 dc 0 ac 1
vbkn8 bpcgn8 pcgn8 dc 0 ac 1
ibkp8 0 pcgp8 dc 0 ac 0
ibkn8 0 pcgn8 dc 0 ac 0

* SENSED NODES
* The cascode gates are held at AC ground, at the level that their booster gives them at DC, and a differential
* current is driven into the folding nodes (9) and the PMOS cascode sources (10) in an AC run of their own, since
* the instances share the references. Each node's pole is where its impedance lags by 45 degrees.
xbias9 iref9 vbn9 vbnc9 vbp9 vbpc9 vdd vss bias
iref9 vdd iref9 10u
xopen9 vgp9 vgn9 inp9 inn9 outp9 outn9 fbp9 fbn9 cm9 cm9 ncgp9 ncgn9 bncgp9 bncgn9 pcgp9 pcgn9 pcgp9 pcgn9 stp9 stn9 sbp9 sbn9 lo hi hi lo vcmo vbn9 vbnc9 vbp9 vbpc9 vdd vss opencore
xsmp9 stp9 stn9 sbp9 sbn9 vgp9 vgn9 vrin vrin vrefp vrefn vcmi lo lo hi hi hi lo vdd vss sampler
xsrv9 vgp9 vgn9 outp9 outn9 cm9 vcmi vcmo vbn9 servo
xchin9 vgp9 vgn9 inp9 inn9 hi lo vss column_chop_in
xchout9 outp9 outn9 fbp9 fbn9 hi lo lo hi vdd vss column_chop_out
xldp9 fbp9 vss cparasitic c=15f
xldn9 fbn9 vss cparasitic c=15f
lhp9 bncgp9 ncgp9 1T
lhn9 bncgn9 ncgn9 1T
chp9 ncgp9 0 1
chn9 ncgn9 0 1
ifp9 0 xopen9.nfp dc 0 ac 0
ifn9 0 xopen9.nfn dc 0 ac 0

xbias10 iref10 vbn10 vbnc10 vbp10 vbpc10 vdd vss bias
iref10 vdd iref10 10u
xopen10 vgp10 vgn10 inp10 inn10 outp10 outn10 fbp10 fbn10 cm10 cm10 ncgp10 ncgn10 ncgp10 ncgn10 pcgp10 pcgn10 bpcgp10 bpcgn10 stp10 stn10 sbp10 sbn10 lo hi hi lo vcmo vbn10 vbnc10 vbp10 vbpc10 vdd vss opencore
xsmp10 stp10 stn10 sbp10 sbn10 vgp10 vgn10 vrin vrin vrefp vrefn vcmi lo lo hi hi hi lo vdd vss sampler
xsrv10 vgp10 vgn10 outp10 outn10 cm10 vcmi vcmo vbn10 servo
xchin10 vgp10 vgn10 inp10 inn10 hi lo vss column_chop_in
xchout10 outp10 outn10 fbp10 fbn10 hi lo lo hi vdd vss column_chop_out
xldp10 fbp10 vss cparasitic c=15f
xldn10 fbn10 vss cparasitic c=15f
lhp10 bpcgp10 pcgp10 1T
lhn10 bpcgn10 pcgn10 1T
chp10 pcgp10 0 1
chn10 pcgn10 0 1
ifp10 0 xopen10.pfp dc 0 ac 0
ifn10 0 xopen10.pfn dc 0 ac 0

* START POINT
* Guesses near the working point help the operating point of eight loops at once.
.nodeset v(outp2)=0.6 v(outn2)=0.6 v(xcore2.nfp)=0.24 v(xcore2.nfn)=0.24 v(xcore2.pfp)=0.98 v(xcore2.pfn)=0.98 v(xcore2.ncgp)=0.7 v(xcore2.ncgn)=0.7 v(xcore2.pcgp)=0.42 v(xcore2.pcgn)=0.42
.nodeset v(outp1)=0.6 v(outn1)=0.6 v(xcore1.nfp)=0.24 v(xcore1.nfn)=0.24 v(xcore1.pfp)=0.98 v(xcore1.pfn)=0.98 v(xcore1.ncgp)=0.7 v(xcore1.ncgn)=0.7 v(xcore1.pcgp)=0.42 v(xcore1.pcgn)=0.42
.nodeset v(outp11)=0.6 v(outn11)=0.6 v(xcore11.nfp)=0.24 v(xcore11.nfn)=0.24 v(xcore11.pfp)=0.98 v(xcore11.pfn)=0.98 v(xcore11.ncgp)=0.7 v(xcore11.ncgn)=0.7 v(xcore11.pcgp)=0.42 v(xcore11.pcgn)=0.42
.nodeset v(outp3)=0.6 v(outn3)=0.6 v(xopen3.nfp)=0.24 v(xopen3.nfn)=0.24 v(xopen3.pfp)=0.98 v(xopen3.pfn)=0.98 v(ncgp3)=0.64 v(ncgn3)=0.64 v(pcgp3)=0.57 v(pcgn3)=0.57
.nodeset v(outp4)=0.6 v(outn4)=0.6 v(xopen4.nfp)=0.24 v(xopen4.nfn)=0.24 v(xopen4.pfp)=0.98 v(xopen4.pfn)=0.98 v(ncgp4)=0.64 v(ncgn4)=0.64 v(pcgp4)=0.57 v(pcgn4)=0.57
.nodeset v(outp5)=0.6 v(outn5)=0.6 v(xopen5.nfp)=0.24 v(xopen5.nfn)=0.24 v(xopen5.pfp)=0.98 v(xopen5.pfn)=0.98 v(ncgp5)=0.64 v(ncgn5)=0.64 v(pcgp5)=0.57 v(pcgn5)=0.57
.nodeset v(outp6)=0.6 v(outn6)=0.6 v(xopen6.nfp)=0.24 v(xopen6.nfn)=0.24 v(xopen6.pfp)=0.98 v(xopen6.pfn)=0.98 v(ncgp6)=0.64 v(ncgn6)=0.64 v(pcgp6)=0.57 v(pcgn6)=0.57
.nodeset v(outp7)=0.6 v(outn7)=0.6 v(xopen7.nfp)=0.24 v(xopen7.nfn)=0.24 v(xopen7.pfp)=0.98 v(xopen7.pfn)=0.98 v(ncgp7)=0.64 v(ncgn7)=0.64 v(pcgp7)=0.57 v(pcgn7)=0.57
.nodeset v(outp9)=0.6 v(outn9)=0.6 v(xopen9.nfp)=0.24 v(xopen9.nfn)=0.24 v(xopen9.pfp)=0.98 v(xopen9.pfn)=0.98 v(ncgp9)=0.64 v(ncgn9)=0.64 v(pcgp9)=0.57 v(pcgn9)=0.57
.nodeset v(outp10)=0.6 v(outn10)=0.6 v(xopen10.nfp)=0.24 v(xopen10.nfn)=0.24 v(xopen10.pfp)=0.98 v(xopen10.pfn)=0.98 v(ncgp10)=0.64 v(ncgn10)=0.64 v(pcgp10)=0.57 v(pcgn10)=0.57
.nodeset v(outp8)=0.6 v(outn8)=0.6 v(xopen8.nfp)=0.24 v(xopen8.nfn)=0.24 v(xopen8.pfp)=0.98 v(xopen8.pfn)=0.98 v(ncgp8)=0.64 v(ncgn8)=0.64 v(pcgp8)=0.57 v(pcgn8)=0.57

.control
* VOLTAGE INJECTION
ac dec 20 1k 20G
let tv2 = -v(outp2)/v(chp2)
let tv1 = -v(outp1)/v(chp1)
let tv11 = -v(outp11)/v(chp11)
let tv3 = -v(cmx3)/v(cmo3)
let tv4 = -v(cmx4)/v(cmo4)
let tv5 = -v(bncgp5)/v(ncgp5)
let tv6 = -v(bncgp6)/v(ncgp6)
let tv7 = -v(bpcgp7)/v(pcgp7)
let tv8 = -v(bpcgp8)/v(pcgp8)
set vplot = $curplot

* CURRENT INJECTION
alter @vbkp2[acmag] = 0
alter @vbkn2[acmag] = 0
alter @vbkp1[acmag] = 0
alter @vbkn1[acmag] = 0
alter @vbkp11[acmag] = 0
alter @vbkn11[acmag] = 0
alter @vbk3[acmag] = 0
alter @vbk4[acmag] = 0
alter @vbkp5[acmag] = 0
alter @vbkn5[acmag] = 0
alter @vbkp6[acmag] = 0
alter @vbkn6[acmag] = 0
alter @vbkp7[acmag] = 0
alter @vbkn7[acmag] = 0
alter @vbkp8[acmag] = 0
alter @vbkn8[acmag] = 0
alter @ibkp2[acmag] = 1
alter @ibkn2[acmag] = -1
alter @ibkp1[acmag] = 1
alter @ibkn1[acmag] = -1
alter @ibkp11[acmag] = 1
alter @ibkn11[acmag] = -1
alter @ibk3[acmag] = 1
alter @ibk4[acmag] = 1
alter @ibkp5[acmag] = 1
alter @ibkn5[acmag] = -1
alter @ibkp6[acmag] = 1
alter @ibkn6[acmag] = 1
alter @ibkp7[acmag] = 1
alter @ibkn7[acmag] = -1
alter @ibkp8[acmag] = 1
alter @ibkn8[acmag] = 1
ac dec 20 1k 20G

set iplot = $curplot

* SENSED NODE IMPEDANCES
foreach source vbkp2 vbkn2 vbkp1 vbkn1 vbkp11 vbkn11 vbk3 vbk4 vbkp5 vbkn5 vbkp6 vbkn6 vbkp7 vbkn7 vbkp8 vbkn8
  alter @$source[acmag] = 0
end
foreach source ibkp2 ibkn2 ibkp1 ibkn1 ibkp11 ibkn11 ibk3 ibk4 ibkp5 ibkn5 ibkp6 ibkn6 ibkp7 ibkn7 ibkp8 ibkn8
  alter @$source[acmag] = 0
end
alter @ifp9[acmag] = 1
alter @ifn9[acmag] = -1
alter @ifp10[acmag] = 1
alter @ifn10[acmag] = -1
ac dec 20 1k 20G
let node_n = cph(v(xopen9.nfp))*180/pi
let node_p = cph(v(xopen10.pfp))*180/pi
set nplot = $curplot
setplot $iplot

* LOOP GAINS
* Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), with Ti the current into the driving side over the current into the loaded side.
let ti2 = -i(vbkp2)/(1+i(vbkp2))
let ti1 = -i(vbkp1)/(1+i(vbkp1))
let ti11 = -i(vbkp11)/(1+i(vbkp11))
let ti3 = -i(vbk3)/(1+i(vbk3))
let ti4 = -i(vbk4)/(1+i(vbk4))
let ti5 = -i(vbkp5)/(1+i(vbkp5))
let ti6 = -i(vbkp6)/(1+i(vbkp6))
let ti7 = -i(vbkp7)/(1+i(vbkp7))
let ti8 = -i(vbkp8)/(1+i(vbkp8))
let t2 = ({$vplot}.tv2*ti2-1)/({$vplot}.tv2+ti2+2)
let t1 = ({$vplot}.tv1*ti1-1)/({$vplot}.tv1+ti1+2)
let t11 = ({$vplot}.tv11*ti11-1)/({$vplot}.tv11+ti11+2)
let t3 = ({$vplot}.tv3*ti3-1)/({$vplot}.tv3+ti3+2)
let t4 = ({$vplot}.tv4*ti4-1)/({$vplot}.tv4+ti4+2)
let t5 = ({$vplot}.tv5*ti5-1)/({$vplot}.tv5+ti5+2)
let t6 = ({$vplot}.tv6*ti6-1)/({$vplot}.tv6+ti6+2)
let t7 = ({$vplot}.tv7*ti7-1)/({$vplot}.tv7+ti7+2)
let t8 = ({$vplot}.tv8*ti8-1)/({$vplot}.tv8+ti8+2)

* PHASE MARGINS
* A failed measure leaves the sentinel in place, and its figure is then not printed. The continuous phase can start
* a turn away at 1 kHz, so each margin is taken modulo 360 degrees.
foreach k 2 1 11 3 4 5 6 7 8
  let m$k = mag(t$k)
  let p$k = 180+cph(t$k)*180/pi
  let pm$k = -999
  meas ac pm$k find p$k when m$k=1 fall=1 > /dev/null
  if pm$k > -999
    let pm$k = pm$k - 360*floor((pm$k + 180)/360)
  end
end
* BOOSTER WINDOW
* Each booster must cross over above the integrating loop and below half the pole of the node that it senses.
let cross_main = -1
let cross_n = -1
let cross_p = -1
let pole_n = -1
let pole_p = -1
let lag_n = {$nplot}.node_n
let lag_p = {$nplot}.node_p
meas ac cross_main when m2=1 fall=1 > /dev/null
meas ac cross_n when m5=1 fall=1 > /dev/null
meas ac cross_p when m7=1 fall=1 > /dev/null
meas ac pole_n when lag_n=-45 fall=1 > /dev/null
meas ac pole_p when lag_p=-45 fall=1 > /dev/null
if cross_main > 0
  let main_mhz = cross_main/1e6
  echo "main_crossover_mhz = $&main_mhz"
end
if cross_n > 0 and cross_main > 0
  let ratio = cross_n/cross_main
  let mhz = cross_n/1e6
  echo "boost_n_crossover_mhz = $&mhz"
  echo "boost_n_over_loop = $&ratio"
end
if cross_n > 0 and pole_n > 0
  let ratio = cross_n/pole_n
  let mhz = pole_n/1e6
  echo "fold_pole_mhz = $&mhz"
  echo "boost_n_over_pole = $&ratio"
end
if cross_p > 0 and cross_main > 0
  let ratio = cross_p/cross_main
  let mhz = cross_p/1e6
  echo "boost_p_crossover_mhz = $&mhz"
  echo "boost_p_over_loop = $&ratio"
end
if cross_p > 0 and pole_p > 0
  let ratio = cross_p/pole_p
  let mhz = pole_p/1e6
  echo "source_pole_mhz = $&mhz"
  echo "boost_p_over_pole = $&ratio"
end
let dc2 = mag(t2[0])
let dc5 = mag(t5[0])
echo "loop gains at 1 kHz: integrator $&dc2, NMOS booster $&dc5"
if pm2 > -999
  echo "pm_phi2_deg = $&pm2"
end
if pm1 > -999
  echo "pm_phi1_deg = $&pm1"
end
if pm11 > -999
  echo "pm_phi1_early_deg = $&pm11"
end
if pm3 > -999
  echo "cm_pm_phi1_deg = $&pm3"
end
if pm4 > -999
  echo "cm_pm_phi2_deg = $&pm4"
end
if pm5 > -999
  echo "boost_n_dm_pm_deg = $&pm5"
end
if pm6 > -999
  echo "boost_n_cm_pm_deg = $&pm6"
end
if pm7 > -999
  echo "boost_p_dm_pm_deg = $&pm7"
end
if pm8 > -999
  echo "boost_p_cm_pm_deg = $&pm8"
end
wrdata stability_loops.txt mag(t2) p2 mag(t1) p1 mag(t3) p3 mag(t4) p4 mag(t5) p5 mag(t6) p6 mag(t7) p7 mag(t8) p8 mag(t11) p11
.endc
.end
