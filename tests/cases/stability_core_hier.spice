* core, schematic, cut down to the devices on the opened gates
.subckt ota outp outn cmc ncgp ncgn nfp nfn pcgp pcgn pfp pfn vdd vss
XMC1 nfp cmc vss vss sg13_lv_nmos w=10.2u l=1u ng=2
XMC2 nfn cmc vss vss sg13_lv_nmos w=10.2u l=1u ng=2
XMN1 outp ncgp nfp vss sg13_lv_nmos w=18u l=0.75u ng=2
XMN2 outn ncgn nfn vss sg13_lv_nmos w=18u l=0.75u ng=2
XMQ1 outp pcgp pfp vdd sg13_lv_pmos w=42u l=0.35u ng=4
XMQ2 outn pcgn pfn vdd sg13_lv_pmos w=42u l=0.35u ng=4
.ends ota
.subckt boost_n fp fn cgp cgn vss
XOBP cgp bp vss vss sg13_lv_nmos w=0.75u l=0.75u   ; output mirror
XDBP bp bp vss vss sg13_lv_nmos w=0.38u l=0.75u
XCCP cgp vss cap_cmim w=4u l=4u
.ends boost_n
.subckt core outp outn vdd vss
xota outp outn cmc ncgp ncgn nfp nfn pcgp pcgn pfp pfn vdd vss ota
xboostn nfp nfn ncgp ncgn vss boost_n
.ends core
