Trim sequencer smoke test
.param ileak=0
.param fire=13
.include "sequencer.spice"

vlogic vddl 0 {vddd}

* Sequencer with a short hold
xsequencer hit arm az inj trim4 trim3 trim2 trim1 trim0 done low high vddl 0 sequencer
+ injections=1 hold=100 search=1 code=0

* Stand-in pixel, firing on inj at codes from fire upward
bpixel pixel_level 0 v={(v(inj) > vddd/2 && (16*(v(trim4) > vddd/2) + 8*(v(trim3) > vddd/2) + 4*(v(trim2) > vddd/2) + 2*(v(trim1) > vddd/2) + (v(trim0) > vddd/2)) > fire - 0.5) ? vddd : 0}
rpixel pixel_level pixel_slow 10k
cpixel pixel_slow 0 2p
xhit hit pixel_slow vddl 0 sg13g2_buf_2

.control
save v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(done) v(low) v(high) v(vddl)
tran 1n 16u

* Decode the search result
meas tran code_v4 find v(trim4) at=15.9u
meas tran code_v3 find v(trim3) at=15.9u
meas tran code_v2 find v(trim2) at=15.9u
meas tran code_v1 find v(trim1) at=15.9u
meas tran code_v0 find v(trim0) at=15.9u
meas tran done_v find v(done) at=15.9u
meas tran low_v find v(low) at=15.9u
meas tran high_v find v(high) at=15.9u
meas tran logic_v find v(vddl) at=15.9u
let half = logic_v/2
let code = 16*(code_v4 gt half) + 8*(code_v3 gt half) + 4*(code_v2 gt half) + 2*(code_v1 gt half) + (code_v0 gt half)
let done_flag = done_v gt half
let low_flag = low_v gt half
let high_flag = high_v gt half
echo "code = $&code"
echo "done = $&done_flag"
echo "low = $&low_flag"
echo "high = $&high_flag"
.endc
.end
