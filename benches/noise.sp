Dercol integrator noise from .noise, integrating and holding states with the choppers held straight

.include benches/references.inc

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vlo lo 0 0

.include benches/sampler.inc

* DC SERVOS
* The floating islands and the CMFB control get their steady state through 1T inductors, which are open at every
* analysed frequency and add no noise.
.subckt servo vgp vgn outp outn cmc vcmi vcmo vbn
eip sip 0 value={v(vcmi)+0.5*(v(outp)-v(outn))}
ein sin 0 value={v(vcmi)-0.5*(v(outp)-v(outn))}
lip sip vgp 1T
lin sin vgn 1T
ecm scm 0 value={v(vbn)+0.5*(v(outp)+v(outn))-v(vcmo)}
lcm scm cmc 1T
.ends servo

* SAMPLING CAPACITOR
* vcs is also the input source of every noise analysis, since only the output noise is read.
vcs cs 0 dc 0 ac 1
xcs1 cs 0 cap_cmim w=4u l=4u
xcs2 cs 0 cap_cmim w=4u l=4u

* INTEGRATING STATE, PHI2
* Each state has its own references, so that no device noise crosses between the states through them.
xref2 vrefp2 vrefn2 vrin2 vcmi2 vcmo2 references
xbias2 iref2 vbn2 vbnc2 vbp2 vbpc2 vdd vss bias
iref2 vdd iref2 10u
xcore2 vgp2 vgn2 inp2 inn2 outp2 outn2 fbp2 fbn2 stp2 stn2 sbp2 sbn2 lo hi hi lo vcmo2 vbn2 vbnc2 vbp2 vbpc2 vdd vss core
xchin2 vgp2 vgn2 inp2 inn2 hi lo vss column_chop_in
xchout2 outp2 outn2 fbp2 fbn2 hi lo lo hi vdd vss column_chop_out
xsmp2 stp2 stn2 sbp2 sbn2 vgp2 vgn2 vrin2 vrin2 vrefp2 vrefn2 vcmi2 lo lo hi hi hi lo vdd vss sampler
xsrv2 vgp2 vgn2 fbp2 fbn2 xcore2.cmc vcmi2 vcmo2 vbn2 servo
xldp2 fbp2 vss cparasitic c=15f
xldn2 fbn2 vss cparasitic c=15f
ecsp2 csp2 0 stp2 sbp2 1
ecsn2 csn2 0 stn2 sbn2 1

* HOLDING STATE, PHI1
xref1 vrefp1 vrefn1 vrin1 vcmi1 vcmo1 references
xbias1 iref1 vbn1 vbnc1 vbp1 vbpc1 vdd vss bias
iref1 vdd iref1 10u
xcore1 vgp1 vgn1 inp1 inn1 outp1 outn1 fbp1 fbn1 stp1 stn1 sbp1 sbn1 hi lo lo hi vcmo1 vbn1 vbnc1 vbp1 vbpc1 vdd vss core
xchin1 vgp1 vgn1 inp1 inn1 hi lo vss column_chop_in
xchout1 outp1 outn1 fbp1 fbn1 hi lo lo hi vdd vss column_chop_out
xsmp1 stp1 stn1 sbp1 sbn1 vgp1 vgn1 vrin1 vrin1 vrefp1 vrefn1 vcmi1 hi hi lo lo lo hi vdd vss sampler
xsrv1 vgp1 vgn1 fbp1 fbn1 xcore1.cmc vcmi1 vcmo1 vbn1 servo
xldp1 fbp1 vss cparasitic c=15f
xldn1 fbn1 vss cparasitic c=15f

* OTA INPUT CAPACITANCE
* Both input-chopper switches are off, as at the instant a swap freezes the OTA inputs. The inputs get their DC from
* a servo through 1T and their AC through 1 nF, driven in antiphase.
xref3 vrefp3 vrefn3 vrin3 vcmi3 vcmo3 references
xbias3 iref3 vbn3 vbnc3 vbp3 vbpc3 vdd vss bias
iref3 vdd iref3 10u
xcore3 vcmi3 vcmi3 inp3 inn3 outp3 outn3 fbp3 fbn3 stp3 stn3 sbp3 sbn3 hi lo lo hi vcmo3 vbn3 vbnc3 vbp3 vbpc3 vdd vss core
xchin3 vcmi3 vcmi3 inp3 inn3 lo lo vss column_chop_in
xchout3 outp3 outn3 fbp3 fbn3 hi lo lo hi vdd vss column_chop_out
xsmp3 stp3 stn3 sbp3 sbn3 vcmi3 vcmi3 vrin3 vrin3 vrefp3 vrefn3 vcmi3 hi hi lo lo lo hi vdd vss sampler
xsrv3 inp3 inn3 fbp3 fbn3 xcore3.cmc vcmi3 vcmo3 vbn3 servo
xldp3 fbp3 vss cparasitic c=15f
xldn3 fbn3 vss cparasitic c=15f
vcg cgp 0 dc 0 ac 1
ecg cgn 0 cgp 0 -1
ccgp cgp inp3 1n
ccgn cgn inn3 1n

.nodeset v(outp2)=0.6 v(outn2)=0.6 v(xcore2.nfp)=0.24 v(xcore2.nfn)=0.24 v(xcore2.ncgp)=0.64 v(xcore2.ncgn)=0.64
.nodeset v(outp1)=0.6 v(outn1)=0.6 v(xcore1.nfp)=0.24 v(xcore1.nfn)=0.24 v(xcore1.ncgp)=0.64 v(xcore1.ncgn)=0.64
.nodeset v(outp3)=0.6 v(outn3)=0.6 v(xcore3.nfp)=0.24 v(xcore3.nfn)=0.24 v(xcore3.ncgp)=0.64 v(xcore3.ncgn)=0.64

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* CAPACITORS AT THIS CORNER
ac lin 1 1Meg 1Meg
let cs_ff = 1e15*mag(i(vcs))/(2*pi*1e6)
let cg_ff = 1e15*mag(i(vcg))/(2*pi*1e6)
echo "$&cs_ff $&cg_ff" > noise_capacitors.txt

* TRANSIT FREQUENCIES
* The post stops each OTA device's induced gate noise at the device's own transit frequency.
op
show n : fug > noise_transit.txt

* FLICKER SPECTRUM, INTEGRATING STATE
* Plot names follow the order of the analyses, so this stays the first noise analysis.
noise v(csp2,csn2) vcs dec 10 50 5G 1
setplot noise1
wrdata noise_flicker.txt all

* WHITE SPECTRA
* The switch network's kT/C leaves a tail above 20 GHz, so both sweeps run to 200 GHz.
noise v(csp2,csn2) vcs dec 10 50 200G 1
setplot noise3
wrdata noise_integrating.txt all
noise v(inp1,inn1) vcs dec 10 50 200G 1
setplot noise5
wrdata noise_holding.txt all
.endc
.end
