Dercol loop stability of the integrator, CMFB and boosters

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vlo lo 0 0
.include benches/references.inc
.include benches/sampler.inc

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

* ONE COLUMN IN ONE PHASE
* core_open is the core that signoff gives, with the booster and CMFB loops opened at the gates that close them.
* The chopper straight, the sampler, the pixel bus and the comparator's load surround it. Each stage has its own
* bias and references, so the loops opened together in one AC run do not meet.
.subckt stage outp outn chp chn ncgp gncgp ncgn gncgn pcgp gpcgp pcgn gpcgn cmc gcmc nfp nfn pfp pfn
+ sphi1 sphi1b sphi2 sphi2b phir phirb cphi2 cphi2b vdd vss hi lo
xref vrefp vrefn vrin vcmi vcmo references
rpix vrin vpix 5k
cpix vpix 0 1.5p
xbias iref vbn vbnc vbp vbpc vdd vss bias
iref vdd iref 10u
xcore vgp vgn inp inn outp outn fbp fbn stp stn sbp sbn phir phirb cphi2 cphi2b vcmo vbn vbnc vbp vbpc vdd vss
+ ncgp gncgp ncgn gncgn pcgp gpcgp pcgn gpcgn cmc gcmc nfp nfn pfp pfn core_open
xsmp stp stn sbp sbn vgp vgn vpix vrin vrefp vrefn vcmi sphi1 sphi1 sphi1b sphi2 sphi2 sphi2b vdd vss sampler
xsrv vgp vgn outp outn gcmc vcmi vcmo vbn servo
xchin vgp vgn inp inn hi lo vss column_chop_in
xchout chp chn fbp fbn hi lo lo hi vdd vss column_chop_out
xldp fbp vss cparasitic c=15f
xldn fbn vss cparasitic c=15f
* Guesses near the working point help the operating point of many loops at once.
.nodeset v(outp)=0.6 v(outn)=0.6 v(nfp)=0.24 v(nfn)=0.24 v(pfp)=0.98 v(pfn)=0.98
.nodeset v(ncgp)=0.64 v(ncgn)=0.64 v(gncgp)=0.64 v(gncgn)=0.64 v(pcgp)=0.57 v(pcgn)=0.57 v(gpcgp)=0.57 v(gpcgn)=0.57
.ends stage

* PHASES
* Integrating, with d = 1. Holding from the swap to phir, where Cr is away from the outputs as in phi2. Holding in
* phir, where Cr joins the outputs.
.subckt phi2 outp outn chp chn ncgp gncgp ncgn gncgn pcgp gpcgp pcgn gpcgn cmc gcmc nfp nfn pfp pfn vdd vss hi lo
xs outp outn chp chn ncgp gncgp ncgn gncgn pcgp gpcgp pcgn gpcgn cmc gcmc nfp nfn pfp pfn
+ lo hi hi lo lo hi hi lo vdd vss hi lo stage
.ends phi2
.subckt phi1_early outp outn chp chn ncgp gncgp ncgn gncgn pcgp gpcgp pcgn gpcgn cmc gcmc nfp nfn pfp pfn vdd vss hi lo
xs outp outn chp chn ncgp gncgp ncgn gncgn pcgp gpcgp pcgn gpcgn cmc gcmc nfp nfn pfp pfn
+ hi lo lo hi lo hi hi lo vdd vss hi lo stage
.ends phi1_early
.subckt phi1 outp outn chp chn ncgp gncgp ncgn gncgn pcgp gpcgp pcgn gpcgn cmc gcmc nfp nfn pfp pfn vdd vss hi lo
xs outp outn chp chn ncgp gncgp ncgn gncgn pcgp gpcgp pcgn gpcgn cmc gcmc nfp nfn pfp pfn
+ hi lo lo hi hi lo lo hi vdd vss hi lo stage
.ends phi1

* LOOPS
* Loop k is opened between ap_k, its driving side, and bp_k, its loaded side (an_k and bn_k on the other side of a
* differential loop), by a series voltage source and a shunt current source at the same point, so that both sides
* keep their real loads.

