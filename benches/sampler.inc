* SAMPLING NETWORK IN A HELD PHASE
* The column's own switch cells. Cs top plates go to the OTA inputs in phi2 and to vcmi in phi1, bottom plates to
* the DAC levels in phi2 and to vrin in phi1.
.include spice/column.spice
.subckt sampler stp stn sbp sbn vgp vgn phi1 phi1b phi2 phi2b vcmi vrin vrefp vrefn vdd vss
xtp2 stp vgp phi2 vss column_topswitch
xtn2 stn vgn phi2 vss column_topswitch
xtp1 stp vcmi phi1 vss column_topswitch
xtn1 stn vcmi phi1 vss column_topswitch
xbp2 sbp vrefp phi2 phi2b vdd vss column_tgate
xbn2 sbn vrefn phi2 phi2b vdd vss column_tgate
xbp1 sbp vrin phi1 phi1b vdd vss column_tgate
xbn1 sbn vrin phi1 phi1b vdd vss column_tgate
.ends sampler
