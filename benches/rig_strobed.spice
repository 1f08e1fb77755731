* Whole channel rig with bench strobes in place of the sequencer
.include rig_core.spice

.param code=0 inject_at=1

* Start the floating comparator node near its trip point, so that the operating point converges
.ic v(node)=0.3

* Two auto-zeros, then armed for the rest of the run
* The first starts from the operating point's node level and leaves a residual that periodic
* operation doesn't have, so the measured cycle is the second.
vaz_wave az_level 0 pwl(0 0 50n 0 50.1n {vddd} 150n {vddd} 150.1n 0 1010n 0 1010.1n {vddd} 1110n {vddd} 1110.1n 0)
xaz az_level az bench_d 0 strobe
varm_wave arm_level 0 pwl(0 0 160n 0 160.1n {vddd} 1000n {vddd} 1000.1n 0 1120n 0 1120.1n {vddd})
xarm arm_level arm bench_d 0 strobe

* Static trim code, and a tester's injection strobe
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
vinject inject_level 0 pwl(0 0 {inject_at} 0 {inject_at+100p} {vddd} {inject_at+600n} {vddd} {inject_at+600.1n} 0)
xinject inject_level inj bench_d 0 strobe
