Comparator, trim array and driver: auto-zero, threshold and hit
.param ileak=0
.param level=0.45
* 4 ke at the follower output: 7.7 uV/e at the node, attenuated by 0.57 from the follower
.param step4k={-4000*7.7e-6/0.57}
* Blocks on their own, from their schematics, since the cell list holds only the drawn core
.include "../cells/comparator.spice"
.include "../cells/trim_array.spice"
.include "../cells/driver.spice"
.include "detector.spice"
.include "bias_back.spice"
.include "references.spice"

* Feed the bias fixture and the strobe buffers from their own supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbench vbench 0 {vdd}
vstrobe vstrobe 0 {vddd}

* Derive the biases and references
xbias vbp_cmp vaz vbn_out vbench 0 bias_back
xvth vth 0 reference params: v={vth}
xvtrim vtrim 0 reference params: v={vtrim}

* Drive the follower output through 15 kOhm: code 0 ramp, code 16 ramp, 4 ke step
vlevel level 0 {level}
vsignal source level pwl(0 0 10.3u 0 13.8u -70m 13.9u 0 14.5u 0 17.0u -50m 17.1u 0
+ 17.5u 0 17.5001u {step4k} 18.0u {step4k} 18.0001u 0)
rsource source in 15k

* Strobe an auto-zero at 0.11 us and at 14.21 us, with arm low around each, then set code 16
vazpulse azsource 0 pwl(0 0 0.11u 0 0.1101u {vddd} 0.21u {vddd} 0.2101u 0
+ 14.21u 0 14.2101u {vddd} 14.31u {vddd} 14.3101u 0)
varmpulse armsource 0 pwl(0 0 0.22u 0 0.2201u {vddd} 14.2u {vddd} 14.2001u 0
+ 14.32u 0 14.3201u {vddd})
vtrim4 trim4source 0 pwl(0 0 14.0u 0 14.0001u {vddd})
xazstrobe azsource az vstrobe 0 strobe
xarmstrobe armsource arm vstrobe 0 strobe
xtrim4 trim4source trim4 vstrobe 0 strobe
xtrim3 0 trim3 vstrobe 0 strobe
xtrim2 0 trim2 vstrobe 0 strobe
xtrim1 0 trim1 vstrobe 0 strobe
xtrim0 0 trim0 vstrobe 0 strobe

* Connect the blocks, with an estimated wire load on the node
xcomparator in node first middle out az arm vth vaz vbp_cmp vdda vddd 0 comparator
xtrim node trim4 trim3 trim2 trim1 trim0 arm vtrim vddd 0 trim_array
xdriver out col arm vbn_out vddd 0 driver
cwire node 0 3f

* Start the node well below its trip point, as a large residual would leave it
* This also gives the floating node an operating point, which failed at slow_hot without it.
.ic v(node)=0.15

* Hold the column at 0.3 V
vcol col 0 0.3

.save i(vdda) i(vddd) v(vddd) v(node) v(vaz) v(source) v(level) i(vcol) v(vbp_cmp) v(vbn_out) v(out)
+ v(first) v(middle) v(xdriver.tail)
.control
set num_threads=1
tran 0.5n 18.2u 0 5n

* Measure the settling at the end of each auto-zero
meas tran node_end1 find v(node) at=0.2095u
meas tran node_prev1 find v(node) at=0.1995u
meas tran vaz1 find v(vaz) at=0.2095u
meas tran node_end2 find v(node) at=14.3095u
meas tran node_prev2 find v(node) at=14.2995u
meas tran vaz2 find v(vaz) at=14.3095u
meas tran node_start2 find v(node) at=14.2095u
let settle_start_mv = 1e3*(node_start2 - vaz2)
let settle_mv = 1e3*(node_end2 - vaz2)
let settle_last_uv = 1e6*(node_end2 - node_prev2)
meas tran node_start1 find v(node) at=0.1095u
let settle_first_start_mv = 1e3*(node_start1 - vaz1)
let settle_first_mv = 1e3*(node_end1 - vaz1)
let trip_mv = 1e3*node_end2
let vaz_mv = 1e3*vaz2
echo "settle_start_mv = $&settle_start_mv"
echo "settle_mv = $&settle_mv"
echo "settle_last10ns_uv = $&settle_last_uv"
echo "settle_first_start_mv = $&settle_first_start_mv"
echo "settle_first_mv = $&settle_first_mv"
echo "trip_mv = $&trip_mv"
echo "vaz_mv = $&vaz_mv"

* Measure the hold drift with no signal, 0.2 us to 10 us after az falls
meas tran node_early find v(node) at=0.41u
meas tran node_late find v(node) at=10.21u
let drift_uv = 1e6*(node_late - node_early)
let drift_e = (node_late - node_early)/7.7e-6
echo "drift_uv = $&drift_uv"
echo "drift_e = $&drift_e"

