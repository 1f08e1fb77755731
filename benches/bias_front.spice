* Front-end bias references
.subckt bias_front vfb vcasp vbn_csa vbn_sf vdda vss

* Reference currents
* Each reference follows the supply below 0.5 V so that a supply ramp starts from zero current.
bcsa vdda vbn_csa i = 96u * min(1, max(0, v(vdda, vss) / 0.5))
bsf vdda vbn_sf i = 12u * min(1, max(0, v(vdda, vss) / 0.5))
bcasp vcasp vss i = 12u * min(1, max(0, v(vdda, vss) / 0.5))
bbase base vss i = 10.8u * min(1, max(0, v(vdda, vss) / 0.5))
bfb vfb vss i = 96n * min(1, max(0, v(vdda, vss) / 0.5))

* Current source replicas
* The source and follower lines are column masters of 8 and 4 units at as many times the pixel's
* current, so that their own noise on the line is that much below a single unit's.
xcsa vbn_csa vbn_csa csa_lower vss sg13_lv_nmos w=40u l=1u ng=10 m=8
xcsalow csa_lower vbn_csa vss vss sg13_lv_nmos w=5u l=6u ng=10 m=8
xsf vbn_sf vbn_sf vss vss sg13_lv_nmos w=12u l=4u m=4

* Cascode bias
xcasp vcasp vcasp vdda vdda sg13_lv_pmos w=2.2u l=0.5u

* Input stack replica at the input's 10.8 uA gives the amplifier baseline
xinput stack base vdda vdda sg13_lv_pmos w=16u l=0.3u ng=4
xcascode base vcasp stack vdda sg13_lv_pmos w=32u l=0.3u ng=8

* Feedback replica at I_s, its source on the baseline
* The replica is 32 feedback devices at 32 times I_s, as at the column periphery, so that the line
* settles in start-up.
xfeedback vfb vfb base vdda sg13_lv_pmos w=2u l=5u m=32
.ends bias_front
