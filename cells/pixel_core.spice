* Pixel core
.subckt pixel_core in col az arm inj trim4 trim3 trim2 trim1 trim0 vcal vth vtrim vaz
+ vfb vcasp vbn_csa vbn_sf vbp_cmp vbn_out vdda vddd vss amp sf node first middle
xamp in amp inj vcal vfb vcasp vbn_csa vdda vddd vss charge_amp
xfollower amp sf vfb vbn_sf vdda vss follower
xcomparator sf node first middle out az arm vth vaz vbp_cmp vdda vddd vss comparator
xtrim node trim4 trim3 trim2 trim1 trim0 arm vtrim vddd vss trim_array
xdriver out col arm vbn_out vddd vss driver
.ends pixel_core
