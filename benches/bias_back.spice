* Comparator and driver biases

.subckt bias_back vbp_cmp vaz vbn_out vdda vss

* Each reference follows the supply below 0.5 V, so that a supply ramp starts from zero current.

* Stage 1 load, 3 uA
bbp vbp_cmp vss i = 3u * min(1, max(0, v(vdda, vss) / 0.5))
xbp vbp_cmp vbp_cmp vdda vdda sg13_lv_pmos w=1.5u l=2u

* Stage 1 in unity feedback, for the T-switch hold level
xazload vaz vbp_cmp vdda vdda sg13_lv_pmos w=1.5u l=2u
xazin vaz vaz vss vss sg13_lv_nmos w=2u l=1u

* Driver sink, 5 uA
bout vdda vbn_out i = 5u * min(1, max(0, v(vdda, vss) / 0.5))
xout vbn_out vbn_out vss vss sg13_lv_nmos w=8u l=2u
.ends bias_back
