Charge amplifier start-up
* Blocks on their own, from their schematics, since the cell list holds only the drawn core
.include "../cells/charge_amp.spice"
.include "../cells/follower.spice"
.include "detector.spice"
.include "bias_front.spice"
.include "references.spice"
.param ileak=0

* Supplies ramp from zero in 1 us
vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vddd})
xbias vfb vcasp vbn_csa vbn_sf vdda 0 bias_front
xcal vcal 0 reference v={vcal}
xinj inj 0 reference v=0

* Front end loaded as in the pixel
xdetector in 0 detector ileak={ileak}
xamp in out inj vcal vfb vcasp vbn_csa vdda vddd 0 charge_amp
xfollower out follow vbn_sf vdda 0 follower
xcac follow node cap_cmim w=2u l=2u m=45
xnode node 0 cap_cmim w=2u l=2u m=34
rnode node 0 1g

.save v(out)
.control
tran 5n 25u
let final = v(out)[length(v(out)) - 1]
let error = abs(v(out) - final)
meas tran settle when error=1m cross=last
meas tran late find v(out) at=20u
let settle_us = settle / 1e-6
let late_mv = (late - final) / 1e-3
echo "settle_us = $&settle_us"
echo "baseline_v = $&final"
echo "drift_20us_mv = $&late_mv"
.endc
.end
