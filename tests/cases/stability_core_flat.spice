* core, extracted, cut down to the devices on the opened gates
.subckt core outp outn vdd vss
X0 outp ncgp nfp vss sg13_lv_nmos w=9u l=0.75u
X1 nfp ncgp outp vss sg13_lv_nmos w=9u l=0.75u
X2 outn ncgn nfn vss sg13_lv_nmos w=9u l=0.75u
X3 outp pcgp pfp vdd sg13_lv_pmos w=10.5u l=0.35u
X4 outn pcgn pfn vdd sg13_lv_pmos w=10.5u l=0.35u
X5 nfp cmc vss vss sg13_lv_nmos w=5.1u l=1u
X6 nfn cmc vss vss sg13_lv_nmos w=5.1u l=1u
X7 ncgp xboostn_bp vss vss sg13_lv_nmos w=1u l=1u
X8 ncgp vss cap_cmim l=4u w=4u
Cw0 ncgp xboostn_bp 1e-16
Cw1 ncgn cmc 2e-16
.ends core