* Average the supply currents over one idle period, auto-zero included
meas tran analog_avg avg i(vdda) from=0.1u to=10.1u
meas tran switching_avg avg i(vddd) from=0.1u to=10.1u
let analog_ua = -1e6*analog_avg
let switching_ua = -1e6*switching_avg
echo "analog_ua = $&analog_ua"
echo "switching_ua = $&switching_ua"

* Measure the T-switch charge injection, from the end of auto-zero to just before arm rises
meas tran node_open2 find v(node) at=14.319u
let injection_mv = 1e3*(node_open2 - node_end2)
echo "injection_mv = $&injection_mv"

* Read the node-side switch and stage 1 at the end of the hold
meas tran middle_late find v(middle) at=10.21u
meas tran first_late find v(first) at=10.21u
let switch_vds_mv = 1e3*(node_late - middle_late)
let switch_vgs_mv = -1e3*middle_late
let stage1_out_mv = 1e3*first_late
echo "switch_vds_mv = $&switch_vds_mv"
echo "switch_vgs_mv = $&switch_vgs_mv"
echo "stage1_out_mv = $&stage1_out_mv"

* Read the biases during the hold
meas tran bias_p find v(vbp_cmp) at=5u
meas tran bias_out find v(vbn_out) at=5u
let vbp_cmp_mv = 1e3*bias_p
let vbn_out_mv = 1e3*bias_out
echo "vbp_cmp_mv = $&vbp_cmp_mv"
echo "vbn_out_mv = $&vbn_out_mv"

* Find the threshold at the follower output, code 0 then code 16
meas tran t_fire0 when i(vcol)=-2.5u fall=1 from=10.3u to=13.9u
meas tran v_fire0 find v(source) at=t_fire0
meas tran t_fire16 when i(vcol)=-2.5u fall=1 from=14.5u to=17.1u
meas tran v_fire16 find v(source) at=t_fire16
meas tran v_level find v(level) at=t_fire16
let threshold0_mv = 1e3*(v_level - v_fire0)
let threshold16_mv = 1e3*(v_level - v_fire16)
let step_mv = 1e3*(threshold0_mv - threshold16_mv)/16e3
echo "threshold0_mv = $&threshold0_mv"
echo "threshold16_mv = $&threshold16_mv"
echo "trim_step_uv = $&step_mv"

* Time the 4 ke step at code 16
meas tran t_hit when i(vcol)=-2.5u fall=1 from=17.5u to=18.0u
let delay_ns = 1e9*(t_hit - 17.5u)
meas tran i_hit find i(vcol) at=17.95u
let hit_ua = -1e6*i_hit
meas tran tail_hit find v(xdriver.tail) at=17.95u
let sink_vds_mv = 1e3*(0.3 - tail_hit)
echo "delay_ns = $&delay_ns"
echo "hit_ua = $&hit_ua"
echo "sink_vds_mv = $&sink_vds_mv"

* Check the column from arm falling to 200 ns after arm rises, past the driver's enable delay
meas tran col_az1 max i(vcol) from=0.1u to=0.42u
meas tran col_az1_min min i(vcol) from=0.1u to=0.42u
meas tran col_az2 max i(vcol) from=14.19u to=14.52u
meas tran col_az2_min min i(vcol) from=14.19u to=14.52u
meas tran col_az_charge integ i(vcol) from=14.19u to=14.52u
let col_az_na = 1e9*max(abs(col_az2_min), abs(col_az2))
let guard_col_na = 1e9*max(max(abs(col_az1_min), abs(col_az1)), max(abs(col_az2_min), abs(col_az2)))
let col_az_fc = 1e15*col_az_charge
echo "col_az_na = $&col_az_na"
echo "col_az_fc = $&col_az_fc"
echo "guard_col_na = $&guard_col_na"

* Read stage 2's output just before arm rises, after the T-switch has opened
meas tran out_end1 find v(out) at=0.2195u
meas tran out_end2 find v(out) at=14.3195u
let guard_out_mv = 1e3*min(out_end1, out_end2)
echo "guard_out_mv = $&guard_out_mv"

* Measure the guard margin, stage 2's trip point above stage 1's output just before arm rises
* The code 0 ramp moves stage 1's output slowly, so its level where stage 2's output falls
* through half of vddd is stage 2's trip point.
meas tran first_open1 find v(first) at=0.2195u
meas tran first_open2 find v(first) at=14.3195u
meas tran logic_v find v(vddd) at=0.1u
let half = logic_v/2
meas tran t_stage2 when v(out)=$&half fall=1 from=10.3u to=13.9u
meas tran first_stage2 find v(first) at=t_stage2
let guard_margin_mv = 1e3*(first_stage2 - max(first_open1, first_open2))
echo "guard_margin_mv = $&guard_margin_mv"
.endc
.end
