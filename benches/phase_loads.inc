* PHASE LOADS OF THE COLUMN
* Every switch gate that clkgen drives in column.spice, core and the comparator, with 10 fF of wire on each phase.
.subckt phase_loads phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db chop1 chop2 chop1d chop1db chop2d chop2db phir phirb vdd vss

* PHI1
XT1P vss phi1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XT1N vss phi1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xw1 phi1 vss cparasitic c=10f

* PHI1B
xw1b phi1b vss cparasitic c=10f

* PHIR AND PHIRB
* the CMFB refresh switches, on the core's phi1 pins
XC1A vss phir vss vss sg13_lv_nmos w=0.5u l=0.13u
XC1B vss phir vss vss sg13_lv_nmos w=0.5u l=0.13u
XC1C vss phir vss vss sg13_lv_nmos w=0.5u l=0.13u
XC1D vss phir vss vss sg13_lv_nmos w=0.5u l=0.13u
xw1r phir vss cparasitic c=10f
XC1BA vdd phirb vdd vdd sg13_lv_pmos w=1u l=0.13u
XC1BB vdd phirb vdd vdd sg13_lv_pmos w=1u l=0.13u
XC1BC vdd phirb vdd vdd sg13_lv_pmos w=1u l=0.13u
XC1BD vdd phirb vdd vdd sg13_lv_pmos w=1u l=0.13u
xw1rb phirb vss cparasitic c=10f

* PHI1D AND PHI1DB
XS1P vss phi1d vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XS1N vss phi1d vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xw1d phi1d vss cparasitic c=10f
XS1PB vdd phi1db vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
XS1NB vdd phi1db vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
xw1db phi1db vss cparasitic c=10f

* PHI2
XT2P vss phi2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XT2N vss phi2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XC2A vss phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC2B vss phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC2C vss phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC2D vss phi2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw2 phi2 vss cparasitic c=10f

* PHI2B
XC2BA vdd phi2b vdd vdd sg13_lv_pmos w=1u l=0.13u
XC2BB vdd phi2b vdd vdd sg13_lv_pmos w=1u l=0.13u
XC2BC vdd phi2b vdd vdd sg13_lv_pmos w=1u l=0.13u
XC2BD vdd phi2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xw2b phi2b vss cparasitic c=10f

* PHI2D AND PHI2DB
* phi2d gates the two DAC selects, and phi2db strobes the comparator
xd2a dach_b vdd phi2d vdd vss sg13g2_nand2_1
xd2b dacl_b vdd phi2d vdd vss sg13g2_nand2_1
xw2d phi2d vss cparasitic c=10f
XK2T vss phi2db vss vss sg13_lv_nmos w=2u l=0.13u
XK2A vdd phi2db vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XK2B vdd phi2db vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XK2C vdd phi2db vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XK2D vdd phi2db vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xk2l idle vss phi2db vdd vss sg13g2_nor2_1
xw2db phi2db vss cparasitic c=10f

* CHOP PHASES
* chop1 and chop2 drive the input chopper, chop1d, chop1db, chop2d and chop2db the output chopper.
XQ1A vss chop1 vss vss sg13_lv_nmos w=1u l=0.13u
XQ1B vss chop1 vss vss sg13_lv_nmos w=1u l=0.13u
xwq1 chop1 vss cparasitic c=10f
XQ1C vss chop1d vss vss sg13_lv_nmos w=9u l=0.13u ng=3
XQ1D vss chop1d vss vss sg13_lv_nmos w=9u l=0.13u ng=3
xwq1d chop1d vss cparasitic c=10f
XQ1E vdd chop1db vdd vdd sg13_lv_pmos w=18u l=0.13u ng=3
XQ1F vdd chop1db vdd vdd sg13_lv_pmos w=18u l=0.13u ng=3
xwq1db chop1db vss cparasitic c=10f
XQ2A vss chop2 vss vss sg13_lv_nmos w=1u l=0.13u
XQ2B vss chop2 vss vss sg13_lv_nmos w=1u l=0.13u
xwq2 chop2 vss cparasitic c=10f
XQ2C vss chop2d vss vss sg13_lv_nmos w=9u l=0.13u ng=3
XQ2D vss chop2d vss vss sg13_lv_nmos w=9u l=0.13u ng=3
xwq2d chop2d vss cparasitic c=10f
XQ2E vdd chop2db vdd vdd sg13_lv_pmos w=18u l=0.13u ng=3
XQ2F vdd chop2db vdd vdd sg13_lv_pmos w=18u l=0.13u ng=3
xwq2db chop2db vss cparasitic c=10f

.ends phase_loads

* RESET LOADS OF THE COLUMN
* The Ci output-plate short, the island clamps and the comparator's reset input, with 10 fF of wire on each.
.subckt reset_loads rsts rstsb vdd vss
XRON vss rsts vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XRCP vss rsts vss vss sg13_lv_nmos w=1u l=0.13u
XRCN vss rsts vss vss sg13_lv_nmos w=1u l=0.13u
xrcmp1 idle rsts vss vdd vss sg13g2_nor2_1
xrcmp2 run rsts vss vdd vss sg13g2_nor2_1
xwr rsts vss cparasitic c=10f
XROP vdd rstsb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3
xwrb rstsb vss cparasitic c=10f
.ends reset_loads
