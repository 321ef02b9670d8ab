* TRANSMISSION GATE
* At 0.49 V on 1.08 V both halves are near off, so ss_cold at -20 C sets the width (2u/4u left 1.9% settling error)
.subckt column_tgate a b on onb vdd vss
XMN a on b vss sg13_lv_nmos w=6u l=0.13u ng=3
XMP a onb b vdd sg13_lv_pmos w=12u l=0.13u ng=3
.ends column_tgate

* TOP-PLATE SWITCH
* vcmi is 0.25 V and the OTA inputs sit near 0.15 to 0.35 V, so NMOS alone has 0.7 V of overdrive
.subckt column_topswitch a b on vss
XM a on b vss sg13_lv_nmos w=2u l=0.13u ng=2
.ends column_topswitch

* INPUT CHOPPER
* a b are the summing islands (vgp vgn), c d the OTA inputs. The islands sit near 0.15 to 0.35 V, so NMOS alone
* serves. The width keeps the pole of a switch and the OTA gate well above the holding loop at ss_cold and -20 C.
.subckt column_chop_in a b c d straight crossed vss
XS1 a straight c vss sg13_lv_nmos w=3u l=0.13u
XS2 b straight d vss sg13_lv_nmos w=3u l=0.13u
XC1 a crossed d vss sg13_lv_nmos w=3u l=0.13u
XC2 b crossed c vss sg13_lv_nmos w=3u l=0.13u
.ends column_chop_in

* OUTPUT CHOPPER
* Driven by chop1d, chop1db, chop2d and chop2db, which follow the input chopper's phases, so it opens after the
* input chopper and closes after it.
* a b are the OTA outputs, c d the Ci output plates (fbp fbn). The gates sit in the feedback path at 0.6 V, where
* ss_cold at -20 C leaves both halves near off, so this gate's pole falls inside the holding loop.
* Each PMOS pair has its own well on the OTA output that it joins, which takes the body effect away at 0.6 V.
* A well of about 40 um2 is taken as 15 fF to the substrate, since the kit models no well diode. Off, a drain is at
* most the differential output, 0.3 V, forward of its well.
.subckt column_chop_out a b c d straight straightb crossed crossedb vdd vss
XS1N a straight c vss sg13_lv_nmos w=12u l=0.13u ng=4
XS1P a straightb c a sg13_lv_pmos w=24u l=0.13u ng=4
XS2N b straight d vss sg13_lv_nmos w=12u l=0.13u ng=4
XS2P b straightb d b sg13_lv_pmos w=24u l=0.13u ng=4
XC1N a crossed d vss sg13_lv_nmos w=12u l=0.13u ng=4
XC1P a crossedb d a sg13_lv_pmos w=24u l=0.13u ng=4
XC2N b crossed c vss sg13_lv_nmos w=12u l=0.13u ng=4
XC2P b crossedb c b sg13_lv_pmos w=24u l=0.13u ng=4
xwella a vss cparasitic c=15f
xwellb b vss cparasitic c=15f
.ends column_chop_out

.subckt column vpix vrin vcallo vcalhi vrefp vrefn vcmi vcmo iref clk rst cal calsel d db vdd vss

* CELLS
* The core's phir pins join the CMFB's Cr to the outputs after the swap, and its phi2 pins refresh Cr.
* The comparator is strobed where phi2d ends, once the integrator holds, which leaves the chop swap more of phi1.
xclk clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db chop1 chop2 chop1d chop1db chop2d chop2db phir phirb rsts rstsb vdd vss clkgen
xbias iref vbn vbnc vbp vbpc vdd vss bias
xcore vgp vgn inp inn outp outn fbp fbn stp stn sbp sbn phir phirb phi2 phi2b vcmo vbn vbnc vbp vbpc vdd vss core
xcmp fbp fbn phi2db rsts d db vdd vss comparator

* CHOPPERS
xchin vgp vgn inp inn chop1 chop2 vss column_chop_in
xchout outp outn fbp fbn chop1d chop1db chop2d chop2db vdd vss column_chop_out

