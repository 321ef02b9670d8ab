Dercol core OTA DC gain across the output swing

.include ../spice/bias.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 10u
xbias iref vbn vbnc vbp vbpc vdd vss bias

* REFERENCES
vcmo vcmo 0 0.6
vcmi vcmi 0 0.25
vrin vrin 0 0.6
vod vod 0 0

* CORE IN THE INTEGRATING STATE
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0
xcore vgp vgn vgp vgn outp outn outp outn vgp vgn vrin vrin phi1 phi1b phi2 phi2b vcmo vbn vbnc vbp vbpc vdd vss core
xcmpp outp vss cparasitic c=15f
xcmpn outn vss cparasitic c=15f

* OUTPUT LEVEL SERVO
* The servo node carries the differential input times 1e4, so the slope of the sweep keeps its precision.
eservo servo 0 value={1e4*(v(outp)-v(outn)-v(vod))}
egp vgp 0 value={v(vcmi)+0.5e-4*v(servo)}
egn vgn 0 value={v(vcmi)-0.5e-4*v(servo)}

* COMMON-MODE SERVO
* The switched-capacitor CMFB holds cmc by charge, which a DC solution cannot see, so cmc is given the steady state of that loop.
ecm xcore.cmc 0 value={max(0, min(v(vdd), v(vbn)+0.5*(v(outp)+v(outn))-v(vcmo)))}

* START POINT
.nodeset v(outp)=0.6 v(outn)=0.6 v(xcore.nfp)=0.24 v(xcore.nfn)=0.24 v(xcore.pfp)=0.98 v(xcore.pfn)=0.98
.nodeset v(xcore.ncgp)=0.7 v(xcore.ncgn)=0.7 v(xcore.pcgp)=0.42 v(xcore.pcgn)=0.42

.control
save outp outn servo

* SWEEPS FROM THE MIDDLE
* Each half starts at zero and walks out, so every point starts from the solution of its neighbour.
dc vod 0 0.3 0.005
let gain_up = abs(deriv(v(outp)-v(outn))/deriv(1e-4*v(servo)))
let gmin_up = vecmin(gain_up)
set gup = "$&gmin_up"

dc vod 0 -0.3 -0.005
let gain_down = abs(deriv(v(outp)-v(outn))/deriv(1e-4*v(servo)))
let gmin_down = vecmin(gain_down)
set gdown = "$&gmin_down"

compose gains values $gup $gdown
let mindb = 20*log10(vecmin(gains))
echo "min_db = $&mindb"
.endc
.end
