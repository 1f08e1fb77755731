* Source follower
.subckt follower in out vbn_sf vdda vss
xdriver vdda in out vss sg13_lv_nmos w=8u l=2u $ long L for its low threshold
xsource out vbn_sf vss vss sg13_lv_nmos w=1u l=4u $ 3 uA, long L
.ends follower
