Comparator node drift over one hold
.param ileak=0
.include "rig.spice"
.param search=0 code=16 hold=1150

* Test charge after the drift window
* The control block repeats its size (1000 e) and time (10.9 us), so change them together.
xcharge in 0 charge q=1000 t0=10.9u

.control
save v(node) v(az) v(arm) v(vddd) v(middle)
* Largest step 1 ns, the logic's time precision, so that a rejected step never takes the analog
* time back by more than the co-simulation accepts
tran 1n 11.4u 0 1n

* Find the auto-zero that starts the first hold, after the priming one
meas tran logic_v find v(vddd) at=0.1u
let half = logic_v/2
meas tran az_fall when v(az)=$&half fall=2
let start = az_fall + 0.2e-6
let stop = az_fall + 10e-6

* Check that the hold covers the window and the test charge
meas tran az_late max v(az) from=$&start to=11.4e-6
meas tran arm_low min v(arm) from=$&start to=11.4e-6
let timing_ok = (stop lt 10.85e-6) & (az_late lt half) & (arm_low gt half)

* Measure the drift
meas tran node_start find v(node) at=$&start
meas tran node_stop find v(node) at=$&stop

* Measure the node step for the test charge
meas tran node_before avg v(node) from=10.8e-6 to=10.9e-6
meas tran node_low min v(node) from=10.9e-6 to=11.4e-6
let gain_v_e = (node_before - node_low)/1000

* Measure the node-side switch during the hold
let switch_vds = v(node) - v(middle)
let switch_vgs = v(az) - v(middle)
meas tran vds_v avg switch_vds from=$&start to=$&stop
meas tran vgs_v avg switch_vgs from=$&start to=$&stop

* Report drift as input charge, positive toward firing
if timing_ok
  let gain_uv_e = 1e6*gain_v_e
  let drift_signed_e = (node_start - node_stop)/gain_v_e
  let drift_e = abs(drift_signed_e)
  let drift_mv = 1000*(node_stop - node_start)
  let switch_vds_mv = 1000*vds_v
  let switch_vgs_mv = 1000*vgs_v
  echo "drift_e = $&drift_e"
  echo "drift_signed_e = $&drift_signed_e"
  echo "drift_mv = $&drift_mv"
  echo "gain_uv_e = $&gain_uv_e"
  echo "switch_vds_mv = $&switch_vds_mv"
  echo "switch_vgs_mv = $&switch_vgs_mv"
else
  echo "error: the hold does not cover the drift window and the test charge"
end
.endc
.end
