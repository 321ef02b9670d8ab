.subckt cmfb outp outn cmc vcmo vbn phi1 phi1b phi2 phi2b vdd vss

* SENSE CAPACITORS
XCCP outp cmc cap_cmim w=3u l=3u
XCCN outn cmc cap_cmim w=3u l=3u

* REFRESH CAPACITORS
* The phi1 pins take phir in the column. Cr joins the outputs in phi2, where the integrating step absorbs its pull,
* rather than in phi1, where the chop swap would freeze that pull on the islands.
XCRP rtp rbp cap_cmim w=4u l=4u   ; outweighs the wiring on cmc
XCRN rtn rbn cap_cmim w=4u l=4u

* PHI1 REFRESH SWITCHES
XS1N rtp phi1 vcmo vss sg13_lv_nmos w=0.5u l=0.13u
XS1P rtp phi1b vcmo vdd sg13_lv_pmos w=1u l=0.13u
XS2N rbp phi1 vbn vss sg13_lv_nmos w=0.5u l=0.13u
XS2P rbp phi1b vbn vdd sg13_lv_pmos w=1u l=0.13u
XS3N rtn phi1 vcmo vss sg13_lv_nmos w=0.5u l=0.13u
XS3P rtn phi1b vcmo vdd sg13_lv_pmos w=1u l=0.13u
XS4N rbn phi1 vbn vss sg13_lv_nmos w=0.5u l=0.13u
XS4P rbn phi1b vbn vdd sg13_lv_pmos w=1u l=0.13u

* PHI2 SHARING SWITCHES
XS5N rtp phi2 outp vss sg13_lv_nmos w=0.5u l=0.13u
XS5P rtp phi2b outp vdd sg13_lv_pmos w=1u l=0.13u
XS6N rbp phi2 cmc vss sg13_lv_nmos w=0.5u l=0.13u
XS6P rbp phi2b cmc vdd sg13_lv_pmos w=1u l=0.13u
XS7N rtn phi2 outn vss sg13_lv_nmos w=0.5u l=0.13u
XS7P rtn phi2b outn vdd sg13_lv_pmos w=1u l=0.13u
XS8N rbn phi2 cmc vss sg13_lv_nmos w=0.5u l=0.13u
XS8P rbn phi2b cmc vdd sg13_lv_pmos w=1u l=0.13u
.ends cmfb
