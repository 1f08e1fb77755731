* Pixel with estimated wire loads
.include ../cells/pixel_core.spice

* Wire loads stay out of pixel_core, which is the cell that layout is compared with
.subckt pixel in col az arm inj trim4 trim3 trim2 trim1 trim0 vcal vth vtrim vaz
+ vfb vcasp vbn_csa vbn_sf vbp_cmp vbn_out vdda vddd vss amp sf node first middle
xcore in col az arm inj trim4 trim3 trim2 trim1 trim0 vcal vth vtrim vaz
+ vfb vcasp vbn_csa vbn_sf vbp_cmp vbn_out vdda vddd vss amp sf node pixel_core
xwire_in in vss cparasitic c=15f $ bump pad and input route
xwire_amp amp vss cparasitic c=4f
xwire_sf sf vss cparasitic c=4f
xwire_node node vss cparasitic c=5f $ node route under the capacitor array

* Probe stage 1's output and the T-switch middle
* Benches reach these inner nets only through first and middle. A drawn core is flat, and there
* the nets are named xcore.xcomparator_first and xcore.xcomparator_middle.
vprobe_first first xcore.xcomparator.first 0
vprobe_middle middle xcore.xcomparator.middle 0
.ends pixel
