* Charge amplifier
.subckt charge_amp in out inj vcal vfb vcasp vbn_csa vdda vddd vss

* Cascoded inverter
xinput cascode in vdda vdda sg13_lv_pmos w=16u l=0.5u ng=4 $ 12 uA in moderate inversion, L for 1/f and matching
xcascode out vcasp cascode vdda sg13_lv_pmos w=8u l=0.5u ng=2 $ raises output resistance, keeps Miller off the input
xsource out vbn_csa vss vss sg13_lv_nmos w=3u l=3u $ 12 uA, long L for low gm and noise
xload out vss cap_cmim w=8u l=8u $ 97 fF output load sets the noise bandwidth

* Feedback
xcf out in cap_cmim w=2.45u l=2.45u $ CF, 9.4 fF with its perimeter
xfeedback out vfb in vdda sg13_lv_pmos w=2u l=5u $ weak inversion, I_s near 3 nA from vfb

* Test injection
xcinj plate in cap_cmim w=2u l=2u $ 1 Cu, 2000 e at 51 mV of vcal
xcal plate inj vcal vss sg13_lv_nmos w=0.3u l=0.13u $ small to limit charge injection
xground plate inj_b vss vss sg13_lv_nmos w=0.3u l=0.13u
* Invert inj on vddd
xinvp inj_b inj vddd vddd sg13_lv_pmos w=0.3u l=0.13u
xinvn inj_b inj vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends charge_amp
