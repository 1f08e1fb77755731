* Charge amplifier
.subckt charge_amp in out inj vcal vfb vcasp vbn_csa vdda vddd vss

* Cascoded inverter
xinput cascode in vdda vdda sg13_lv_pmos w=16u l=0.3u ng=4 $ 11 uA in weak inversion for gm, short L for a small gate and a higher threshold
xcascode out vcasp cascode vdda sg13_lv_pmos w=32u l=0.3u ng=8 $ weak inversion for the least Vdsat
xsource out vbn_csa lower vss sg13_lv_nmos w=40u l=1u ng=10 $ upper device of a composite source, ten fingers of the copy's width
xsourcelow lower vbn_csa vss vss sg13_lv_nmos w=5u l=6u ng=10 $ 12 uA, long L for low gm, in triode by 18 to 29 mV over the corners
xload out vss cap_cmim w=6u l=6u $ 55 fF, with the follower gate it sets the noise bandwidth

* Feedback, returned from 0.1 V above the output
* xlift drives 1.2 uA through xshift into the output, so the feedback holds the output 0.1 V below
* the input. Without it the input and the cascode share only the input's Vsg, which is too little
* for both at fast_hot. The current is copied from the source's bias line rather than from any
* signal branch, so that no step of the follower or comparator reaches the output through it.
xcopy mirror vbn_csa copylow vss sg13_lv_nmos w=4u l=1u $ one finger of the composite source's ten, 1.20 to 1.21 uA over the corners
xcopylow copylow vbn_csa vss vss sg13_lv_nmos w=0.5u l=6u $ one finger of xsourcelow's ten
xdiode mirror mirror vdda vdda sg13_lv_pmos w=3u l=4u $ long L for low gm, 3 um wide to keep the copy 90 mV above Vdsat at slow_hot
xlift lift mirror vdda vdda sg13_lv_pmos w=3u l=4u $ saturated by the input's Vsg
xshift lift out vss rppd w=0.5u l=160u $ 83 kOhm, rppd for its small spread and drift
xcf out in cap_cmim w=2.53u l=2.53u $ CF, 10 fF with its perimeter
xfeedback lift vfb in vdda sg13_lv_pmos w=2u l=5u $ weak inversion, I_s near 3 nA from vfb

* Test injection
xcinj plate in cap_cmim w=2.53u l=2.53u $ equal to CF, 2000 e at 32 mV of vcal
xcal plate inj vcal vss sg13_lv_nmos w=0.3u l=0.13u $ small to limit charge injection
xground plate inj_b vss vss sg13_lv_nmos w=0.3u l=0.13u
* Invert inj on vddd
xinvp inj_b inj vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xinvn inj_b inj vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends charge_amp
