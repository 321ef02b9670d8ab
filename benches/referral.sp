Dercol integrator steps over 8 clocked cycles with the bit held at one, for the input referral of the OTA offset
.include benches/sampler.inc
.include benches/references.inc
.param toggle=0

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* PIXEL BUS
* vin = +0.22 V against the DAC held at one, so every cycle moves no charge but what the OTA leaves.
vpix_s pix_s 0 0.82
rpix pix_s pix 5k
cpix pix 0 1.5p

* PHASES
* A 15 ns clock from 0. rst is released at 23 ns, in phi2, and the first cycle after it starts at 30 ns. With
* toggle=1 the chop phases swap at 3.5 ns into every cycle from the second after rst, and with toggle=0 they stay
* straight.
vrs rsraw 0 pwl(0 0 23n 0 23.1n {vdd})
vp1 p1raw 0 pulse({vdd} 0 0.3n 100p 100p 6.4n 15n)
vp1d p1draw 0 pulse({vdd} 0 0.3n 100p 100p 6.6n 15n)
* the CMFB refresh phase starts once the input chopper has opened, as in the column
vpr prraw 0 pulse({vdd} 0 3.7n 100p 100p 3.0n 15n)
vp2 p2raw 0 pulse({vdd} 0 7.8n 100p 100p 6.4n 15n)
vp2d p2draw 0 pulse({vdd} 0 7.8n 100p 100p 6.6n 15n)
vq1 q1raw 0 pulse(0 {toggle*vdd} 48.5n 100p 100p 15.2n 30n)
vq2 q2raw 0 pulse({vdd} {(1-toggle)*vdd} 48.8n 100p 100p 14.6n 30n)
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
xip2d phi2d p2draw vdd vss sg13g2_inv_4
xip2db phi2db phi2d vdd vss sg13g2_inv_4
* the output chopper follows the input chopper by one and two stages, as in clkgen
xiq1 chop1 q1raw vdd vss sg13g2_inv_4
xiq1db chop1db chop1 vdd vss sg13g2_inv_4
xiq1d chop1d chop1db vdd vss sg13g2_inv_4
xiq2 chop2 q2raw vdd vss sg13g2_inv_4
xiq2db chop2db chop2 vdd vss sg13g2_inv_4
xiq2d chop2d chop2db vdd vss sg13g2_inv_4

* INTEGRATOR
xbias iref vbn vbnc vbp vbpc vdd vss bias
iref vdd iref 10u
xcore vgp vgn inp inn outp outn fbp fbn stp stn sbp sbn phir phirb phi2 phi2b vcmo vbn vbnc vbp vbpc vdd vss core
xchin vgp vgn inp inn chop1 chop2 vss column_chop_in
xchout outp outn fbp fbn chop1d chop1db chop2d chop2db vdd vss column_chop_out
xsmp stp stn sbp sbn vgp vgn pix vrin vrefp vrefn vcmi phi1 phi1d phi1db phi2 phi2d phi2db vdd vss sampler
xldp fbp vss cparasitic c=15f
xldn fbn vss cparasitic c=15f

* RESET
* As in the column. cmc is also preset to the steady state of the CMFB loop during rst, because the
* switched-capacitor loop needs many more cycles than the run has to find it.
XMRP vgp rst vcmi vss sg13_lv_nmos w=1u l=0.13u
XMRN vgn rst vcmi vss sg13_lv_nmos w=1u l=0.13u
xtro fbp fbn rst rstb vdd vss column_tgate
ecm scm 0 value={v(vbn)+0.5*(v(outp)+v(outn))-v(vcmo)}
XMCN xcore.cmc rst scm vss sg13_lv_nmos w=1u l=0.13u
XMCP xcore.cmc rstb scm vdd sg13_lv_pmos w=2u l=0.13u

.nodeset v(outp)=0.6 v(outn)=0.6 v(fbp)=0.6 v(fbn)=0.6 v(xcore.nfp)=0.24 v(xcore.nfn)=0.24

.control
set num_threads=1
save fbp fbn chop1 rst
tran 10p 154n 0 10p

* STATE BEFORE EACH SWAP
* Read 3.0 ns into each cycle after rst, while the integrator holds and before the chop phases move.
let output = v(fbp)-v(fbn)
set states = ""
let cycle = 0
while cycle < 9
  let instant = 33n + cycle*15n
  meas tran sample find output at=$&instant > /dev/null
  let state_mv = 1e3*sample
  set states = "$states $&state_mv"
  let cycle = cycle + 1
end
echo "$states" > referral_states.txt
let drift_mv = state_mv-1e3*output[0]
print drift_mv
.endc
.end
