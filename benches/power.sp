Dercol power: whole column converting, decimator aside
.include spice/column.spice
.param vin=0.01
.param tper=15n
.param trise0=50n
.param trst=48n

.include benches/column_bench.inc

* COLUMN
xcol vpix vrin vcallo vcalhi vrefp vrefn vcmi vcmo iref clk rst cal calsel d db vdd 0 column

* NEXT STAGE
* The decimator takes d into a kit flip-flop's D input, and db reaches one kit gate input. The wire to the
* decimator adds 10 fF on d and 5 fF on db beside the column's own 3 fF. The decimator's cells and their clock
* driver are on the drivers' supply, left out of the column's power.
xiqclk qclk clk_s vddb 0 sg13g2_inv_1
xnextd q qclk d vddb vddb 0 sg13g2_dfrbpq_1
xnextdb qb db vddb 0 sg13g2_inv_1
xwd d 0 cparasitic c=10f
xwdb db 0 cparasitic c=5f

* SOLVER
* reltol 1e-3 halves the run time; at tt and vin = 0.01 V it gave the same 128 bits as 1e-4
.option reltol=1e-3

.control
save vdd#branch vrefp_src#branch vrefn_src#branch vrin_src#branch vcmi_src#branch vcmo_src#branch
save refp_s refn_s rin_s cmi_s cmo_s vdd
tran 50p 460n 0 50p

* AVERAGE OVER 24 CYCLES
* from the fourth clock after reset, so the first integrations are settled
let pvdd = -v(vdd)*vdd#branch
let pref = -v(refp_s)*vrefp_src#branch - v(refn_s)*vrefn_src#branch - v(rin_s)*vrin_src#branch
let pcm = -v(cmi_s)*vcmi_src#branch - v(cmo_s)*vcmo_src#branch
meas tran supply_avg avg pvdd from=95n to=455n
meas tran ref_avg avg pref from=95n to=455n
meas tran cm_avg avg pcm from=95n to=455n
let supply_uw = supply_avg*1e6
let references_uw = (ref_avg + cm_avg)*1e6
let column_uw = supply_uw + references_uw
echo "supply_uw = $&supply_uw"
echo "references_uw = $&references_uw"
echo "column_uw = $&column_uw"
.endc
.end
