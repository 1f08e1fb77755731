* Whole channel rig without its sequencer
.include detector.spice
.include bias_front.spice
.include bias_back.spice
.include bias_column.spice
.include references.spice

.param ileak=0

* Supplies, each metered apart
vpixel_analog vdda 0 {vdd}
vpixel_digital vddd 0 {vddd}
vconverter vddc 0 {vddd}
vbias_analog bias_a 0 {vdd}
vbias_digital bias_d 0 {vddd}
vbench bench_d 0 {vddd}

* Biases and references
xbias_front vfb vcasp vbn_csa vbn_sf bias_a 0 bias_front
xbias_back vbp_cmp vaz vbn_out bias_a 0 bias_back
xbias_column vcg vbn_col vbp_col bias_d 0 bias_column
xvth vth 0 reference v={vth}
xvtrim vtrim 0 reference v={vtrim}
xvcal vcal 0 reference v={vcal}

* Detector
xdetector in 0 detector ileak={ileak}

* Pixel, column and converter
xpixel in col az arm inj trim4 trim3 trim2 trim1 trim0 vcal vth vtrim vaz
+ vfb vcasp vbn_csa vbn_sf vbp_cmp vbn_out vdda vddd 0 amp sf node first middle pixel_core
xcolumn col 0 cparasitic c=4p
xconverter col hit vcg vbn_col vbp_col vddc 0 column_converter
