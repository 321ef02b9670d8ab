Dercol integrator noise from .noise, integrating and holding states

* SUPPLY AND REFERENCES
* Every reference is a bench buffer behind 50 ohm and 2 pF. vrefp_s is the input of the noise analyses.
vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vlo lo 0 0
vcmo_s vcmo_s 0 0.6
rcmo vcmo_s vcmo 50
ccmo vcmo 0 2p
vcmi_s vcmi_s 0 0.25
rcmi vcmi_s vcmi 50
ccmi vcmi 0 2p
vrin_s vrin_s 0 0.6
rrin vrin_s vrin 50
crin vrin 0 2p
vrefp_s vrefp_s 0 dc 0.71 ac 1
rrefp vrefp_s vrefp 50
crefp vrefp 0 2p
vrefn_s vrefn_s 0 0.49
rrefn vrefn_s vrefn 50
crefn vrefn 0 2p

.include benches/sampler.inc

* DC SERVOS
* The floating integrator and CMFB nodes get their steady state through 1T inductors, which are open at every analysed frequency and add no noise.
.subckt servo vgp vgn outp outn cmc vcmi vcmo vbn
eip sip 0 value={v(vcmi)+0.5*(v(outp)-v(outn))}
ein sin 0 value={v(vcmi)-0.5*(v(outp)-v(outn))}
lip sip vgp 1T
lin sin vgn 1T
ecm scm 0 value={v(vbn)+0.5*(v(outp)+v(outn))-v(vcmo)}
lcm scm cmc 1T
.ends servo

* SAMPLING CAPACITOR AT THIS CORNER
vcs cs 0 dc 0 ac 1
xcs1 cs 0 cap_cmim w=4u l=4u
xcs2 cs 0 cap_cmim w=4u l=4u

* INTEGRATING STATE
xbias2 iref2 vbn2 vbnc2 vbp2 vbpc2 vdd vss bias
iref2 vdd iref2 10u
xcore2 vgp2 vgn2 outp2 outn2 outp2 outn2 stp2 stn2 sbp2 sbn2 lo hi hi lo vcmo vbn2 vbnc2 vbp2 vbpc2 vdd vss core
xsmp2 stp2 stn2 sbp2 sbn2 vgp2 vgn2 lo hi hi lo vcmi vrin vrefp vrefn vdd vss sampler
xsrv2 vgp2 vgn2 outp2 outn2 xcore2.cmc vcmi vcmo vbn2 servo
xldp2 outp2 vss cparasitic c=15f
xldn2 outn2 vss cparasitic c=15f

* HOLDING STATE
xbias1 iref1 vbn1 vbnc1 vbp1 vbpc1 vdd vss bias
iref1 vdd iref1 10u
xcore1 vgp1 vgn1 outp1 outn1 outp1 outn1 stp1 stn1 sbp1 sbn1 hi lo lo hi vcmo vbn1 vbnc1 vbp1 vbpc1 vdd vss core
xsmp1 stp1 stn1 sbp1 sbn1 vgp1 vgn1 hi lo lo hi vcmi vrin vrefp vrefn vdd vss sampler
xsrv1 vgp1 vgn1 outp1 outn1 xcore1.cmc vcmi vcmo vbn1 servo
xldp1 outp1 vss cparasitic c=15f
xldn1 outn1 vss cparasitic c=15f

.nodeset v(outp2)=0.6 v(outn2)=0.6 v(xcore2.nfp)=0.24 v(xcore2.nfn)=0.24 v(xcore2.ncgp)=0.64 v(xcore2.ncgn)=0.64
.nodeset v(outp1)=0.6 v(outn1)=0.6 v(xcore1.nfp)=0.24 v(xcore1.nfn)=0.24 v(xcore1.ncgp)=0.64 v(xcore1.ncgn)=0.64

.control
* SIGNAL GAIN
* The gain from the bottom plate to the differential output is Cs/Ci in band.
ac lin 1 1Meg 1Meg
let gain = mag(v(outp2)-v(outn2))
let cs_ff = 1e15*mag(i(vcs))/(2*pi*1e6)
set gain = "$&gain"
set cs_ff = "$&cs_ff"

* FLICKER BAND
* From the frame rate to half the conversion rate. Only the flicker terms of the devices are kept, because leakage shot noise integrates on the floating input nodes at low frequency and the clocked circuit clears it every cycle. This must stay the first noise analysis, so that its spectra are in plot noise1.
set wr_vecnames
set wr_singlescale
noise v(outp2,outn2) vrefp_s dec 10 50 33.3k 1
setplot noise1
wrdata noise_flicker.txt all

* SAMPLED WHITE NOISE, INTEGRATING STATE
* The whole output spectrum is sampled each cycle, so it is integrated far beyond the loop bandwidth and referred back through Cs/Ci.
noise v(outp2,outn2) vrefp_s dec 20 1Meg 20G
let thermal = onoise_total^2/($gain)^2
set thermal = "$&thermal"

* HOLDING STATE
noise v(outp1,outn1) vrefp_s dec 20 1Meg 20G
let hold = onoise_total^2/($gain)^2

let gain_db = 20*log10($gain)
let thermal_uv2 = 1e12*($thermal)
let hold_uv2 = 1e12*hold
echo "signal gain to the output in dB: $&gain_db"
echo "sampling capacitor in fF: $cs_ff"
echo "thermal_uv2 = $&thermal_uv2"
echo "hold_uv2 = $&hold_uv2"
echo "$&thermal_uv2 $&hold_uv2 $cs_ff" > noise_parts.txt
.endc
.end
