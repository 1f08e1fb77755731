* Pixel as the benches place it

* A level above pixel_core keeps the inner probes' names, such as xpixel.xcore.xcomparator.first.
* Wiring comes from the drawn core's extraction, so this level adds no wire loads.
.subckt pixel in col az arm inj trim4 trim3 trim2 trim1 trim0 vcal vth vtrim vaz
+ vfb vcasp vbn_csa vbn_sf vbp_cmp vbn_cmp vbn_out vdda vddd vss amp sf node
xcore in col az arm inj trim4 trim3 trim2 trim1 trim0 vcal vth vtrim vaz
+ vfb vcasp vbn_csa vbn_sf vbp_cmp vbn_cmp vbn_out vdda vddd vss amp sf node pixel_core
.ends pixel