* INPUT MUX
* static during a conversion, so series resistance only adds to the sampling time constant
xicalb calb cal vdd vss sg13g2_inv_1
xicselb calselb calsel vdd vss sg13g2_inv_1
xnlo sello_b cal calselb vdd vss sg13g2_nand2_1
xnhi selhi_b cal calsel vdd vss sg13g2_nand2_1
xilo sello sello_b vdd vss sg13g2_inv_1
xihi selhi selhi_b vdd vss sg13g2_inv_1
xipix calb_b calb vdd vss sg13g2_inv_1
xtpix vpix vinp calb calb_b vdd vss column_tgate
xtlo vcallo vinp sello sello_b vdd vss column_tgate
xthi vcalhi vinp selhi selhi_b vdd vss column_tgate

* SAMPLING, BOTTOM PLATES ON PHI1D
xtsp vinp sbp phi1d phi1db vdd vss column_tgate
xtsn vrin sbn phi1d phi1db vdd vss column_tgate

* TOP PLATES
xt1p stp vcmi phi1 vss column_topswitch
xt1n stn vcmi phi1 vss column_topswitch
xt2p stp vgp phi2 vss column_topswitch
xt2n stn vgn phi2 vss column_topswitch

* DAC SELECT ON PHI2D
* d changes only after phi2d has fallen and holds through phi2, so the gated selects cannot glitch
xndh dach_b d phi2d vdd vss sg13g2_nand2_1
xndl dacl_b db phi2d vdd vss sg13g2_nand2_1
xidh dach dach_b vdd vss sg13g2_inv_1
xidl dacl dacl_b vdd vss sg13g2_inv_1
xtdph vrefp sbp dach dach_b vdd vss column_tgate
xtdpl vrefn sbp dacl dacl_b vdd vss column_tgate
xtdnh vrefn sbn dach dach_b vdd vss column_tgate
xtdnl vrefp sbn dacl dacl_b vdd vss column_tgate

* RESET
* Ci loses its differential charge with its output plates shorted, while the islands stay at vcmi. The switches take
* rst as clkgen releases it, in the gap before phi2, so the first phi2 integrates a whole step with d = 0.
XMRP vgp rsts vcmi vss sg13_lv_nmos w=1u l=0.13u
XMRN vgn rsts vcmi vss sg13_lv_nmos w=1u l=0.13u
xtro fbp fbn rsts rstsb vdd vss column_tgate

* WIRE LOADS
xcw1 sbp vss cparasitic c=3f
xcw2 sbn vss cparasitic c=3f
xcw3 vinp vss cparasitic c=5f
xcw4 stp vss cparasitic c=2f
xcw5 stn vss cparasitic c=2f
xcw6 d vss cparasitic c=3f
xcw7 db vss cparasitic c=3f
xcw8 inp vss cparasitic c=2f
xcw9 inn vss cparasitic c=2f
xcw10 fbp vss cparasitic c=3f
xcw11 fbn vss cparasitic c=3f
* the phase and reset lines from clkgen to the switches, the core and the comparator, as the clkgen bench takes them
xcwp1 phi1 vss cparasitic c=10f
xcwp2 phi1d vss cparasitic c=10f
xcwp3 phi1db vss cparasitic c=10f
xcwp4 phi2 vss cparasitic c=10f
xcwp5 phi2b vss cparasitic c=10f
xcwp6 phi2d vss cparasitic c=10f
xcwp7 phi2db vss cparasitic c=10f
xcwp8 phir vss cparasitic c=10f
xcwp9 phirb vss cparasitic c=10f
xcwp10 chop1 vss cparasitic c=10f
xcwp11 chop2 vss cparasitic c=10f
xcwp12 chop1d vss cparasitic c=10f
xcwp13 chop1db vss cparasitic c=10f
xcwp14 chop2d vss cparasitic c=10f
xcwp15 chop2db vss cparasitic c=10f
xcwp16 rsts vss cparasitic c=10f
xcwp17 rstsb vss cparasitic c=10f

.ends column
