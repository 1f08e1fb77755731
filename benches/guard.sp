False-hit guard at arm rise, on the pixel core
.param ileak=0
.include "detector.spice"
.include "bias_front.spice"
.include "bias_back.spice"
.include "references.spice"

* Supplies, the strobe buffers on their own
vpixel_analog vdda 0 {vdd}
vpixel_digital vddd 0 {vddd}
vbias_analog bias_a 0 {vdd}
vbench bench_d 0 {vddd}

* Biases and references
xbias_front vfb vcasp vbn_csa vbn_sf bias_a 0 bias_front
xbias_back vbp_cmp vaz vbn_out bias_a 0 bias_back
xvth vth 0 reference v={vth}
xvtrim vtrim 0 reference v={vtrim}
xvcal vcal 0 reference v={vcal}
xdetector in 0 detector ileak={ileak}

* Pixel core, with the column held at 0.3 V so that its current can be read
xpixel in col az arm inj trim4 trim3 trim2 trim1 trim0 vcal vth vtrim vaz
+ vfb vcasp vbn_csa vbn_sf vbp_cmp vbn_out vdda vddd 0 amp sf node first middle pixel_core
vcol col 0 0.3

* Filter the column current as the column itself does, 2.5 kOhm into 4 pF
* A strobe edge couples a spike of a few hundred nA and under 0.2 fC into the drawn core's column,
* which the converter never sees. A false hit is a sink of several uA for tens of ns.
bfilter 0 filtered i=i(vcol)
rfilter filtered 0 1k
cfilter filtered 0 10p

* Two auto-zeros with arm low around each, then armed at code 0
vaz_wave az_level 0 pwl(0 0 0.11u 0 0.1101u {vddd} 0.21u {vddd} 0.2101u 0
+ 2.21u 0 2.2101u {vddd} 2.31u {vddd} 2.3101u 0)
xaz az_level az bench_d 0 strobe
varm_wave arm_level 0 pwl(0 0 0.22u 0 0.2201u {vddd} 2.2u {vddd} 2.2001u 0 2.32u 0 2.3201u {vddd})
xarm arm_level arm bench_d 0 strobe
xinj 0 inj bench_d 0 strobe
xtrim4 0 trim4 bench_d 0 strobe
xtrim3 0 trim3 bench_d 0 strobe
xtrim2 0 trim2 bench_d 0 strobe
xtrim1 0 trim1 bench_d 0 strobe
xtrim0 0 trim0 bench_d 0 strobe

* Lower the node slowly through a test capacitor after the second auto-zero
* 10 fF on the node's 0.56 pF moves it 27 mV, past the code 0 threshold of about 16 mV.
ctest node ramp 10f
vramp ramp 0 pwl(0 0 2.6u 0 6.6u -1.5)

* Start the node well below its trip point, as a large residual would leave it
.ic v(node)=0.15

.control
save i(vcol) v(filtered) v(vddd) v(first) v(xpixel.out)
tran 0.5n 6.7u 0 5n

* Check the column from arm falling to 200 ns after arm rises, past the driver's enable delay
meas tran col_max1 max v(filtered) from=0.1u to=0.42u
meas tran col_min1 min v(filtered) from=0.1u to=0.42u
meas tran col_max2 max v(filtered) from=2.19u to=2.52u
meas tran col_min2 min v(filtered) from=2.19u to=2.52u
let guard_col_na = 1e6*max(max(abs(col_min1), abs(col_max1)), max(abs(col_min2), abs(col_max2)))
echo "guard_col_na = $&guard_col_na"

* Report the unfiltered peak beside it, strobe edges included
meas tran peak_max max i(vcol) from=0.1u to=2.52u
meas tran peak_min min i(vcol) from=0.1u to=2.52u
let col_peak_na = 1e9*max(abs(peak_max), abs(peak_min))
echo "col_peak_na = $&col_peak_na"

* Read stage 2's output just before arm rises, after the T-switch has opened
meas tran out_open1 find v(xpixel.out) at=0.2195u
meas tran out_open2 find v(xpixel.out) at=2.3195u
let guard_out_mv = 1e3*min(out_open1, out_open2)
echo "guard_out_mv = $&guard_out_mv"

* Measure stage 2's trip point above stage 1's output just before arm rises
* The ramp moves stage 1's output slowly, so its level where stage 2's output falls through half
* of vddd is stage 2's trip point.
meas tran first_open1 find v(first) at=0.2195u
meas tran first_open2 find v(first) at=2.3195u
meas tran logic_v find v(vddd) at=0.1u
let half = logic_v/2
meas tran t_stage2 when v(xpixel.out)=$&half fall=1 from=2.6u to=6.6u
meas tran first_stage2 find v(first) at=t_stage2
let guard_margin_mv = 1e3*(first_stage2 - max(first_open1, first_open2))
echo "guard_margin_mv = $&guard_margin_mv"
.endc
.end
