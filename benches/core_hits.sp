Pixel core alone: hits at a fixed trim code
.param ileak=0
.param small=1200 large=3000
.include "detector.spice"
.include "bias_front.spice"
.include "bias_back.spice"
.include "references.spice"

* Supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}
vstrobe vstrobe 0 {vddd}
xbias_front vfb vcasp vbn_csa vbn_sf vbench 0 bias_front
xbias_back vbp_cmp vaz vbn_out vbench 0 bias_back
xvth vth 0 reference v={vth}
xvtrim vtrim 0 reference v={vtrim}
xvcal vcal 0 reference v={vcal}

* Auto-zero from 1.0 us to 1.1 us with arm low around it, trim code 16, no injection
vazwave azsource 0 pwl(0 0 1.0u 0 1.0001u {vddd} 1.1u {vddd} 1.1001u 0)
varmwave armsource 0 pwl(0 0 1.11u 0 1.1101u {vddd})
xaz azsource az vstrobe 0 strobe
xarm armsource arm vstrobe 0 strobe
xtrim4 vstrobe trim4 vstrobe 0 strobe
xtrim3 0 trim3 vstrobe 0 strobe
xtrim2 0 trim2 vstrobe 0 strobe
xtrim1 0 trim1 vstrobe 0 strobe
xtrim0 0 trim0 vstrobe 0 strobe
xinj 0 inj vstrobe 0 strobe

* Detector with small and large charges in turn, 1 us apart
xdetector in 0 detector ileak={ileak}
xq1 in 0 charge q={small} t0=2u
xq2 in 0 charge q={large} t0=3u
xq3 in 0 charge q={small} t0=4u
xq4 in 0 charge q={large} t0=5u
xq5 in 0 charge q={small} t0=6u
xq6 in 0 charge q={large} t0=7u

* Pixel core, its column held at 0.3 V
xcore in col az arm inj trim4 trim3 trim2 trim1 trim0 vcal vth vtrim vaz
+ vfb vcasp vbn_csa vbn_sf vbp_cmp vbn_out vdda vddd 0 amp sf node first middle pixel_core
vcol col 0 0.3

* Start the floating comparator node near its trip point
.ic v(node)=0.3

.control
set num_threads=1
save i(vcol) v(node) v(sf) v(vaz) v(first) v(middle) v(xcore.xdriver.tail)
tran 0.5n 8u 0 5n

* A hit is the column current past half of the 5 uA sink
let sink = -i(vcol)

* Quiet while arm is low and through the auto-zero, and once armed before any charge
meas tran idle_az max sink from=0.2u to=1.2u
meas tran idle_armed max sink from=1.2u to=1.99u

* Each charge's window
meas tran peak1 max sink from=2u to=2.9u
meas tran peak2 max sink from=3u to=3.9u
meas tran peak3 max sink from=4u to=4.9u
meas tran peak4 max sink from=5u to=5.9u
meas tran peak5 max sink from=6u to=6.9u
meas tran peak6 max sink from=7u to=7.9u

* Count the windows that fired wrongly: the small charges must not fire, the large ones must
let half = 2.5e-6
let false_hits = (idle_az gt half) + (idle_armed gt half) + (peak1 gt half) + (peak3 gt half) + (peak5 gt half)
let missed_hits = (peak2 lt half) + (peak4 lt half) + (peak6 lt half)
let errors = false_hits + missed_hits
let small_peak = (peak1 gt peak3)*peak1 + (peak1 le peak3)*peak3
let small_peak = (small_peak gt peak5)*small_peak + (small_peak le peak5)*peak5
let large_peak = (peak2 lt peak4)*peak2 + (peak2 ge peak4)*peak4
let large_peak = (large_peak lt peak6)*large_peak + (large_peak ge peak6)*peak6
let small_peak_ua = 1e6*small_peak
let large_peak_ua = 1e6*large_peak
echo "errors = $&errors"
echo "false_hits = $&false_hits"
echo "missed_hits = $&missed_hits"
echo "small_peak_ua = $&small_peak_ua"
echo "large_peak_ua = $&large_peak_ua"

* Read inner nets: stage 1 at its trip point at the end of the auto-zero, the T-switch middle held
* at vaz in the hold, and the driver's tail at its lowest in the first large hit
meas tran node_trip find v(node) at=1.095u
meas tran first_trip find v(first) at=1.095u
meas tran middle_hold find v(middle) at=1.9u
meas tran vaz_hold find v(vaz) at=1.9u
meas tran tail_hit min v(xcore.xdriver.tail) from=3u to=3.9u
let trip_mv = 1e3*node_trip
let stage1_offset_mv = 1e3*(first_trip - node_trip)
let middle_offset_mv = 1e3*(middle_hold - vaz_hold)
let tail_mv = 1e3*tail_hit
echo "trip_mv = $&trip_mv"
echo "stage1_offset_mv = $&stage1_offset_mv"
echo "middle_offset_mv = $&middle_offset_mv"
echo "tail_mv = $&tail_mv"
.endc
.end
