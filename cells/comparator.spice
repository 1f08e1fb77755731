* Auto-zeroed comparator
.subckt comparator in node first middle out az arm vth vaz vbp_cmp vdda vddd vss

* Coupling and threshold capacitors
xcac node in cap_cmim w=2u l=2u m=45 $ CAC, 284 fF
xcth node plate cap_cmim w=2u l=2u m=2 $ CTH, 12.6 fF

* Threshold plate, vss while arm is low and vth while arm is high
xarmp armb arm vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xarmn armb arm vss vss sg13_lv_nmos w=0.36u l=0.13u
xplatep plate armb vth vth sg13_lv_pmos w=0.5u l=0.13u
xplaten plate armb vss vss sg13_lv_nmos w=0.36u l=0.13u

* Stage 1
xin1 first node vss vss sg13_lv_nmos w=2u l=1u $ trips at 0.25 to 0.40 V over corners, L for gain and matching, small gate area for low gate current
xload1 first vbp_cmp vdda vdda sg13_lv_pmos w=1.5u l=2u $ 3 uA from vbp_cmp, long L for gain

* Stage 2
* Three copies of stage 1's input in series, each 1.5 times as wide, at 2/3 of its current, trip
* 23 to 28 mV above stage 1's output at arm rise over corners, more than 10 sigma of their mismatch.
* Stage 2's output is then high whenever arm rises, so a rising arm brings no false hit.
* Their gate capacitance band-limits stage 1. Less of it let stage 2's swing, carried into vbp_cmp by
* its load, make stage 1's own load peak near 10 MHz.
xin2a out first stack2 vss sg13_lv_nmos w=3u l=1u
xin2b stack2 first stack1 vss sg13_lv_nmos w=3u l=1u
xin2c stack1 first vss vss sg13_lv_nmos w=3u l=1u
xload2 out vbp_cmp vdda vdda sg13_lv_pmos w=1u l=2u $ 2 uA

* Auto-zero T-switch
* While open, the node-side device sees only the threshold step across it and a Vgs of minus the
* trip point, so it leaks far less than a single switch would.
xaznode node az middle vss sg13_lv_nmos w=0.5u l=0.13u $ minimum L, on-resistance at slow_cold, small charge injection
xazout middle az first vss sg13_lv_nmos w=0.5u l=0.13u $ same as the node side
xhold middle azb vaz vss sg13_lv_nmos w=0.3u l=0.13u $ holds the middle at vaz
* The dummy takes back the channel charge that the node-side device leaves on the node when az
* falls, which otherwise lowered the threshold by 0.6 to 1.6 mV at the node, most at fast corners.
xdummy node azb node vss sg13_lv_nmos w=0.25u l=0.13u $ half the node-side device, source and drain on the node
xazp azb az vddd vddd sg13_lv_pmos w=0.5u l=0.13u
xazn azb az vss vss sg13_lv_nmos w=0.36u l=0.13u
.ends comparator
