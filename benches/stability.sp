Charge amplifier loop gain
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
xinj inj 0 reference v=0

* Forward path, the amplifier driven at its input and loaded as in the pixel
xforward gate out inj vcal vfb vcasp vbn_csa vdda vddd 0 charge_amp
xdetforward gate 0 detector ileak={ileak}
xfollower out follow vbn_sf vdda 0 follower
xcac follow node cap_cmim w=2u l=2u m=45
xnode node 0 cap_cmim w=2u l=2u m=34
rnode node 0 1g

* Return path
* The loop closes inside the cell, so a second copy carries the feedback network. Its output is
* forced to the forward output, and its input sees the detector, CF and its own input device.
xreturn return copy inj vcal vfb vcasp vbn_csa vdda vddd 0 charge_amp
xdetreturn return 0 detector ileak={ileak}
ecopy copy 0 out 0 1

* Close the loop at DC only
* Both detectors feed the joined input at DC, so each feedback device carries ileak.
lbreak return gate 1g
cbreak drive gate 1
vdrive drive 0 dc 0 ac 1

.save v(return) v(gate) v(out)
.control
ac dec 40 1k 10g
let loop = -v(return) / v(gate)
let magnitude = db(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf when magnitude=0 fall=1
meas ac phase_at_ugf find phase when magnitude=0 fall=1
meas ac gain_low find magnitude at=1e4

* Open-loop gain of the forward amplifier, its own feedback device in place
let open = db(v(out) / v(gate))
meas ac open_low find open at=1e4

let margin = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
echo "phase_margin_deg = $&margin"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_10khz_db = $&gain_low"
echo "open_loop_gain_db = $&open_low"
.endc
.end
