Charge amplifier start-up in the pixel core
.include detector.spice
.include bias_front.spice
.include bias_back.spice
.include bias_column.spice
.include references.spice
.param ileak=0

* Supplies ramp from zero in 1 us
* Every fixture hangs on the ramped supplies. The front-end references follow the supply, while
* the comparator, driver and column references are fixed currents that run from the start.
vpixel_analog vdda 0 pwl(0 0 1u {vdd})
vpixel_digital vddd 0 pwl(0 0 1u {vddd})
vconverter vddc 0 pwl(0 0 1u {vddd})

* Biases and references
xbias_front vfb vcasp vbn_csa vbn_sf vdda 0 bias_front
xbias_back vbp_cmp vaz vbn_out vdda 0 bias_back
xbias_column vcg vbn_col vbp_col vddc 0 bias_column
xvth vth 0 reference v={vth}
xvtrim vtrim 0 reference v={vtrim}
xvcal vcal 0 reference v={vcal}

* Hold state at trim code 16, arm high and az low
xarm vddd arm vddd 0 strobe
xaz 0 az vddd 0 strobe
xinject 0 inj vddd 0 strobe
xtrim4 vddd trim4 vddd 0 strobe
xtrim3 0 trim3 vddd 0 strobe
xtrim2 0 trim2 vddd 0 strobe
xtrim1 0 trim1 vddd 0 strobe
xtrim0 0 trim0 vddd 0 strobe

* Detector, pixel, column and converter
* The fixture's leakage runs through a 1 uF hold capacitor that only an operating point charges,
* so the fixture is placed without leakage and a plain source carries it from the start.
xdetector in 0 detector ileak=0
ileakage 0 in dc {ileak}
xpixel in col az arm inj trim4 trim3 trim2 trim1 trim0 vcal vth vtrim vaz
+ vfb vcasp vbn_csa vbn_sf vbp_cmp vbn_out vdda vddd 0 amp sf node first middle pixel_core
xcolumn col 0 cparasitic c=4p
xconverter col hit vcg vbn_col vbp_col vddc 0 column_converter

.control
save v(amp) v(vfb)

* Start from every node at 0 V
* The operating point at 0 V of supply rests on junction currents of a few fA. It failed at
* slow_cold with leakage, and its transient fallback kept the leakage in the fixture's hold
* capacitor, so the run takes no operating point.
tran 5n 25u 0 20n uic

* Measure the settling to the last value
let final = v(amp)[length(v(amp)) - 1]
let error = abs(v(amp) - final)
meas tran settle when error=1m cross=last
meas tran late find v(amp) at=20u
meas tran vfb_end find v(vfb) at=25u
let settle_us = settle / 1e-6
let late_mv = (late - final) / 1e-3
echo "settle_us = $&settle_us"
echo "baseline_v = $&final"
echo "drift_20us_mv = $&late_mv"
echo "vfb_v = $&vfb_end"
.endc
.end
