Dercol comparator: trip points, hysteresis, delay, kickback and supply

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* CLOCK
* clk rises at 2 ns + k 15 ns through the same drive as phi1.
Vclk clksrc 0 pulse(0 {vdd} 2n 100p 100p 7.4n 15n)
Xck1 clkb clksrc vlogic 0 sg13g2_inv_1
Xck2 clk clkb vlogic 0 sg13g2_inv_4

* INPUTS
* The differential input steps 1 ns after each clk fall, as the integrator does.
* Strobes 1 to 4 see +0.3 V, x1, -0.3 V, x2, and the large steps repeat every
* 60 ns. Vx1 and Vx2 add the small inputs that the searches move.
Vcm cm 0 0.6
Vx1 vx1 0 pulse(0 0 25.5n 100p 100p 14.9n 1)
Vx2 vx2 vx1 pulse(0 0 55.5n 100p 100p 14.9n 1)
Vbig vdiff vx2 pwl(0 -0.3 10.5n -0.3 10.6n 0.3 25.5n 0.3 25.6n 0 40.5n 0 40.6n -0.3 55.5n -0.3 55.6n 0
+ 70.5n 0 70.6n 0.3 85.5n 0.3 85.6n 0 100.5n 0 100.6n -0.3 115.5n -0.3 115.6n 0
+ 130.5n 0 130.6n 0.3 145.5n 0.3 145.6n 0 160.5n 0 160.6n -0.3 175.5n -0.3 175.6n 0)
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
save vdd clk outp outn inp inn srcp srcn i(vdd)
save @n.xdut.xminp.nsg13_lv_nmos[vgs] @n.xdut.xminp.nsg13_lv_nmos[vth]

* TRIP POINTS
* Bisect x1 and x2 together on the decisions of strobe 2 (after +0.3 V, read
* at 37 ns) and strobe 4 (after -0.3 V, read at 67 ns).
set lo1 = -0.1
set hi1 = 0.1
set lo2 = -0.1
set hi2 = 0.1
repeat 12
  let mid1 = ($lo1 + $hi1)/2
  let mid2 = ($lo2 + $hi2)/2
  set mid1 = "$&mid1"
  set mid2 = "$&mid2"
  alter @vx1[pulse] = [ 0 $mid1 25.5n 100p 100p 14.9n 1 ]
  alter @vx2[pulse] = [ 0 $mid2 55.5n 100p 100p 14.9n 1 ]
  tran 5p 70n 0 10p
  let outdiff = v(outp) - v(outn)
  meas tran decision1 find outdiff at=37n > /dev/null
  meas tran decision2 find outdiff at=67n > /dev/null
  if decision1 > 0
    set hi1 = "$mid1"
  else
    set lo1 = "$mid1"
  end
  if decision2 > 0
    set hi2 = "$mid2"
  else
    set lo2 = "$mid2"
  end
  destroy $curplot
end
let trippos = ($lo1 + $hi1)/2
let tripneg = ($lo2 + $hi2)/2
set trippos = "$&trippos"
set tripneg = "$&tripneg"

* DELAY, KICKBACK AND SUPPLY
* x sits 1 mV above the trip after a negative decision, so strobe 4 flips the
* output with 1 mV of overdrive.
let xdelay = $tripneg + 1m
set xdelay = "$&xdelay"
alter @vx1[pulse] = [ 0 $xdelay 25.5n 100p 100p 14.9n 1 ]
alter @vx2[pulse] = [ 0 $xdelay 55.5n 100p 100p 14.9n 1 ]
tran 5p 185n 0 10p
let th = 0.5*v(vdd)[0]
meas tran riseout trig v(clk) val=th rise=1 td=61n targ v(outp) val=th rise=1 td=61n > /dev/null
meas tran fallout trig v(clk) val=th rise=1 td=61n targ v(outn) val=th fall=1 td=61n > /dev/null
let kickp = v(inp) - v(srcp)
let kickn = v(inn) - v(srcn)
meas tran kpmax max kickp from=61.8n to=70.4n > /dev/null
meas tran kpmin min kickp from=61.8n to=70.4n > /dev/null
meas tran knmax max kickn from=61.8n to=70.4n > /dev/null
meas tran knmin min kickn from=61.8n to=70.4n > /dev/null
* Peak overdrive of the inp device in the first 0.5 ns of strobe 4. The pair
* leaves saturation as its drains fall, so no Vds - Vdsat figure is taken.
meas tran tclk when v(clk)=th rise=1 td=61n > /dev/null
let tend = tclk + 0.5n
let vovin = @n.xdut.xminp.nsg13_lv_nmos[vgs] - @n.xdut.xminp.nsg13_lv_nmos[vth]
meas tran overdrivein max vovin from=$&tclk to=$&tend > /dev/null
meas tran iavg avg i(vdd) from=17n to=167n > /dev/null

* FIGURES
let offset = 1e3*($trippos + $tripneg)/2
let hysteresis = 1e3*abs($trippos - $tripneg)
let delay = 1e9*max(riseout, fallout)
let kick = 1e3*max(max(kpmax, -kpmin), max(knmax, -knmin))
let power = -1e6*iavg*v(vdd)[0]
let overdrive = 1e3*overdrivein
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
echo "delay_ns = $&delay"
echo "kick_mv = $&kick"
echo "supply_uw = $&power"
echo "overdrive_in_mv = $&overdrive"
.endc

.end