* INTEGRATOR, broken between the core's outputs and the output chopper
x1 ap1 an1 bp1 bn1 ng1 ng1 mg1 mg1 pg1 pg1 qg1 qg1 cm1 cm1 nfp1 nfn1 pfp1 pfn1 vdd vss hi lo phi2
x2 ap2 an2 bp2 bn2 ng2 ng2 mg2 mg2 pg2 pg2 qg2 qg2 cm2 cm2 nfp2 nfn2 pfp2 pfn2 vdd vss hi lo phi1
x3 ap3 an3 bp3 bn3 ng3 ng3 mg3 mg3 pg3 pg3 qg3 qg3 cm3 cm3 nfp3 nfn3 pfp3 pfn3 vdd vss hi lo phi1_early

* CMFB, broken between cmc and the gates of the OTA's common-mode sinks
x4 o4 on4 o4 on4 ng4 ng4 mg4 mg4 pg4 pg4 qg4 qg4 ap4 bp4 nfp4 nfn4 pfp4 pfn4 vdd vss hi lo phi1
x5 o5 on5 o5 on5 ng5 ng5 mg5 mg5 pg5 pg5 qg5 qg5 ap5 bp5 nfp5 nfn5 pfp5 pfn5 vdd vss hi lo phi2

* NMOS BOOSTER, broken between its outputs and the NMOS cascode gates, differential then common mode
x6 o6 on6 o6 on6 ap6 bp6 an6 bn6 pg6 pg6 qg6 qg6 cm6 cm6 nfp6 nfn6 pfp6 pfn6 vdd vss hi lo phi2
x7 o7 on7 o7 on7 ap7 bp7 an7 bn7 pg7 pg7 qg7 qg7 cm7 cm7 nfp7 nfn7 pfp7 pfn7 vdd vss hi lo phi2
x8 o8 on8 o8 on8 ap8 bp8 an8 bn8 pg8 pg8 qg8 qg8 cm8 cm8 nfp8 nfn8 pfp8 pfn8 vdd vss hi lo phi1_early
x9 o9 on9 o9 on9 ap9 bp9 an9 bn9 pg9 pg9 qg9 qg9 cm9 cm9 nfp9 nfn9 pfp9 pfn9 vdd vss hi lo phi1_early
x10 o10 on10 o10 on10 ap10 bp10 an10 bn10 pg10 pg10 qg10 qg10 cm10 cm10 nfp10 nfn10 pfp10 pfn10 vdd vss hi lo phi1
x11 o11 on11 o11 on11 ap11 bp11 an11 bn11 pg11 pg11 qg11 qg11 cm11 cm11 nfp11 nfn11 pfp11 pfn11 vdd vss hi lo phi1

* PMOS BOOSTER, broken between its outputs and the PMOS cascode gates
x12 o12 on12 o12 on12 ng12 ng12 mg12 mg12 ap12 bp12 an12 bn12 cm12 cm12 nfp12 nfn12 pfp12 pfn12 vdd vss hi lo phi2
x13 o13 on13 o13 on13 ng13 ng13 mg13 mg13 ap13 bp13 an13 bn13 cm13 cm13 nfp13 nfn13 pfp13 pfn13 vdd vss hi lo phi2
x14 o14 on14 o14 on14 ng14 ng14 mg14 mg14 ap14 bp14 an14 bn14 cm14 cm14 nfp14 nfn14 pfp14 pfn14 vdd vss hi lo phi1_early
x15 o15 on15 o15 on15 ng15 ng15 mg15 mg15 ap15 bp15 an15 bn15 cm15 cm15 nfp15 nfn15 pfp15 pfn15 vdd vss hi lo phi1_early
x16 o16 on16 o16 on16 ng16 ng16 mg16 mg16 ap16 bp16 an16 bn16 cm16 cm16 nfp16 nfn16 pfp16 pfn16 vdd vss hi lo phi1
x17 o17 on17 o17 on17 ng17 ng17 mg17 mg17 ap17 bp17 an17 bn17 cm17 cm17 nfp17 nfn17 pfp17 pfn17 vdd vss hi lo phi1

