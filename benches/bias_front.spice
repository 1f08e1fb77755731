* Front-end bias references
.subckt bias_front vfb vcasp vbn_csa vbn_sf vdda vss

* Reference currents
* Each reference follows the supply below 0.5 V so that a supply ramp starts from zero current.
bcsa vdda vbn_csa i = 12u * min(1, max(0, v(vdda, vss) / 0.5))
bsf vdda vbn_sf i = 3u * min(1, max(0, v(vdda, vss) / 0.5))
bcasp vcasp vss i = 12u * min(1, max(0, v(vdda, vss) / 0.5))
bbase base vss i = 12u * min(1, max(0, v(vdda, vss) / 0.5))
bfb vfb vss i = 96n * min(1, max(0, v(vdda, vss) / 0.5))

* Current source replicas
xcsa vbn_csa vbn_csa vss vss sg13_lv_nmos w=3u l=3u
xsf vbn_sf vbn_sf vss vss sg13_lv_nmos w=1u l=4u

* Cascode bias
xcasp vcasp vcasp vdda vdda sg13_lv_pmos w=1u l=0.5u

* Input stack replica gives the amplifier baseline
xinput stack base vdda vdda sg13_lv_pmos w=16u l=0.5u ng=4
xcascode base vcasp stack vdda sg13_lv_pmos w=8u l=0.5u ng=2

* Feedback replica at I_s, its source on the baseline
* The replica is 32 feedback devices at 32 times I_s, as at the column periphery, so that the line
* settles in start-up.
xfeedback vfb vfb base vdda sg13_lv_pmos w=2u l=5u m=32
.ends bias_front
