Dercol clkgen: phase gaps and window with the column's switch-gate loads

* SUPPLIES
* the loads and the clock driver have their own supplies, left out of supply_uw
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vsrc vsrc 0 {vdd}

* CLOCK SOURCE
Vclk clksrc 0 pulse({vdd} 0 1n 100p 100p 7.4n 15n)
Xdrive clk clksrc vsrc 0 sg13g2_inv_1

* RESET
* released at 25 ns, while clk is low, so clkgen takes it at the clk rise at 31 ns
Vrst rstsrc 0 pwl(0 0 25n 0 25.1n {vdd})
Xrst rst rstsrc vsrc 0 sg13g2_inv_1

Xdut clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db chop1 chop2 chop1d chop1db chop2d chop2db phir phirb rsts rstsb vdd 0 clkgen

* OPERATING POINT
* clk starts low and rst high, so phi2 is on and the chop flip-flop is clear. Without these guesses the operating
* point of the latch failed at ss with fast passives and -20 C.
.nodeset v(phi1)=0 v(phi1d)=0 v(phi1b)=1.2 v(phi1db)=1.2 v(phi2)=1.2 v(phi2d)=1.2 v(phi2b)=0 v(phi2db)=0
.nodeset v(xdut.q)=0 v(xdut.qb)=1.2 v(chop1)=1.2 v(chop2)=0
.nodeset v(chop1d)=1.2 v(chop1db)=0 v(chop2d)=0 v(chop2db)=1.2 v(phir)=0 v(phirb)=1.2
.nodeset v(xdut.skew1)=0 v(xdut.skew2)=0 v(xdut.skew3)=0 v(xdut.skew4)=1.2
.nodeset v(xdut.t1)=0 v(xdut.a1)=1.2 v(xdut.cd1)=0 v(xdut.cd2)=0
.nodeset v(xdut.late1)=1.2 v(xdut.late2)=0 v(xdut.late3)=1.2 v(xdut.late)=0
.nodeset v(xdut.taken)=1.2 v(xdut.hold)=1.2 v(xdut.released)=0 v(rsts)=1.2 v(rstsb)=0

* LOADS
.include benches/phase_loads.inc
xload phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db chop1 chop2 chop1d chop1db chop2d chop2db phir phirb vload 0 phase_loads
xrload rsts rstsb vload 0 reset_loads

.control
set num_threads=1
save vdd clk rst phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db chop1 chop2 chop1d chop1db chop2d chop2db phir phirb rsts rstsb i(vdd)
tran 2p 172n 0 5p

* EDGES OF THE FIFTH CYCLE
* clk rises at 61 ns and falls at 68.5 ns, phi2 ends at the rise at 76 ns.
let th = 0.5*v(vdd)[0]
meas tran p1fall when v(phi1)=th fall=1 td=66n > /dev/null
meas tran p1brise when v(phi1b)=th rise=1 td=66n > /dev/null
meas tran p1dfall when v(phi1d)=th fall=1 td=66n > /dev/null
meas tran p1dbrise when v(phi1db)=th rise=1 td=66n > /dev/null
meas tran prfall when v(phir)=th fall=1 td=66n > /dev/null
meas tran prbrise when v(phirb)=th rise=1 td=66n > /dev/null
meas tran p2rise when v(phi2)=th rise=1 td=66n > /dev/null
meas tran p2bfall when v(phi2b)=th fall=1 td=66n > /dev/null
meas tran p2drise when v(phi2d)=th rise=1 td=66n > /dev/null
meas tran p2dbfall when v(phi2db)=th fall=1 td=66n > /dev/null
meas tran p2fall when v(phi2)=th fall=1 td=74n > /dev/null
meas tran p2brise when v(phi2b)=th rise=1 td=74n > /dev/null
meas tran p2dfall when v(phi2d)=th fall=1 td=74n > /dev/null
meas tran p2dbrise when v(phi2db)=th rise=1 td=74n > /dev/null
meas tran p1rise when v(phi1)=th rise=1 td=74n > /dev/null
meas tran p1bfall when v(phi1b)=th fall=1 td=74n > /dev/null
meas tran p1drise when v(phi1d)=th rise=1 td=74n > /dev/null
meas tran p1dbfall when v(phi1db)=th fall=1 td=74n > /dev/null

