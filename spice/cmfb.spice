.subckt cmfb outp outn cmc vcmo vbn phir phirb phi2 phi2b vdd vss

* SENSE CAPACITORS
XCCP outp cmc cap_cmim w=4u l=4u   ; small beside the output load, twice Cr
XCCN outn cmc cap_cmim w=4u l=4u

* REFRESH CAPACITORS
* Cr joins the outputs only in phir, after the chop swap, so the integrating step carries no CMFB charge.
XCRP rtp rbp cap_cmim w=2.7u l=2.7u   ; at most half of Cc
XCRN rtn rbn cap_cmim w=2.7u l=2.7u

* PHI2 REFRESH SWITCHES
XS1N rtp phi2 vcmo vss sg13_lv_nmos w=0.5u l=0.13u
XS1P rtp phi2b vcmo vdd sg13_lv_pmos w=1u l=0.13u
XS2N rbp phi2 vbn vss sg13_lv_nmos w=0.5u l=0.13u
XS2P rbp phi2b vbn vdd sg13_lv_pmos w=1u l=0.13u
XS3N rtn phi2 vcmo vss sg13_lv_nmos w=0.5u l=0.13u
XS3P rtn phi2b vcmo vdd sg13_lv_pmos w=1u l=0.13u
XS4N rbn phi2 vbn vss sg13_lv_nmos w=0.5u l=0.13u
XS4P rbn phi2b vbn vdd sg13_lv_pmos w=1u l=0.13u

* PHIR SHARING SWITCHES
XS5N rtp phir outp vss sg13_lv_nmos w=2u l=0.13u   ; the sharing ends early in phir at ss_cold
XS5P rtp phirb outp vdd sg13_lv_pmos w=4u l=0.13u
XS6N rbp phir cmc vss sg13_lv_nmos w=2u l=0.13u
XS6P rbp phirb cmc vdd sg13_lv_pmos w=4u l=0.13u
XS7N rtn phir outn vss sg13_lv_nmos w=2u l=0.13u
XS7P rtn phirb outn vdd sg13_lv_pmos w=4u l=0.13u
XS8N rbn phir cmc vss sg13_lv_nmos w=2u l=0.13u
XS8P rbn phirb cmc vdd sg13_lv_pmos w=4u l=0.13u
.ends cmfb
