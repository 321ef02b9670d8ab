.subckt ota inp inn outp outn cmc ncgp ncgn nfp nfn pcgp pcgn pfp pfn vbn vbp vdd vss

* TAIL AND INPUT PAIR
XMT tail vbp vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10   ; 5 units, 50 uA
* Wells tied to the tail to drop the body effect, which the ss_cold headroom at 0.35 V input needs.
XM1 nfp inp tail tail sg13_lv_pmos w=20u l=0.25u ng=5   ; gm/Id near 16
XM2 nfn inn tail tail sg13_lv_pmos w=20u l=0.25u ng=5

* NMOS SINKS
* Each sink is 37.5 uA on vbn plus 25 uA on the CMFB control, 1.25 times the tail.
XMS1 nfp vbn vss vss sg13_lv_nmos w=9.45u l=1u ng=3   ; under the mirror ratio, so cmc centres on vbn
XMS2 nfn vbn vss vss sg13_lv_nmos w=9.45u l=1u ng=3
XMC1 nfp cmc vss vss sg13_lv_nmos w=7.5u l=1u ng=2
XMC2 nfn cmc vss vss sg13_lv_nmos w=7.5u l=1u ng=2

* NMOS CASCODES
XMN1 outp ncgp nfp vss sg13_lv_nmos w=10u l=0.5u ng=2   ; 37.5 uA, gm/Id 14
XMN2 outn ncgn nfn vss sg13_lv_nmos w=10u l=0.5u ng=2

* PMOS SOURCES AND CASCODES
XMP1 pfp vbp vdd vdd sg13_lv_pmos w=37.5u l=0.5u ng=6   ; 3.75 units, 37.5 uA
XMP2 pfn vbp vdd vdd sg13_lv_pmos w=37.5u l=0.5u ng=6
XMQ1 outp pcgp pfp vdd sg13_lv_pmos w=30u l=0.25u ng=4   ; gm/Id 16
XMQ2 outn pcgn pfn vdd sg13_lv_pmos w=30u l=0.25u ng=4
.ends ota
