* Pixel with estimated wire loads
.include ../cells/pixel_core.spice

* Wire loads stay out of pixel_core, which is the cell that layout is compared with
.subckt pixel in col az arm inj trim4 trim3 trim2 trim1 trim0 vcal vth vtrim vaz
+ vfb vcasp vbn_csa vbn_sf vbp_cmp vbn_cmp vbn_out vdda vddd vss amp sf node
xcore in col az arm inj trim4 trim3 trim2 trim1 trim0 vcal vth vtrim vaz
+ vfb vcasp vbn_csa vbn_sf vbp_cmp vbn_cmp vbn_out vdda vddd vss amp sf node pixel_core
xwire_in in vss cparasitic c=15f $ bump pad and input route
xwire_amp amp vss cparasitic c=4f
xwire_sf sf vss cparasitic c=4f
xwire_node node vss cparasitic c=5f $ node route under the capacitor array
.ends pixel
