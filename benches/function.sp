Dercol function: one DC input converted by the whole column in a 128-cycle run
.include spice/column.spice
.param vin=0
.param osr=128
.param tper=15n
* rst is released while clk is low, once the output common mode has settled from the operating point. clkgen takes it
* at the clk rise trise0 and releases the column at the end of that phi1, whose bit is the forced d = 0. en starts
* the decimator on the next clock, so its first weight goes to that forced bit.
.param trise0=185n
.param trst=180n
.param ten_on={trise0 + 10.5n}
.param ten_off={trise0 + osr*tper + 10.5n}

.include benches/column_bench.inc

* COLUMN
xcol vpix vrin vcallo vcalhi vrefp vrefn vcmi vcmo iref clk rst cal calsel d db vdd 0 column

* SWITCH ON-RESISTANCE
* a spare gate of the column's size, on, at the 0.5 and 0.6 V levels that are hardest on it at 1.08 V
xtg5 tg5a tg5b vdd 0 vdd 0 column_tgate
vtg5a tg5a 0 0.50
vtg5b tg5b 0 0.49
xtg6 tg6a tg6b vdd 0 vdd 0 column_tgate
vtg6a tg6a 0 0.60
vtg6b tg6b 0 0.59

* INPUT RECORD
* the post script reads the converted input from the run itself
vvin_set vin_set 0 {vin}

* DECIMATOR RTL IN THE RUN
ven_src en 0 pwl(0 0 {ten_on} 0 {ten_on+100p} {vdd} {ten_off} {vdd} {ten_off+100p} 0)
adecimator_in [clk rst en d] [clk_dig rst_dig en_dig d_dig] decimator_in
adecimator [clk_dig rst_dig en_dig d_dig] [dump_dig valid_dig] decimator_rtl
* XSPICE bridges default to 1 ns of delay, and adc_bridge gives X between its thresholds
.model decimator_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model decimator_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/decimator_cosim_128.vvp"] delay=10p

* SOLVER
* reltol 1e-3 halves the run time; at tt and vin = 0.01 V it gave the same 128 bits as 1e-4
.option reltol=1e-3

.control
* The decimator's XSPICE devices make ngspice cut trtol to 1 unless xtrtol is set. At tt and vin = 0.01 V trtol 7
* halved the function run and moved two adjacent bits and the decoded input by 0.1 mV against trtol 1, but one
* mismatch sample stopped on a time step too small. That sample runs through at 5.
set xtrtol=5
save d clk rst vin_set vtg5a#branch vtg6a#branch vcmo xcol.outp xcol.outn
save xcol.rsts xcol.phi2 xcol.chop1 xcol.chop2 xcol.chop1d xcol.chop2d xcol.xcmp.outa xcol.xcmp.outb
tran 50p 2117n 0 250p
meas tran itg5 find vtg5a#branch at=20n > /dev/null
meas tran itg6 find vtg6a#branch at=20n > /dev/null
let itg = abs(itg5)
if abs(itg6) < itg
  let itg = abs(itg6)
end
let tg_ron_ohm = 0.01/itg
echo "tg_ron_ohm = $&tg_ron_ohm"

* OUTPUT COMMON MODE AT THE CLOCK THAT TAKES RST
let cm_error = abs((v(xcol.outp) + v(xcol.outn))/2 - v(vcmo))*1e3
meas tran start_cm_error_mv find cm_error at=185n

* TIMING RECORD
* decide is the lower latch node of the comparator, which falls when the latch resolves.
let phi2 = v(xcol.phi2)
* A chop phase counts as on only while both its choppers are: the input chopper (chop1) opens first and the output
* chopper (chop1d, two stages later) closes last, so the record holds the first switch off and the last on.
let chop1 = 0.5*(v(xcol.chop1) + v(xcol.chop1d) - abs(v(xcol.chop1) - v(xcol.chop1d)))
let chop2 = 0.5*(v(xcol.chop2) + v(xcol.chop2d) - abs(v(xcol.chop2) - v(xcol.chop2d)))
let outa = v(xcol.xcmp.outa)
let outb = v(xcol.xcmp.outb)
let decide = 0.5*(outa + outb - abs(outa - outb))
set wr_singlescale
set wr_vecnames
let rsts = v(xcol.rsts)
wrdata function_timing.txt clk rst rsts phi2 chop1 chop2 d decide
unset wr_singlescale
unset wr_vecnames

linearize d clk vin_set
wrdata function_bits.txt d clk vin_set
.endc
.end
