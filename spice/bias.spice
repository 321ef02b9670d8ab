.subckt bias iref vbn vbnc vbp vbpc vdd vss

* INPUT DIODE
* The generator is fed by the bench current and is not self-biased. The cascode gates still close a loop with a zero-current state, so XML keeps vbnc off ground to leave it. Its small current is part of the level that XN3B sets.
XN0 iref iref vss vss sg13_lv_nmos w=3u l=1u   ; 10 uA

* PMOS BIAS
* Every branch runs at 5 uA with half-unit devices.
XN2 n2 iref vss vss sg13_lv_nmos w=1.5u l=1u
XN2C vbp vbnc n2 vss sg13_lv_nmos w=1.3u l=0.5u
XP2C vbp vbpc p2 vdd sg13_lv_pmos w=4u l=0.25u
XP2 p2 vbp vdd vdd sg13_lv_pmos w=5u l=0.5u

* NMOS BIAS
XP5 p5 vbp vdd vdd sg13_lv_pmos w=5u l=0.5u
XP5C vbn vbpc p5 vdd sg13_lv_pmos w=4u l=0.25u
XN5C vbn vbnc n5 vss sg13_lv_nmos w=1.3u l=0.5u
XN5 n5 vbn vss vss sg13_lv_nmos w=1.5u l=1u

* NMOS CASCODE BIAS
XP3 p3 vbp vdd vdd sg13_lv_pmos w=5u l=0.5u
XP3C vbnc vbpc p3 vdd sg13_lv_pmos w=4u l=0.25u
XN3A vbnc vbnc x3 vss sg13_lv_nmos w=1.3u l=0.5u
XN3B x3 vbnc vss vss sg13_lv_nmos w=0.28u l=1u   ; triode, sets the sink Vds near 0.2 V
XML vbnc vss vdd vdd sg13_lv_pmos w=0.15u l=10u

* PMOS CASCODE BIAS
XN4 n4 vbn vss vss sg13_lv_nmos w=1.5u l=1u
XN4C vbpc vbnc n4 vss sg13_lv_nmos w=1.3u l=0.5u
XP4A vbpc vbpc x4 vdd sg13_lv_pmos w=4u l=0.25u
XP4B x4 vbpc vdd vdd sg13_lv_pmos w=0.8u l=0.5u   ; triode, sets the source Vds near 0.17 V
.ends bias
