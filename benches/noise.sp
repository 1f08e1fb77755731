Channel input noise
.include "rig_core.spice"

* Code 0 puts the threshold well above 2000 e, so the comparator stays quiet during the gain step
.param code=0

* Use Sparse, because KLU breaks .noise
.options sparse

* A 2000 e hit at 3 us
xhit in 0 charge q=2000 t0=3u

* Input probe for .noise, open at DC
iprobe 0 in dc 0 ac 1

* Auto-zero strobes
* Each strobe is a DC source in series with a step that is zero at t=0. The transient starts
* in auto-zero, az falls at 1 us and arm rises 10 ns later. The DC sources alone set the
* operating point of each .noise state, and the control block alters them.
vaz_state az_state 0 {vddd}
vaz_step az_level az_state pwl(0 0 1u 0 1.0001u {-vddd})
xaz az_level az bench_d 0 strobe
varm_state arm_state 0 0
varm_step arm_level arm_state pwl(0 0 1.01u 0 1.0101u {vddd})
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

.save v(sf) v(node) v(az) v(arm)
.control
tran 1n 4u 0 5n

* Check the sequence
meas tran az_high find v(az) at=0.9u
meas tran az_low find v(az) at=2.9u
meas tran arm_low find v(arm) at=0.9u
meas tran arm_high find v(arm) at=2.9u

* Charge gains for 2000 e
meas tran sf_base find v(sf) at=2.95u
meas tran sf_low min v(sf) from=3u to=3.5u
meas tran node_base find v(node) at=2.95u
meas tran node_low min v(node) from=3u to=3.5u
let gain_sf_uv = (sf_base - sf_low) / 2000 / 1u
let gain_node_uv = (node_base - node_low) / 2000 / 1u
echo "gain_sf_uv = $&gain_sf_uv"
echo "gain_node_uv = $&gain_node_uv"
set high = "$&az_high"

* Drop the transient's save list, which would leave .noise with nothing to record
delete all

* Hold state, az low and arm high
alter vaz_state dc = 0
alter varm_state dc = $high
op
print v(az) v(arm) v(amp) v(sf) v(node) v(xpixel.xcomparator.first)
noise v(sf) iprobe dec 50 100 10g
let front_rms_uv = onoise_total / 1u
echo "front_rms_uv = $&front_rms_uv"
setplot previous
wrdata noise_front.txt onoise_spectrum

* Auto-zero state, az high and arm low, which the opening switch samples
alter vaz_state dc = $high
alter varm_state dc = 0
op
print v(az) v(arm) v(amp) v(sf) v(node) v(xpixel.xcomparator.first)
noise v(node) iprobe dec 50 100 10g
let node_rms_uv = onoise_total / 1u
echo "node_rms_uv = $&node_rms_uv"
setplot previous
wrdata noise_node.txt onoise_spectrum
.endc
.end