* CHOP SWAPS OF THE FIFTH AND SIXTH CYCLES
* The flip-flop first toggles in the fourth cycle, so the fifth swaps chop2 for chop1 and the sixth chop1 for chop2.
* Both directions, each from the clk rise to the first chop switch off and from the last on to phi2. The input
* chopper (chop1, chop2) opens first, and its lead is the time to the first output-chopper gate off.
meas tran clkrise5 when v(clk)=th rise=1 td=59n > /dev/null
meas tran clkrise6 when v(clk)=th rise=1 td=74n > /dev/null
meas tran q2off5 when v(chop2)=th fall=1 td=59n > /dev/null
meas tran q2doff5 when v(chop2d)=th fall=1 td=59n > /dev/null
meas tran q2dboff5 when v(chop2db)=th rise=1 td=59n > /dev/null
meas tran q1on5 when v(chop1)=th rise=1 td=59n > /dev/null
meas tran q1don5 when v(chop1d)=th rise=1 td=59n > /dev/null
meas tran q1dbon5 when v(chop1db)=th fall=1 td=59n > /dev/null
meas tran q1off6 when v(chop1)=th fall=1 td=74n > /dev/null
meas tran q1doff6 when v(chop1d)=th fall=1 td=74n > /dev/null
meas tran q1dboff6 when v(chop1db)=th rise=1 td=74n > /dev/null
meas tran q2on6 when v(chop2)=th rise=1 td=74n > /dev/null
meas tran q2don6 when v(chop2d)=th rise=1 td=74n > /dev/null
meas tran q2dbon6 when v(chop2db)=th fall=1 td=74n > /dev/null
meas tran p2rise6 when v(phi2)=th rise=1 td=74n > /dev/null
meas tran prrise5 when v(phir)=th rise=1 td=59n > /dev/null
meas tran prrise6 when v(phir)=th rise=1 td=74n > /dev/null

* RESET RELEASE IN THE THIRD CYCLE
* rsts and rstsb must be released after phi1 ends and before phi2 starts, and the flip-flop must not toggle until
* the fourth cycle. phir must also run in the second cycle, while rst is still high.
meas tran rstsfall when v(rsts)=th fall=1 > /dev/null
meas tran rstsbrise when v(rstsb)=th rise=1 > /dev/null
meas tran p1fall3 when v(phi1)=th fall=1 td=36n > /dev/null
meas tran p2rise3 when v(phi2)=th rise=1 td=36n > /dev/null
meas tran firstswap when v(chop1)=th fall=1 > /dev/null
meas tran clkrise4 when v(clk)=th rise=1 td=44n > /dev/null
meas tran clkrise2 when v(clk)=th rise=1 td=14n > /dev/null
meas tran prreset when v(phir)=th rise=1 td=14n > /dev/null

* SUPPLY OVER TEN CYCLES
meas tran iavg avg i(vdd) from=16n to=166n > /dev/null

* FIGURES
let off1 = max(max(max(p1fall, p1brise), max(p1dfall, p1dbrise)), max(prfall, prbrise))
let on2 = min(min(p2rise, p2bfall), min(p2drise, p2dbfall))
let off2 = max(max(p2fall, p2brise), max(p2dfall, p2dbrise))
let on1 = min(min(p1rise, p1bfall), min(p1drise, p1dbfall))
let gap12 = (on2 - off1)*1e9
let gap21 = (on1 - off2)*1e9
let lead1 = (p1dfall - p1fall)*1e9
let lead2 = (p2dfall - p2fall)*1e9
let window = (p2fall - p2rise)*1e9
let power = -iavg*v(vdd)[0]*1e6
let chopoff5 = max(q2off5, max(q2doff5, q2dboff5))
let chopon5 = min(q1on5, min(q1don5, q1dbon5))
let chopoff6 = max(q1off6, max(q1doff6, q1dboff6))
let chopon6 = min(q2on6, min(q2don6, q2dbon6))
let chop_gap = 1e9*min(chopon5 - chopoff5, chopon6 - chopoff6)
let first5 = min(q2off5, min(q2doff5, q2dboff5))
let first6 = min(q1off6, min(q1doff6, q1dboff6))
let swap_start = 1e9*min(first5 - clkrise5, first6 - clkrise6)
let chop_lead = 1e9*min(min(q2doff5, q2dboff5) - q2off5, min(q1doff6, q1dboff6) - q1off6)
let swap_end5 = max(q1on5, max(q1don5, q1dbon5))
let swap_end6 = max(q2on6, max(q2don6, q2dbon6))
let swap_before_phi2 = 1e9*min(p2rise - swap_end5, p2rise6 - swap_end6)
let refresh_after_swap = 1e9*min(prrise5 - swap_end5, prrise6 - swap_end6)
let release_after_phi1 = 1e9*(rstsfall - p1fall3)
let release_before_phi2 = 1e9*(p2rise3 - max(rstsfall, rstsbrise))
let first_swap = 1e9*(firstswap - clkrise4)
let refresh_under_reset = 1e9*(prreset - clkrise2)
echo "gap_12_ns = $&gap12"
echo "gap_21_ns = $&gap21"
echo "top_lead_1_ns = $&lead1"
echo "top_lead_2_ns = $&lead2"
echo "window_ns = $&window"
echo "chop_gap_ns = $&chop_gap"
echo "chop_lead_ns = $&chop_lead"
echo "swap_start_ns = $&swap_start"
echo "swap_before_phi2_ns = $&swap_before_phi2"
echo "refresh_after_swap_ns = $&refresh_after_swap"
echo "release_after_phi1_ns = $&release_after_phi1"
echo "release_before_phi2_ns = $&release_before_phi2"
echo "first_swap_ns = $&first_swap"
echo "refresh_under_reset_ns = $&refresh_under_reset"
echo "supply_uw = $&power"
.endc

.end
