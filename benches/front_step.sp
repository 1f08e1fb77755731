Front end step response
* Blocks on their own, from their schematics, since the cell list holds only the drawn core
.include "../cells/charge_amp.spice"
.include "../cells/follower.spice"
.include "detector.spice"
.include "bias_front.spice"
.include "references.spice"
.param ileak=0

* Supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbias vbias 0 {vdd}
xbias vfb vcasp vbn_csa vbn_sf vbias 0 bias_front
xcal vcal 0 reference v={vcal}

* Injection strobe, high from 3 us to 5 us
vinjwave injwave 0 pulse(0 {vddd} 3u 100p 100p 2u 20u)
xinj injwave inj vddd 0 strobe

* Detector hits of 2000 e at 1 us and 25 ke at 7 us
xdetector in 0 detector ileak={ileak}
xsmall in 0 charge q=2000 t0=1u
xlarge in 0 charge q=25000 t0=7u

* Front end loaded by the comparator input
xamp in out inj vcal vfb vcasp vbn_csa vdda vddd 0 charge_amp
xfollower out follow vfb vbn_sf vdda 0 follower
xcac follow node cap_cmim w=2u l=2u m=45
xnode node 0 cap_cmim w=2u l=2u m=34
rnode node 0 1g

.save v(out) v(follow) i(vdda)
.control
tran 1n 12u

* Baselines and supply
meas tran out_base find v(out) at=0.9u
meas tran follow_base find v(follow) at=0.9u
meas tran supply avg i(vdda) from=0.2u to=0.9u

* Step for 2000 e
meas tran out_low min v(out) from=1u to=2u
meas tran follow_low min v(follow) from=1u to=2u

* Injection step
meas tran follow_pre find v(follow) at=2.9u
meas tran follow_inj min v(follow) from=3u to=4u

* Recovery after 25 ke
meas tran out_pre find v(out) at=6.9u
meas tran out_peak min v(out) from=7u to=8u
let level = out_pre - 1m
meas tran recovered when v(out)=$&level cross=last

let supply_ua = -supply / 1u
let out_step_mv = (out_base - out_low) / 1m
let gain_mv = (follow_base - follow_low) / 1m
let inject_mv = (follow_pre - follow_inj) / 1m
let large_mv = (out_pre - out_peak) / 1m
let recovery_us = (recovered - 7u) / 1u
echo "out_baseline_v = $&out_base"
echo "follower_baseline_v = $&follow_base"
echo "out_step_mv = $&out_step_mv"
echo "gain_mv = $&gain_mv"
echo "inject_mv = $&inject_mv"
echo "large_step_mv = $&large_mv"
echo "recovery_us = $&recovery_us"
echo "supply_ua = $&supply_ua"
.endc
.end
