.subckt boost_n fp fn cgp cgn vbn vbnc vbp vdd vss

* REFERENCE REPLICA
* The PMOS source is made stronger than the sink so that the sink sets the current and ref sits at the folding level of the bias.
XMR1 rtop vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
XMR2 rtop vbnc ref vss sg13_lv_nmos w=0.66u l=0.5u
XMR3 ref vbn vss vss sg13_lv_nmos w=0.75u l=1u   ; 2.5 uA

* SIDE P
* The cascode source follows its gate, so the booster inverts from fp to cgp.
XTP tp vbp vdd vdd sg13_lv_pmos w=9.5u l=0.5u ng=5   ; 9 uA, crossover above the main loop at the least current
XIP ap fp tp tp sg13_lv_pmos w=2u l=0.13u
XRP bp ref tp tp sg13_lv_pmos w=2u l=0.13u
XDAP ap ap vss vss sg13_lv_nmos w=0.5u l=0.25u
XDBP bp bp vss vss sg13_lv_nmos w=0.38u l=0.75u   ; output mirror short enough for its pole, long enough for the gain
XOAP cp ap vss vss sg13_lv_nmos w=1u l=0.25u
XOBP cgp bp vss vss sg13_lv_nmos w=0.75u l=0.75u
XPCP cp cp vdd vdd sg13_lv_pmos w=1.5u l=0.5u
XPOP cgp cp vdd vdd sg13_lv_pmos w=1.5u l=0.5u

* SIDE N
XTN tn vbp vdd vdd sg13_lv_pmos w=9.5u l=0.5u ng=5
XIN an fn tn tn sg13_lv_pmos w=2u l=0.13u
XRN bn ref tn tn sg13_lv_pmos w=2u l=0.13u
XDAN an an vss vss sg13_lv_nmos w=0.5u l=0.25u
XDBN bn bn vss vss sg13_lv_nmos w=0.38u l=0.75u
XOAN cn an vss vss sg13_lv_nmos w=1u l=0.25u
XOBN cgn bn vss vss sg13_lv_nmos w=0.75u l=0.75u
XPCN cn cn vdd vdd sg13_lv_pmos w=1.5u l=0.5u
XPON cgn cn vdd vdd sg13_lv_pmos w=1.5u l=0.5u

* COMPENSATION
* With the cascode gate and its wiring it sets the crossover above the integrating loop and well below the mirror
* poles at cp and bp and the folding node's pole.
XCCP cgp vss cap_cmim w=4u l=4u
XCCN cgn vss cap_cmim w=4u l=4u
.ends boost_n
