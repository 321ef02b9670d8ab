.subckt boost_p fp fn cgp cgn vbp vbpc vbn vdd vss

* REFERENCE REPLICA
* The NMOS sink is made stronger than the source so that the source sets the current and ref sits at the level of the bias.
XMR1 ref vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=2   ; 2.5 uA
XMR2 rbot vbpc ref vdd sg13_lv_pmos w=2u l=0.25u
XMR3 rbot vbn vss vss sg13_lv_nmos w=1.2u l=1u

* SIDE P
* Short input devices keep their threshold high, so the inputs near vdd leave the diode loads saturated.
XTP tp vbn vss vss sg13_lv_nmos w=3.3u l=1u ng=2   ; 11 uA, crossover above the main loop
XIP ap fp tp vss sg13_lv_nmos w=1.2u l=0.13u
XRP bp ref tp vss sg13_lv_nmos w=1.2u l=0.13u
XDAP ap ap vdd vdd sg13_lv_pmos w=1.6u l=0.25u
XDBP bp bp vdd vdd sg13_lv_pmos w=0.8u l=0.5u
XOAP cp ap vdd vdd sg13_lv_pmos w=3.2u l=0.25u ng=2
XOBP cgp bp vdd vdd sg13_lv_pmos w=1.6u l=0.5u
XNCP cp cp vss vss sg13_lv_nmos w=0.5u l=0.5u
XNOP cgp cp vss vss sg13_lv_nmos w=0.5u l=0.5u

* SIDE N
XTN tn vbn vss vss sg13_lv_nmos w=3.3u l=1u ng=2
XIN an fn tn vss sg13_lv_nmos w=1.2u l=0.13u
XRN bn ref tn vss sg13_lv_nmos w=1.2u l=0.13u
XDAN an an vdd vdd sg13_lv_pmos w=1.6u l=0.25u
XDBN bn bn vdd vdd sg13_lv_pmos w=0.8u l=0.5u
XOAN cn an vdd vdd sg13_lv_pmos w=3.2u l=0.25u ng=2
XOBN cgn bn vdd vdd sg13_lv_pmos w=1.6u l=0.5u
XNCN cn cn vss vss sg13_lv_nmos w=0.5u l=0.5u
XNON cgn cn vss vss sg13_lv_nmos w=0.5u l=0.5u

* COMPENSATION
* Smaller than boost_n's, because this booster's crossover is already the lower of the two.
XCCP cgp vss cap_cmim w=3u l=3u
XCCN cgn vss cap_cmim w=3u l=3u
.ends boost_p
