* Whole channel rig
.include rig_core.spice
.include sequencer.spice

.param search=0 code=0 injections=1 hold=1000 inject_at=1 again=1

* Start the floating comparator node near its trip point, so that the operating point converges
.ic v(node)=0.3

* Sequencer, and a tester's own injection strobe beside it
xsequencer hit arm az inj_logic trim4 trim3 trim2 trim1 trim0 done low high bench_d 0 sequencer
+ injections={injections} hold={hold} search={search} code={code} again={again}
vinject inject_level 0 pwl(0 0 {inject_at} 0 {inject_at+100p} {vddd} {inject_at+600n} {vddd} {inject_at+600.1n} 0)
xinject inj inj_logic inject_level bench_d 0 sg13g2_or2_1
