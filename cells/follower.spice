* Source follower
.subckt follower in out vbn_sf vdda vss
xdriver vdda in out vss sg13_lv_nmos w=16u l=2u ng=2 $ weak inversion for a low Vgs at slow_cold
xsource out vbn_sf vss vss sg13_lv_nmos w=12u l=4u $ 3 uA, weak inversion for the least Vdsat
.ends follower
