Column converter step response
.param ileak=0
.include "detector.spice"
.include "bias_column.spice"

* Supplies, the converter metered on its own
vconverter vddc 0 {vddd}
vbias vddb 0 {vddd}
vlogic vddl 0 {vddd}

* Converter and 4 pF column
xbias vcg vbn_col vbp_col vddb 0 bias_column
xconverter col hit vcg vbn_col vbp_col vddc 0 column_converter
xcol col 0 cparasitic c=4p
chit hit 0 5f

* Stand-in pixel driver, 5 uA while strobed
vstrobe_in strobe_in 0 pulse(0 {vddd} 0.5u 100p 100p 300n 1u 2)
xstrobe strobe_in strobe vddl 0 strobe
xswitch tail strobe col 0 sg13_lv_nmos w=0.5u l=0.13u
xdriver tail vbn_out 0 0 sg13_lv_nmos w=1u l=1u
idriver vddb vbn_out 5u
xdriver_replica vbn_out vbn_out 0 0 sg13_lv_nmos w=1u l=1u

.control
save v(col) v(hit) v(strobe) v(vddl) v(xconverter.drain) v(xconverter.reference) i(vconverter)
tran 0.1n 2.4u
meas tran logic_v avg v(vddl) from=0 to=0.1u
let half = logic_v/2

* Measure the first hit
meas tran col_idle avg v(col) from=0.3u to=0.5u
meas tran col_hit avg v(col) from=0.7u to=0.8u
meas tran drain_idle avg v(xconverter.drain) from=0.3u to=0.5u
meas tran drain_hit avg v(xconverter.drain) from=0.7u to=0.8u
meas tran reference_idle avg v(xconverter.reference) from=0.3u to=0.5u
meas tran delay_s trig v(strobe) val=$&half rise=1 targ v(hit) val=$&half rise=1
meas tran release_s trig v(strobe) val=$&half fall=1 targ v(hit) val=$&half fall=1
meas tran idle_a avg i(vconverter) from=0.3u to=0.5u
meas tran busy_a avg i(vconverter) from=0.7u to=0.8u

* Count hits over both strobes
let high = v(hit) gt half
let count = length(high)
let edges = high[1,count-1] - high[0,count-2]
let rises = mean(edges gt 0.5)*(count-1)

let swing_mv = 1000*(col_idle - col_hit)
let delay_ns = 1e9*delay_s
let release_ns = 1e9*release_s
let supply_ua = -1e6*idle_a
let supply_hit_ua = -1e6*busy_a
let col_mv = 1000*col_idle
echo "swing_mv = $&swing_mv"
echo "delay_ns = $&delay_ns"
echo "release_ns = $&release_ns"
echo "hits = $&rises"
echo "supply_ua = $&supply_ua"
echo "supply_hit_ua = $&supply_hit_ua"
echo "col_mv = $&col_mv"

* Report headroom of the common-gate device
let cg_vds_mv = 1000*(drain_hit - col_hit)
let load_vsd_mv = 1000*(logic_v - drain_hit)
echo "cg_vds_mv = $&cg_vds_mv"
echo "load_vsd_mv = $&load_vsd_mv"
let reference_vds_mv = 1000*reference_idle
echo "reference_vds_mv = $&reference_vds_mv"
.endc
.end