vbkp1 ap1 bp1 dc 0 ac 1
vbkn1 an1 bn1 dc 0 ac -1
vbkp2 ap2 bp2 dc 0 ac 1
vbkn2 an2 bn2 dc 0 ac -1
vbkp3 ap3 bp3 dc 0 ac 1
vbkn3 an3 bn3 dc 0 ac -1
vbkp4 ap4 bp4 dc 0 ac 1
vbkp5 ap5 bp5 dc 0 ac 1
vbkp6 ap6 bp6 dc 0 ac 1
vbkn6 an6 bn6 dc 0 ac -1
vbkp7 ap7 bp7 dc 0 ac 1
vbkn7 an7 bn7 dc 0 ac 1
vbkp8 ap8 bp8 dc 0 ac 1
vbkn8 an8 bn8 dc 0 ac -1
vbkp9 ap9 bp9 dc 0 ac 1
vbkn9 an9 bn9 dc 0 ac 1
vbkp10 ap10 bp10 dc 0 ac 1
vbkn10 an10 bn10 dc 0 ac -1
vbkp11 ap11 bp11 dc 0 ac 1
vbkn11 an11 bn11 dc 0 ac 1
vbkp12 ap12 bp12 dc 0 ac 1
vbkn12 an12 bn12 dc 0 ac -1
vbkp13 ap13 bp13 dc 0 ac 1
vbkn13 an13 bn13 dc 0 ac 1
vbkp14 ap14 bp14 dc 0 ac 1
vbkn14 an14 bn14 dc 0 ac -1
vbkp15 ap15 bp15 dc 0 ac 1
vbkn15 an15 bn15 dc 0 ac 1
vbkp16 ap16 bp16 dc 0 ac 1
vbkn16 an16 bn16 dc 0 ac -1
vbkp17 ap17 bp17 dc 0 ac 1
vbkn17 an17 bn17 dc 0 ac 1

ibkp1 0 bp1 dc 0 ac 0
ibkn1 0 bn1 dc 0 ac 0
ibkp2 0 bp2 dc 0 ac 0
ibkn2 0 bn2 dc 0 ac 0
ibkp3 0 bp3 dc 0 ac 0
ibkn3 0 bn3 dc 0 ac 0
ibkp4 0 bp4 dc 0 ac 0
ibkp5 0 bp5 dc 0 ac 0
ibkp6 0 bp6 dc 0 ac 0
ibkn6 0 bn6 dc 0 ac 0
ibkp7 0 bp7 dc 0 ac 0
ibkn7 0 bn7 dc 0 ac 0
ibkp8 0 bp8 dc 0 ac 0
ibkn8 0 bn8 dc 0 ac 0
ibkp9 0 bp9 dc 0 ac 0
ibkn9 0 bn9 dc 0 ac 0
ibkp10 0 bp10 dc 0 ac 0
ibkn10 0 bn10 dc 0 ac 0
ibkp11 0 bp11 dc 0 ac 0
ibkn11 0 bn11 dc 0 ac 0
ibkp12 0 bp12 dc 0 ac 0
ibkn12 0 bn12 dc 0 ac 0
ibkp13 0 bp13 dc 0 ac 0
ibkn13 0 bn13 dc 0 ac 0
ibkp14 0 bp14 dc 0 ac 0
ibkn14 0 bn14 dc 0 ac 0
ibkp15 0 bp15 dc 0 ac 0
ibkn15 0 bn15 dc 0 ac 0
ibkp16 0 bp16 dc 0 ac 0
ibkn16 0 bn16 dc 0 ac 0
ibkp17 0 bp17 dc 0 ac 0
ibkn17 0 bn17 dc 0 ac 0

