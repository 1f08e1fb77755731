* Source follower
.subckt follower in out vfb vbn_sf vdda vss
xdriver vdda in out vss sg13_lv_nmos w=16u l=2u ng=2 $ weak inversion for a low Vgs at slow_cold
xsource out vbn_sf vss vss sg13_lv_nmos w=12u l=4u $ 3 uA, weak inversion for the least Vdsat

* Output clamp
* A hit above about 45 ke at the fast corners took the output low enough to pull the comparator
* node below vss, where the T-switch's node-side device conducts and raises the threshold for the
* rest of the hold. The stack takes over the sink current once the output falls about 0.4 V below
* vfb, which tracks the amplifier's baseline, and stays off at the slow corners and at typical.
xclampupper vdda vfb clamp vss sg13_lv_nmos w=0.3u l=0.13u $ two short devices in series for a high turn-on voltage
xclamplower clamp vfb out vss sg13_lv_nmos w=0.3u l=0.13u
.ends follower
