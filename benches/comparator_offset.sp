Dercol comparator: input offset from the first decision after reset

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* CLOCK
* The latch starts in reset from the operating point and is strobed once, at 1 ns.
Vclk clksrc 0 pulse(0 {vdd} 1n 100p 100p 7.4n 15n)
Xck1 clkb clksrc vlogic 0 sg13g2_inv_1
Xck2 clk clkb vlogic 0 sg13g2_inv_4

* INPUTS
* Vx is the differential input that the search moves.
Vcm cm 0 0.6
Vx vdiff 0 0
Esrcp srcp cm vdiff 0 0.5
Esrcn srcn cm vdiff 0 -0.5
Rsrcp srcp inp 2k
Rsrcn srcn inn 2k
Cinp inp 0 100f
Cinn inn 0 100f

Xdut inp inn clk 0 outp outn vdd 0 comparator

* OUTPUT LOAD
Xlp1 loadp1 outp vlogic vlogic 0 sg13g2_nand2_1
Xlp2 loadp2 outp vlogic vlogic 0 sg13g2_nand2_1
Xln1 loadn1 outn vlogic vlogic 0 sg13g2_nand2_1
Xln2 loadn2 outn vlogic vlogic 0 sg13g2_nand2_1
Xcwp outp 0 cparasitic c=5f
Xcwn outn 0 cparasitic c=5f

.control
set num_threads=1
save outp outn

* TRIP POINT
* Bisect x over +-60 mV on the decision read 3 ns after the strobe. Hysteresis
* is under 0.1 mV, so this one trip point stands for the mean of the two.
set low = -0.06
set high = 0.06
repeat 8
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vx dc = $middle
  tran 5p 4n 0 10p
  let outdiff = v(outp) - v(outn)
  meas tran decision find outdiff at=4n > /dev/null
  if decision > 0
    set high = "$middle"
  else
    set low = "$middle"
  end
  destroy $curplot
end

* FIGURE
* A search that never moved one end ends 0.23 mV inside it, and its trip point
* may lie outside the range, so it prints no figure and the row fails.
let limit = 0.0595
let trip = ($low + $high)/2
if abs(trip) < limit
  let offset = 1e3*trip
  echo "offset_mv = $&offset"
else
  echo "trip point at $&trip V is at the end of the search range"
end
.endc

.end
