Channel input noise
.include "rig_core.spice"

* Code 0 puts the threshold well above the test charges, which stay linear at stage 1's output
.param code=0

* Use Sparse, because KLU breaks .noise
.options sparse

* Close stage 1 on the node at DC only
* The node floats between auto-zeros, so this bench-only path holds it at stage 1's trip point,
* where the decision is taken. Above a few kHz the inductor is open.
lbreak first node 1g

* Tie the node to stage 1's output for the first 0.5 us of the transient
* The node floats in the transient, and the first steps from the operating point moved it by up to
* 0.5 mV, enough to put stage 1 off its trip point and compress the test charges. The tie's source
* is 0 V at DC, so the switch is open for the operating points, .ac and .noise.
vtie tie 0 dc 0 pwl(0 1 0.5u 1 0.501u 0)
stie first node tie 0 tie
.model tie sw vt=0.5 vh=0 ron=1k roff=1e15

* Probes for .noise and .ac, open at DC: one at the input, one at stage 1's output
iprobe 0 in dc 0 ac 1
ifirst 0 first dc 0 ac 0

* Test charges of 20 e and 40 e in the hold
* Each moves stage 1's output by a few mV, well short of stage 2's trip point, whose Miller
* capacitance would compress a larger step. The control block repeats their sizes and times.
xsmall in 0 charge q=20 t0=1u
xlarge in 0 charge q=40 t0=4u

* Strobes, static in the hold state
* The control block alters the DC levels for the auto-zero state.
vaz_state az_level 0 0
xaz az_level az bench_d 0 strobe
varm_state arm_level 0 {vddd}
xarm arm_level arm bench_d 0 strobe

* Static trim code and injection
vtrim4 trim4_level 0 {vddd*(floor(code/16) - 2*floor(code/32))}
vtrim3 trim3_level 0 {vddd*(floor(code/8) - 2*floor(code/16))}
vtrim2 trim2_level 0 {vddd*(floor(code/4) - 2*floor(code/8))}
vtrim1 trim1_level 0 {vddd*(floor(code/2) - 2*floor(code/4))}
vtrim0 trim0_level 0 {vddd*(floor(code/1) - 2*floor(code/2))}
xtrim4 trim4_level trim4 bench_d 0 strobe
xtrim3 trim3_level trim3 bench_d 0 strobe
xtrim2 trim2_level trim2 bench_d 0 strobe
xtrim1 trim1_level trim1 bench_d 0 strobe
xtrim0 trim0_level trim0 bench_d 0 strobe
vinject inject_level 0 0
xinject inject_level inj bench_d 0 strobe

.control
set filetype=binary

* List the devices with their nets, by which the script finds the T-switch and the stages
listing expand > listing.txt

* Measure the charge gains in the hold
save v(first) v(node) v(sf) v(az) v(arm)
tran 1n 7u 0 5n
meas tran az_v find v(az) at=0.5u
meas tran arm_v find v(arm) at=0.5u
meas tran first_base1 find v(first) at=0.95u
meas tran first_peak1 max v(first) from=1u to=3.5u
meas tran first_base2 find v(first) at=3.95u
meas tran first_peak2 max v(first) from=4u to=6.5u
meas tran node_base find v(node) at=3.95u
meas tran node_low min v(node) from=4u to=6.5u
meas tran sf_base find v(sf) at=3.95u
meas tran sf_low min v(sf) from=4u to=6.5u
let gain_small_uv = (first_peak1 - first_base1) / 20 / 1u
let gain_first_uv = (first_peak2 - first_base2) / 40 / 1u
let gain_node_uv = (node_base - node_low) / 40 / 1u
let gain_sf_uv = (sf_base - sf_low) / 40 / 1u
echo "hold_az_v = $&az_v"
echo "hold_arm_v = $&arm_v"
echo "gain_small_uv = $&gain_small_uv"
echo "gain_first_uv = $&gain_first_uv"
echo "gain_node_uv = $&gain_node_uv"
echo "gain_sf_uv = $&gain_sf_uv"
set high = "$&arm_v"
delete all

* Hold state: responses to the input and to stage 1's output, then the noise at stage 1's output
op
let trip_v = v(first)
echo "trip_v = $&trip_v"
ac dec 50 100 10g
write ac_hold_input.raw v(first) v(node) v(sf)
alter iprobe ac = 0
alter ifirst ac = 1
ac dec 50 100 10g
write ac_hold_first.raw v(first) v(node) v(sf)
alter iprobe ac = 1
alter ifirst ac = 0
noise v(first) iprobe dec 50 100 10g 1
setplot previous
write noise_hold.raw

* Auto-zero state, az high and arm low: the same responses, and the noise on the node
alter vaz_state dc = $high
alter varm_state dc = 0
op
let az_first_v = v(first)
let az_node_v = v(node)
echo "az_first_v = $&az_first_v"
echo "az_node_v = $&az_node_v"
ac dec 50 100 10g
write ac_az_input.raw v(first) v(node) v(sf)
alter iprobe ac = 0
alter ifirst ac = 1
ac dec 50 100 10g
write ac_az_first.raw v(first) v(node) v(sf)
alter iprobe ac = 1
alter ifirst ac = 0
noise v(node) iprobe dec 50 100 10g 1
setplot previous
write noise_az.raw
.endc
.end
