Dercol startup: the column from a supply ramp with every node discharged, then its first 64-cycle conversion
.include spice/column.spice
.param vin=0.1
.param osr=64
.param tper=15n
.param tramp=200n
.param trise0=500n
.param trst=496n
* clkgen takes rst at trise0 and releases the column at the end of that phi1, whose bit is the forced d = 0. en starts
* the decimator on the next clock, so its first weight goes to that forced bit.
.param ten_on={trise0 + 10.5n}
.param ten_off={trise0 + osr*tper + 10.5n}

* SUPPLY RAMP
* references, bus and bias current come up with the supply, as their chip-level buffers do
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddb vddb 0 pwl(0 0 {tramp} {vdd})
iref vdd iref pwl(0 0 {tramp} 10u)

* BENCH REFERENCES
vrefp_src refp_s 0 pwl(0 0 {tramp} 0.71)
vrefn_src refn_s 0 pwl(0 0 {tramp} 0.49)
vrin_src rin_s 0 pwl(0 0 {tramp} 0.60)
vcmi_src cmi_s 0 pwl(0 0 {tramp} 0.25)
vcmo_src cmo_s 0 pwl(0 0 {tramp} 0.60)
rrefp refp_s vrefp 50
rrefn refn_s vrefn 50
rrin rin_s vrin 50
rcmi cmi_s vcmi 50
rcmo cmo_s vcmo 50
crefp vrefp 0 2p
crefn vrefn 0 2p
crin vrin 0 2p
ccmi vcmi 0 2p
ccmo vcmo 0 2p

* PIXEL BUS AND CALIBRATION LEVELS
vpix_src pix_s 0 pwl(0 0 {tramp} {0.60 + vin})
rpix pix_s vpix 5k
cpix vpix 0 1.5p
vcallo_src callo_s 0 pwl(0 0 {tramp} 0.4766)
rcallo callo_s vcallo 5k
ccallo vcallo 0 1.5p
vcalhi_src calhi_s 0 pwl(0 0 {tramp} 0.7357)
rcalhi calhi_s vcalhi 5k
ccalhi vcalhi 0 1.5p

* CLOCK AND CONTROLS
vclk_src clk_s 0 pulse({vdd} 0 5n 100p 100p 7.4n {tper})
vrst_src rst_s 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
vcal_src cal_s 0 pwl(0 0 {tramp} {vdd})
vcalsel_src calsel_s 0 pwl(0 0 {tramp} {vdd})
xiclk clk clk_s vddb 0 sg13g2_inv_1
xirst rst rst_s vddb 0 sg13g2_inv_1
xical cal cal_s vddb 0 sg13g2_inv_1
xicalsel calsel calsel_s vddb 0 sg13g2_inv_1

* COLUMN
* The run starts from zero (uic), and rst rises with the supply, so it sets the reset latch of clkgen, the chop
* flip-flop and the comparator's output latch before the first clock, and no guesses are needed.
xcol vpix vrin vcallo vcalhi vrefp vrefn vcmi vcmo iref clk rst cal calsel d db vdd 0 column

* INPUT RECORD
* the post script reads the converted input from the run itself
vvin_set vin_set 0 {vin}

* DECIMATOR RTL IN THE RUN
ven_src en 0 pwl(0 0 {ten_on} 0 {ten_on+100p} {vdd} {ten_off} {vdd} {ten_off+100p} 0)
adecimator_in [clk rst en d] [clk_dig rst_dig en_dig d_dig] decimator_in
adecimator [clk_dig rst_dig en_dig d_dig] [dump_dig valid_dig] decimator_rtl
* XSPICE bridges default to 1 ns of delay, and adc_bridge gives X between its thresholds
.model decimator_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model decimator_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/decimator_cosim_64.vvp"] delay=10p

* SOLVER
* reltol 1e-3 halves the run time; at tt and vin = 0.01 V it gave the same 128 bits as 1e-4
.option reltol=1e-3

.control
* The decimator's XSPICE devices make ngspice cut trtol to 1 unless xtrtol is set. At tt and vin = 0.01 V trtol 7
* halved the function run and moved two adjacent bits and the decoded input by 0.1 mV against trtol 1, but one
* mismatch sample stopped on a time step too small. That sample runs through at 5.
set xtrtol=5
save d clk vin_set xcol.outp xcol.outn vcmo
tran 50p 1472n 0 250p uic

* OUTPUT COMMON MODE AT THE FIRST CONVERSION
let cm_error = abs((v(xcol.outp) + v(xcol.outn))/2 - v(vcmo))*1e3
meas tran cm_error_mv find cm_error at=500n
linearize d clk vin_set
wrdata startup_bits.txt d clk vin_set
.endc
.end
