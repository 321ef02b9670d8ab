.subckt bias iref vbn vbnc vbp vbpc vdd vss

* INPUT DIODE
* Each branch takes its gates only from the input diode or from branches above it. The cascode gates then
* form no loop with a zero-current state, and the bias follows the supply ramp without a start-up device.
XN0 iref iref vss vss sg13_lv_nmos w=3u l=1u   ; 10 uA

* PMOS CASCODE BIAS
* The two cascode-bias branches drive gates alone, so they carry about 1.1 uA, a quarter of the main branches.
* XN2 and XN4 have no cascode and see more Vds than XN0, so they are sized by simulation rather than by ratio.
XN4 vbpc iref vss vss sg13_lv_nmos w=0.36u l=1u   ; 1.1 uA, width set for vbpc within 15 mV of a 4.3 uA branch
XP4A vbpc vbpc x4 vdd sg13_lv_pmos w=1u l=0.25u
XP4B x4 vbpc vdd vdd sg13_lv_pmos w=0.2u l=0.5u   ; triode, sets the source Vds near 0.17 V

* PMOS BIAS
XN2 vbp iref vss vss sg13_lv_nmos w=1.3u l=1u
XP2C vbp vbpc p2 vdd sg13_lv_pmos w=4u l=0.25u
XP2 p2 vbp vdd vdd sg13_lv_pmos w=5u l=0.5u

* NMOS CASCODE BIAS
XP3 p3 vbp vdd vdd sg13_lv_pmos w=1.25u l=0.5u   ; a quarter of XP2
XP3C vbnc vbpc p3 vdd sg13_lv_pmos w=1u l=0.25u
XN3A vbnc vbnc x3 vss sg13_lv_nmos w=0.33u l=0.5u
XN3B x3 vbnc vss vss sg13_lv_nmos w=0.28u l=4.5u   ; triode, sets the sink Vds near 0.2 V; length for vbnc within 15 mV

* NMOS BIAS
XP5 p5 vbp vdd vdd sg13_lv_pmos w=5u l=0.5u
XP5C vbn vbpc p5 vdd sg13_lv_pmos w=4u l=0.25u
XN5C vbn vbnc n5 vss sg13_lv_nmos w=1.3u l=0.5u
XN5 n5 vbn vss vss sg13_lv_nmos w=1.5u l=1u
.ends bias
