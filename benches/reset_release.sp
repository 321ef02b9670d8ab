Dercol reset release: two columns whose rst falls 1 ns apart in the same clk-low half
.include spice/column.spice
.param vin=0.17
.param tper=15n
* clk falls 7.5 ns before trise0 and phi2 follows 0.8 to 1.6 ns later. rst falls 0.5 ns after the clk fall in the
* first column and 1.5 ns after it in the second, so the two releases straddle the rise of phi2 at most corners, and
* clkgen takes both at the clk rise trise0. The columns start alike, so their output common mode need not settle.
.param trise0=65n
.param trst={trise0 - 7n}
.param tlate={trst + 1n}
.param cycles=16

.include benches/column_bench.inc

* COLUMNS
xcol vpix vrin vcallo vcalhi vrefp vrefn vcmi vcmo iref clk rst cal calsel d db vdd 0 column
xlate vpix_late vrin vcallo vcalhi vrefp vrefn vcmi vcmo iref_late clk rst_late cal calsel d_late db_late vdd 0 column

* THE SECOND COLUMN'S OWN BUS, BIAS CURRENT AND RESET
vpix_late_src pix_late_s 0 {0.60 + vin}
rpix_late pix_late_s vpix_late 5k
cpix_late vpix_late 0 1.5p
iref_late vdd iref_late 10u
vrst_late_src rst_late_s 0 pwl(0 0 {tlate} 0 {tlate+100p} {vdd})
xirst_late rst_late rst_late_s vddb 0 sg13g2_inv_1

* OPERATING POINT
* as benches/column_bench.inc gives the first column
.nodeset v(xlate.phi1)=0 v(xlate.phi1d)=0 v(xlate.phi1b)=1.2 v(xlate.phi1db)=1.2
.nodeset v(xlate.phi2)=1.2 v(xlate.phi2d)=1.2 v(xlate.phi2b)=0 v(xlate.phi2db)=0
.nodeset v(xlate.xclk.q)=0 v(xlate.xclk.qb)=1.2 v(xlate.chop1)=1.2 v(xlate.chop2)=0
.nodeset v(xlate.chop1d)=1.2 v(xlate.chop1db)=0 v(xlate.chop2d)=0 v(xlate.chop2db)=1.2 v(xlate.phir)=0 v(xlate.phirb)=1.2
.nodeset v(xlate.xclk.skew1)=0 v(xlate.xclk.skew2)=0 v(xlate.xclk.skew3)=0 v(xlate.xclk.skew4)=1.2
.nodeset v(xlate.xclk.t1)=0 v(xlate.xclk.a1)=1.2 v(xlate.xclk.cd1)=0 v(xlate.xclk.cd2)=0
.nodeset v(xlate.xclk.late1)=1.2 v(xlate.xclk.late2)=0 v(xlate.xclk.late3)=1.2 v(xlate.xclk.late)=0
.nodeset v(xlate.xclk.taken)=1.2 v(xlate.xclk.hold)=1.2 v(xlate.xclk.released)=0 v(xlate.rsts)=1.2 v(xlate.rstsb)=0
.nodeset v(xlate.xcmp.run)=0 v(xlate.xcmp.force)=1.2 v(d_late)=0 v(db_late)=1.2

* SOLVER
.option reltol=1e-3
.csparam stop_time={trise0 + cycles*tper + 1n}

.control
save vdd d d_late xcol.rsts xlate.rsts xcol.phi2 xcol.fbp xcol.fbn xlate.fbp xlate.fbn
tran 50p $&stop_time 0 250p
let th = 0.5*v(vdd)[0]

* FIRST INTEGRATION
* The state is fbp - fbn, the Ci output plates that the comparator reads, taken where the first phi2 after the
* release ends. Both columns must release rsts in the same gap.
meas tran released when v(xcol.rsts)=th fall=1 > /dev/null
meas tran released_late when v(xlate.rsts)=th fall=1 > /dev/null
meas tran first_on when v(xcol.phi2)=th rise=1 td=$&released > /dev/null
meas tran first_off when v(xcol.phi2)=th fall=1 td=$&first_on > /dev/null
let state = v(xcol.fbp) - v(xcol.fbn)
let state_late = v(xlate.fbp) - v(xlate.fbn)
meas tran first_state find state at=$&first_off > /dev/null
meas tran first_state_late find state_late at=$&first_off > /dev/null

* THE CYCLES AFTER
let difference = abs(state - state_late)
let bit_difference = abs(v(d) - v(d_late))
meas tran largest_difference max difference from=$&first_off to=$&stop_time > /dev/null
meas tran largest_bit_difference max bit_difference from=$&first_off to=$&stop_time > /dev/null

* FIGURES
let state_difference_mv = 1e3*abs(first_state_late - first_state)
let first_state_mv = 1e3*first_state
let release_skew_ns = 1e9*(released_late - released)
let largest_difference_mv = 1e3*largest_difference
let largest_bit_difference_v = largest_bit_difference
echo "state_difference_mv = $&state_difference_mv"
echo "first_state_mv = $&first_state_mv"
echo "release_skew_ns = $&release_skew_ns"
echo "largest_difference_mv = $&largest_difference_mv"
echo "largest_bit_difference_v = $&largest_bit_difference_v"
.endc
.end
