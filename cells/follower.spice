* Source follower
.subckt follower in out vbp_lift vbn_sf vdda vss

* Follower
* The drain current returns through xdiode, which gives the charge amplifier its lift bias.
xdiode vbp_lift vbp_lift vdda vdda sg13_lv_pmos w=8.1u l=3u $ three lift units, low Vsg keeps the driver saturated at fast_hot
xdriver vbp_lift in out vss sg13_lv_nmos w=16u l=2u ng=2 $ weak inversion for a low Vgs at slow_cold
xsource out vbn_sf vss vss sg13_lv_nmos w=12u l=4u $ 3 uA, weak inversion for the least Vdsat
.ends follower
