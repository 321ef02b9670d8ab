* SAMPLING NETWORK
* The column's own switch cells around Cs. A bench that holds one phase ties phi1d and phi2d to phi1 and phi2.
.include spice/column.spice
.subckt sampler stp stn sbp sbn vgp vgn vinp vinn dacp dacn vcmi phi1 phi1d phi1db phi2 phi2d phi2db vdd vss
xtp2 stp vgp phi2 vss column_topswitch
xtn2 stn vgn phi2 vss column_topswitch
xtp1 stp vcmi phi1 vss column_topswitch
xtn1 stn vcmi phi1 vss column_topswitch
xbp1 sbp vinp phi1d phi1db vdd vss column_tgate
xbn1 sbn vinn phi1d phi1db vdd vss column_tgate
xbp2 sbp dacp phi2d phi2db vdd vss column_tgate
xbn2 sbn dacn phi2d phi2db vdd vss column_tgate
.ends sampler