* SENSED NODES
* The cascode gates are held at AC ground, at the level that their booster gives them at DC, and a differential
* current drives the folding nodes (18) and the PMOS cascode sources (19). Each node's pole is where its impedance
* lags by 45 degrees.
x18 o18 on18 o18 on18 ng18 hg18 mg18 hm18 pg18 pg18 qg18 qg18 cm18 cm18 nfp18 nfn18 pfp18 pfn18 vdd vss hi lo phi2
x19 o19 on19 o19 on19 ng19 ng19 mg19 mg19 pg19 hp19 qg19 hq19 cm19 cm19 nfp19 nfn19 pfp19 pfn19 vdd vss hi lo phi2
lhp18 ng18 hg18 1T
lhn18 mg18 hm18 1T
chp18 hg18 0 1
chn18 hm18 0 1
lhp19 pg19 hp19 1T
lhn19 qg19 hq19 1T
chp19 hp19 0 1
chn19 hq19 0 1
ifp18 0 nfp18 dc 0 ac 1
ifn18 0 nfn18 dc 0 ac -1
ifp19 0 pfp19 dc 0 ac 1
ifn19 0 pfn19 dc 0 ac -1

.control
* VOLTAGE INJECTION
ac dec 20 1k 20G
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let tv$k = -v(ap$k)/v(bp$k)
end
let node_n = cph(v(nfp18))*180/pi
let node_p = cph(v(pfp19))*180/pi
set vplot = $curplot

* CURRENT INJECTION
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  alter vbkp$k acmag = 0
  alter ibkp$k acmag = 1
end
foreach k 1 2 3 6 8 10 12 14 16
  alter vbkn$k acmag = 0
  alter ibkn$k acmag = -1
end
foreach k 7 9 11 13 15 17
  alter vbkn$k acmag = 0
  alter ibkn$k acmag = 1
end
ac dec 20 1k 20G

* LOOP GAINS AND MARGINS
* Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2), with Ti the current into the driving side over
* the current into the loaded side. A failed measure leaves the sentinel in place, and its figure is then not
* printed. The continuous phase can start a turn away at 1 kHz, so each margin is taken modulo 360 degrees.
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let ti$k = -i(vbkp$k)/(1+i(vbkp$k))
  let t$k = ({$vplot}.tv$k * ti$k - 1)/({$vplot}.tv$k + ti$k + 2)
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
let lag_n = {$vplot}.node_n
let lag_p = {$vplot}.node_p
meas ac cross_main when m1=1 fall=1 > /dev/null
meas ac cross_n when m6=1 fall=1 > /dev/null
meas ac cross_p when m12=1 fall=1 > /dev/null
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

* FIGURES
if pm1 > -999
  echo "pm_phi2_deg = $&pm1"
end
if pm2 > -999
  echo "pm_phi1_deg = $&pm2"
end
if pm3 > -999
  echo "pm_phi1_early_deg = $&pm3"
end
if pm4 > -999
  echo "cm_pm_phi1_deg = $&pm4"
end
if pm5 > -999
  echo "cm_pm_phi2_deg = $&pm5"
end
if pm6 > -999
  echo "boost_n_dm_pm_phi2_deg = $&pm6"
end
if pm7 > -999
  echo "boost_n_cm_pm_phi2_deg = $&pm7"
end
if pm8 > -999
  echo "boost_n_dm_pm_phi1_early_deg = $&pm8"
end
if pm9 > -999
  echo "boost_n_cm_pm_phi1_early_deg = $&pm9"
end
if pm10 > -999
  echo "boost_n_dm_pm_phi1_deg = $&pm10"
end
if pm11 > -999
  echo "boost_n_cm_pm_phi1_deg = $&pm11"
end
if pm12 > -999
  echo "boost_p_dm_pm_phi2_deg = $&pm12"
end
if pm13 > -999
  echo "boost_p_cm_pm_phi2_deg = $&pm13"
end
if pm14 > -999
  echo "boost_p_dm_pm_phi1_early_deg = $&pm14"
end
if pm15 > -999
  echo "boost_p_cm_pm_phi1_early_deg = $&pm15"
end
if pm16 > -999
  echo "boost_p_dm_pm_phi1_deg = $&pm16"
end
if pm17 > -999
  echo "boost_p_cm_pm_phi1_deg = $&pm17"
end
wrdata stability_loops.txt mag(t1) p1 mag(t2) p2 mag(t3) p3 mag(t4) p4 mag(t5) p5 mag(t6) p6 mag(t7) p7 mag(t12) p12 mag(t13) p13
.endc
.end
