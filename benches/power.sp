Pixel and column converter power
.param ileak=0
.include "rig.spice"
.param search=0 code=16 hold=1000

.control
save v(az) v(vdda) v(vddd) v(vddc) i(vpixel_analog) i(vpixel_digital) i(vconverter)
tran 1n 20.6u 0 5n

* Take the second auto-zero period, clear of the start
meas tran logic_v find v(vddd) at=0.1u
let half = logic_v/2
meas tran period_start when v(az)=$&half rise=2
meas tran period_stop when v(az)=$&half rise=3

* Average the power drawn from each supply
let analog_w = -v(vdda)*i(vpixel_analog)
let digital_w = -v(vddd)*i(vpixel_digital)
let converter_w = -v(vddc)*i(vconverter)
meas tran analog_avg avg analog_w from=$&period_start to=$&period_stop
meas tran digital_avg avg digital_w from=$&period_start to=$&period_stop
meas tran converter_avg avg converter_w from=$&period_start to=$&period_stop

let period_us = 1e6*(period_stop - period_start)
let pixel_analog_uw = 1e6*analog_avg
let pixel_digital_uw = 1e6*digital_avg
let pixel_uw = pixel_analog_uw + pixel_digital_uw
let column_uw = 1e6*converter_avg
echo "pixel_uw = $&pixel_uw"
echo "pixel_analog_uw = $&pixel_analog_uw"
echo "pixel_digital_uw = $&pixel_digital_uw"
echo "column_uw = $&column_uw"
echo "period_us = $&period_us"
.endc
.end
