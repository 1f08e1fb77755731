* Comparator and driver biases

.subckt bias_back vbp_cmp vaz vbn_out vdda vss

* Stage 1 load, 3 uA
ibp vbp_cmp vss 3u
xbp vbp_cmp vbp_cmp vdda vdda sg13_lv_pmos w=1.5u l=2u

* Stage 1 in unity feedback, for the T-switch hold level
xazload vaz vbp_cmp vdda vdda sg13_lv_pmos w=1.5u l=2u
xazin vaz vaz vss vss sg13_lv_nmos w=2u l=1u

* Driver sink, 5 uA
iout vdda vbn_out 5u
xout vbn_out vbn_out vss vss sg13_lv_nmos w=8u l=2u
.ends bias_back
