* Threshold trim array
.subckt trim_array node trim4 trim3 trim2 trim1 trim0 arm vtrim vddd vss

* Weight 4, 16 Cu
xcap4 node plate4 cap_cmim w=2u l=2u m=16
xinvp4 trimb4 trim4 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xinvn4 trimb4 trim4 vss vss sg13_lv_nmos w=0.36u l=0.13u
xnorpa4 pullup4 trimb4 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xnorpb4 enable4 arm pullup4 vddd sg13_lv_pmos w=0.5u l=0.13u
xnorna4 enable4 trimb4 vss vss sg13_lv_nmos w=0.36u l=0.13u
xnornb4 enable4 arm vss vss sg13_lv_nmos w=0.36u l=0.13u
xenp4 disable4 enable4 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xenn4 disable4 enable4 vss vss sg13_lv_nmos w=0.36u l=0.13u
xtop4 plate4 enable4 vtrim vss sg13_lv_nmos w=0.5u l=0.13u
xbottom4 plate4 disable4 vss vss sg13_lv_nmos w=0.5u l=0.13u

* Weight 3, 8 Cu
xcap3 node plate3 cap_cmim w=2u l=2u m=8
xinvp3 trimb3 trim3 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xinvn3 trimb3 trim3 vss vss sg13_lv_nmos w=0.36u l=0.13u
xnorpa3 pullup3 trimb3 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xnorpb3 enable3 arm pullup3 vddd sg13_lv_pmos w=0.5u l=0.13u
xnorna3 enable3 trimb3 vss vss sg13_lv_nmos w=0.36u l=0.13u
xnornb3 enable3 arm vss vss sg13_lv_nmos w=0.36u l=0.13u
xenp3 disable3 enable3 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xenn3 disable3 enable3 vss vss sg13_lv_nmos w=0.36u l=0.13u
xtop3 plate3 enable3 vtrim vss sg13_lv_nmos w=0.5u l=0.13u
xbottom3 plate3 disable3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* Weight 2, 4 Cu
xcap2 node plate2 cap_cmim w=2u l=2u m=4
xinvp2 trimb2 trim2 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xinvn2 trimb2 trim2 vss vss sg13_lv_nmos w=0.36u l=0.13u
xnorpa2 pullup2 trimb2 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xnorpb2 enable2 arm pullup2 vddd sg13_lv_pmos w=0.5u l=0.13u
xnorna2 enable2 trimb2 vss vss sg13_lv_nmos w=0.36u l=0.13u
xnornb2 enable2 arm vss vss sg13_lv_nmos w=0.36u l=0.13u
xenp2 disable2 enable2 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xenn2 disable2 enable2 vss vss sg13_lv_nmos w=0.36u l=0.13u
xtop2 plate2 enable2 vtrim vss sg13_lv_nmos w=0.5u l=0.13u
xbottom2 plate2 disable2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* Weight 1, 2 Cu
xcap1 node plate1 cap_cmim w=2u l=2u m=2
xinvp1 trimb1 trim1 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xinvn1 trimb1 trim1 vss vss sg13_lv_nmos w=0.36u l=0.13u
xnorpa1 pullup1 trimb1 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xnorpb1 enable1 arm pullup1 vddd sg13_lv_pmos w=0.5u l=0.13u
xnorna1 enable1 trimb1 vss vss sg13_lv_nmos w=0.36u l=0.13u
xnornb1 enable1 arm vss vss sg13_lv_nmos w=0.36u l=0.13u
xenp1 disable1 enable1 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xenn1 disable1 enable1 vss vss sg13_lv_nmos w=0.36u l=0.13u
xtop1 plate1 enable1 vtrim vss sg13_lv_nmos w=0.5u l=0.13u
xbottom1 plate1 disable1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* Weight 0, 1 Cu
xcap0 node plate0 cap_cmim w=2u l=2u m=1
xinvp0 trimb0 trim0 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xinvn0 trimb0 trim0 vss vss sg13_lv_nmos w=0.36u l=0.13u
xnorpa0 pullup0 trimb0 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xnorpb0 enable0 arm pullup0 vddd sg13_lv_pmos w=0.5u l=0.13u
xnorna0 enable0 trimb0 vss vss sg13_lv_nmos w=0.36u l=0.13u
xnornb0 enable0 arm vss vss sg13_lv_nmos w=0.36u l=0.13u
xenp0 disable0 enable0 vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xenn0 disable0 enable0 vss vss sg13_lv_nmos w=0.36u l=0.13u
xtop0 plate0 enable0 vtrim vss sg13_lv_nmos w=0.5u l=0.13u
xbottom0 plate0 disable0 vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends trim_array
