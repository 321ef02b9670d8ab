.subckt ota inp inn outp outn cmc ncgp ncgn nfp nfn pcgp pcgn pfp pfn vbn vbp vdd vss

* TAIL AND INPUT PAIR
XMT tail vbp vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8   ; 4 units, 40 uA
* Wells tied to the tail to drop the body effect, which the ss_cold headroom at 0.35 V input needs.
XM1 nfp inp tail tail sg13_lv_pmos w=16u l=0.25u ng=4   ; gm/Id 16, 0.32 mS
XM2 nfn inn tail tail sg13_lv_pmos w=16u l=0.25u ng=4

* NMOS SINKS
* Each sink is 30 uA on vbn plus 20 uA on the CMFB control, 1.25 times the tail.
* 8.1u rather than the 9u of the mirror ratio centres cmc on vbn. At 9u the sinks ran about 3 uA strong, and the
* output common mode sat 8 to 24 mV low over the corners, against the 20 mV startup row.
XMS1 nfp vbn vss vss sg13_lv_nmos w=8.1u l=1u ng=3
XMS2 nfn vbn vss vss sg13_lv_nmos w=8.1u l=1u ng=3
XMC1 nfp cmc vss vss sg13_lv_nmos w=6u l=1u ng=2
XMC2 nfn cmc vss vss sg13_lv_nmos w=6u l=1u ng=2

* NMOS CASCODES
XMN1 outp ncgp nfp vss sg13_lv_nmos w=8u l=0.5u ng=2   ; 30 uA, gm/Id 14
XMN2 outn ncgn nfn vss sg13_lv_nmos w=8u l=0.5u ng=2

* PMOS SOURCES AND CASCODES
XMP1 pfp vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6   ; 3 units, 30 uA
XMP2 pfn vbp vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
XMQ1 outp pcgp pfp vdd sg13_lv_pmos w=24u l=0.25u ng=4   ; gm/Id 16
XMQ2 outn pcgn pfn vdd sg13_lv_pmos w=24u l=0.25u ng=4
.ends ota
