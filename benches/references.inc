* BENCH REFERENCES
* They stand for chip-level buffers, seen through 50 ohm and 2 pF of decoupling, and are not part of the column.
.subckt references vrefp vrefn vrin vcmi vcmo
vrefp_src refp_s 0 0.71
vrefn_src refn_s 0 0.49
vrin_src rin_s 0 0.60
vcmi_src cmi_s 0 0.25
vcmo_src cmo_s 0 0.60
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
.ends references

xreferences vrefp vrefn vrin vcmi vcmo references
