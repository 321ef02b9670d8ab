.include ota.spice
.include boost_n.spice
.include boost_p.spice
.include cmfb.spice

.subckt core vgp vgn inp inn outp outn fbp fbn stp stn sbp sbn phir phirb phi2 phi2b vcmo vbn vbnc vbp vbpc vdd vss

* AMPLIFIER AND LOOPS
xota inp inn outp outn cmc ncgp ncgn nfp nfn pcgp pcgn pfp pfn vbn vbp vdd vss ota
xboostn nfp nfn ncgp ncgn vbn vbnc vbp vdd vss boost_n
xboostp pfp pfn pcgp pcgn vbp vbpc vbn vdd vss boost_p
xcmfb outp outn cmc vcmo vbn phir phirb phi2 phi2b vdd vss cmfb

* SAMPLING CAPACITORS
xcsp1 stp sbp cap_cmim w=4u l=4u
xcsp2 stp sbp cap_cmim w=4u l=4u
xcsn1 stn sbn cap_cmim w=4u l=4u
xcsn2 stn sbn cap_cmim w=4u l=4u

* INTEGRATING CAPACITORS
xcip1 vgp fbp cap_cmim w=4u l=4u
xcip2 vgp fbp cap_cmim w=4u l=4u
xcip3 vgp fbp cap_cmim w=4u l=4u
xcip4 vgp fbp cap_cmim w=4u l=4u
xcin1 vgn fbn cap_cmim w=4u l=4u
xcin2 vgn fbn cap_cmim w=4u l=4u
xcin3 vgn fbn cap_cmim w=4u l=4u
xcin4 vgn fbn cap_cmim w=4u l=4u
.ends core
