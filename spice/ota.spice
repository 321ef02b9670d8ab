.subckt ota inp inn outp outn cmc ncgp ncgn nfp nfn pcgp pcgn pfp pfn vbn vbp vdd vss

* TAIL AND INPUT PAIR
XMT tail vbp vdd vdd sg13_lv_pmos w=70u l=0.5u ng=14   ; seven bias units
* Wells tied to the tail to drop the body effect, which the ss_cold headroom at 0.35 V input needs.
XM1 nfp inp tail tail sg13_lv_pmos w=18u l=0.13u ng=4   ; gm/Id near 16 with Cg under 22 fF
XM2 nfn inn tail tail sg13_lv_pmos w=18u l=0.13u ng=4

* NMOS SINKS
* Each sink carries the branch plus half the tail on vbn and cmc together, 1.25 times the tail.
XMS1 nfp vbn vss vss sg13_lv_nmos w=13.6u l=1u ng=4   ; width centres cmc on vbn
XMS2 nfn vbn vss vss sg13_lv_nmos w=13.6u l=1u ng=4
XMC1 nfp cmc vss vss sg13_lv_nmos w=10.2u l=1u ng=2
XMC2 nfn cmc vss vss sg13_lv_nmos w=10.2u l=1u ng=2

* NMOS CASCODES
XMN1 outp ncgp nfp vss sg13_lv_nmos w=18u l=0.75u ng=2   ; long enough for the gain at 0.45 V out, short for boost_n
XMN2 outn ncgn nfn vss sg13_lv_nmos w=18u l=0.75u ng=2

* PMOS SOURCES AND CASCODES
XMP1 pfp vbp vdd vdd sg13_lv_pmos w=58u l=0.5u ng=8   ; 0.75 of the tail
XMP2 pfn vbp vdd vdd sg13_lv_pmos w=58u l=0.5u ng=8
XMQ1 outp pcgp pfp vdd sg13_lv_pmos w=42u l=0.35u ng=4   ; long enough for the gain at 0.75 V out, short for boost_p
XMQ2 outn pcgn pfn vdd sg13_lv_pmos w=42u l=0.35u ng=4
.ends ota
