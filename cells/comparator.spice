* Auto-zeroed comparator
.subckt comparator in node out az arm vth vaz vbp_cmp vbn_cmp vdda vddd vss

* Coupling and threshold capacitors
xcac node in cap_cmim w=2u l=2u m=45 $ CAC, 284 fF
xcth node plate cap_cmim w=2u l=2u m=2 $ CTH, 12.6 fF

* Threshold plate, vss while arm is low and vth while arm is high
xarmp armb arm vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xarmn armb arm vss vss sg13_lv_nmos w=0.36u l=0.13u
xplatep plate armb vth vth sg13_lv_pmos w=0.5u l=0.13u
xplaten plate armb vss vss sg13_lv_nmos w=0.36u l=0.13u

* Stage 1
xin1 first node vss vss sg13_lv_nmos w=1.5u l=0.5u $ trips at 0.26 to 0.43 V over corners, small gate area for low gate current
xload1 first vbp_cmp vdda vdda sg13_lv_pmos w=1.5u l=2u $ 3 uA from vbp_cmp, long L for gain

* Stage 2
* The input has half of stage 1's W/L at 2/3 of its current, so stage 2 trips about 12 mV above
* stage 1 and its output stays high while stage 1 sits at its own trip point after auto-zero.
xin2 out first vss vss sg13_lv_nmos w=0.75u l=0.5u $ 2 uA, trips 12 mV above stage 1
xload2 out vbp_cmp vdda vdda sg13_lv_pmos w=1u l=2u $ 2 uA

* Auto-zero T-switch
* While open, the node-side device sees only the threshold step across it and a Vgs of minus the
* trip point, so it leaks far less than a single switch would.
xaznode node az middle vss sg13_lv_nmos w=0.5u l=0.13u $ minimum L, on-resistance at slow_cold, small charge injection
xazout middle az first vss sg13_lv_nmos w=0.5u l=0.13u $ same as the node side
xhold middle azb vaz vss sg13_lv_nmos w=0.3u l=0.13u $ holds the middle at vaz
xazp azb az vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xazn azb az vss vss sg13_lv_nmos w=0.36u l=0.13u
.ends comparator
