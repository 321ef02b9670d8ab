Dercol column run for the model: the integrator state, the bit and the chop phase of every cycle
.include spice/column.spice
.param vin=0.05
.param cycles=32
.param tper=15n
* rst is released while clk is low, once the output common mode has settled, and clk rises at trise0
.param trise0=185n
.param trst=180n
.csparam stop_time={trise0 + cycles*tper + 1n}

.include benches/column_bench.inc

* COLUMN
xcol vpix vrin vcallo vcalhi vrefp vrefn vcmi vcmo iref clk rst cal calsel d db vdd 0 column

.option reltol=1e-3

.control
save clk d xcol.outp xcol.outn xcol.chop1
tran 50p $&stop_time 0 50p
let state = v(xcol.outp) - v(xcol.outn)
let chop1 = v(xcol.chop1)
set wr_singlescale
set wr_vecnames
wrdata column_run.txt clk state chop1 d
.endc
.end
