# filterless_hitpixel

filterless_hitpixel is one hybrid-pixel readout channel on IHP SG13G2 sg13_lv devices, for a silicon
PIN detector that collects holes. The charge amplifier integrates the detector charge on a 10 fF
feedback capacitor, and there is no shaper. A source follower feeds an AC-coupled comparator that is
auto-zeroed at the start of every hold, so the comparator offset and the baseline shift caused by
detector leakage are both stored on the coupling capacitor and cancelled. The threshold is a charge
step on a small capacitor, trimmed per pixel by a 5-bit binary capacitor array to 2000 e. A hit
leaves the pixel as a 5 uA current on a 4 pF column line, and a common-gate converter at the column
end turns it into a logic hit. The trim logic (SystemVerilog) sequences the auto-zero, injects test
charge and binary-searches the trim code.

```
            vcal  inj                             vth arm  vtrim trim[4:0]
              |    |                                |   |     |     |
           [inject]                              [threshold + trim array]
              | Cinj 10 fF                          | CTH      | 31 Cu
  detector ---+--- in --[charge_amp]-- amp --[follower]-- sf -- CAC --+-- node --[stage 1]-- first --[stage 2]--[NOR, arm]--[driver]== col ==> [column_converter] --> hit
  100 fF, ileak    |    CF 10 fF     |                                |  T-switch az: node - middle - first, middle held at vaz              4 pF
                   +--[feedback]-- lift --[83 kOhm]-- amp                 lift sits 0.1 V above amp
  pixel_core, drawn: charge_amp, follower, comparator, trim_array, driver              column end: column_converter, schematic
```

The feedback returns from a node 0.1 V above the amplifier output, fed by a copy of the source
current through an rppd resistor, so that the input device and its cascode share the input's Vsg
plus 0.1 V. A clamp on the follower output, gated by vfb, keeps a hit far above range from pulling
the comparator node below vss. The pixel core is drawn in Magic (48.95 um by 47.95 um), with CAC, CTH and the trim
weights as one common-centroid array of unit capacitors under one node plate.

![pixel core](doc/pixel_core.png)

## Ports

| Port | Direction | Meaning |
|---|---|---|
| in | in | detector electrode (bump) |
| col | out | column line, sinks 5 uA while hit |
| az, arm, inj | in | auto-zero strobe, threshold step and output enable, test injection strobe (vddd levels) |
| trim4 to trim0 | in | trim code, static (vddd levels) |
| vcal, vth, vtrim, vaz | in | injection level, threshold step level, trim step level, T-switch hold level |
| vfb, vcasp, vbn_csa, vbn_sf, vbp_cmp, vbn_out | in | bias lines from the periphery |
| vdda, vddd, vss | supply | analog and switching supplies, ground |
| amp, sf, node, first, middle | test | amplifier output, follower output, comparator node, stage 1 output, T-switch middle |

The column converter has col, hit, vcg, vbn_col, vbp_col, vddc and vss.

## Results

Every figure below comes from `signoff run signoff/hitpixel.toml`, as `.ci/run` called it on a clean
clone of commit f298466 (SIGNOFF PASS), at the corners typical, slow_cold, slow_hot, fast_cold and fast_hot, at a detector leakage of
0 and 1.2 nA where the row asks for it. Benches that place the whole pixel core simulate it from its
extracted layout (capacitance only), with the column converter from its schematic. The comparator
bench behind the two arm-rise rows places the comparator, trim array and driver schematics on their
own. The worst figure and its corner are given.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| Input noise at 100 fF and 1.2 nA (.noise estimate) | at most 200 e | 163.3 e | slow_hot | extracted core |
| Threshold after trim | 1850 to 2150 e | 1939 e (range 1939 to 1995 e) | slow_cold, 1.2 nA | extracted core |
| Threshold after trim, 10 mismatch samples | 1850 to 2150 e | 1950 e (range 1950 to 2001 e) | typical, 1.2 nA | extracted core |
| Untrimmed threshold sigma, 10 samples | reported | 34.7 e | typical, 1.2 nA | extracted core |
| Threshold mismatch sigma after trim, 10,000 pixels | at most 80 e | 40.5 e | slow_hot | model |
| Model against transistors, trimmed threshold | at most 60 e | 23.6 e (range 9.4 to 23.6 e) | typical | model and extracted core |
| Untrimmed threshold sigma, 10,000 pixels | reported | 23.2 to 33.1 e | all corners | model |
| Time walk from 4 ke to 25 ke | at most 100 ns | 25.8 ns | slow_hot, 0 nA | extracted core |
| Delay from a 25 ke hit to the column hit | at most 100 ns | 44.2 ns | slow_hot, 1.2 nA | extracted core |
| Threshold drift over a 10 us hold at 85 C | at most 100 e | 19.2 e | fast_hot, 1.2 nA | extracted core |
| Pixel power | at most 32 uW | 23.4 uW | typical | extracted core |
| Column converter power | reported | 45 to 58 uW | all corners | schematic |
| Hits counted wrong, whole channel | 0 | 0 | all corners | extracted core |
| Charge amplifier phase margin | at least 60 deg | 71.0 deg | fast_cold, 0 nA | extracted core |
| Start-up to a baseline settled within 1 mV | at most 20 us | 7.1 us | slow_cold, 1.2 nA | extracted core |
| Least Vds - Vdsat of the saturated devices (own row) | at least 50 mV | 55.2 mV (input device) | fast_cold, 0 nA | extracted core |
| Column current at arm rise, 10 samples (own row) | at most 250 nA | 129 nA | fast_cold, 1.08 V | schematic (comparator, trim array, driver) |
| Stage 2 trip margin at arm rise, 10 samples (own row) | at least 10 mV | 19.3 mV | fast_cold, 1.08 V | schematic (comparator, trim array, driver) |
| Pixel core alone, hits counted wrong (pixel_core configuration) | 0 | 0 | all corners | extracted core |
| Trim logic bench against the model, failures | 0 | 0 | Icarus | model |
| Trim logic outputs unknown after reset | 0 | 0 | Icarus | RTL |
| Trim logic routed, violations | 0 | 0 | stock OpenROAD flow | routed layout |
| Trim logic setup slack, slow and fast, 5 % derate | at least 0 ns | 1.708 and 1.884 ns | 1.08 V 125 C, 1.32 V -40 C | routed layout |
| Trim logic hold slack, slow and fast, 5 % derate | at least 0 ns | 0.302 and 0.091 ns | 1.08 V 125 C, 1.32 V -40 C | routed layout |

`signoff run signoff/pixel_core.toml` in the same CI run gives zero DRC errors and an LVS match for
the drawn core (2351 um2), and its planted layout fault is caught by LVS. The planted circuit faults
are caught by the drift row (the T-switch's middle held at vss) and by the model's agreement (the
largest trim weight on bit 3's plate), and the planted logic fault (a step that fires only on more
than half of its injections) by the trim logic bench.

`make trim-range` records the untrimmed threshold at code 0, Q(0), and the trim step outside CI
(run on commit 57e4c71). On the extracted core Q(0) lies between 2669 e (fast_cold, 1.2 nA) and
3598 e (slow_hot, 0 nA), and the step between 58 and 76 e (65 e at typical, 1.2 nA). With the
untrimmed sigma above, every corner still trims: Q(0) less 4 sigma stays above 2000 e, and Q(31)
plus 4 sigma below it. The column moves
by 6.1 to 8.4 mV on a hit.

The noise row is met with 37 e to spare. A design target of 150 e at its worst corner was not
reached: six attempts are recorded in the design notes (Noise at the worst corner), and the floor
is the feedback PMOS with the leakage's own shot noise. The noise goal of 100 e (stretch row) is
not met. `signoff/pending` holds no open item.

The datasheet (`doc/datasheet.rst`) gives the operating sequence, the tester's trim procedure, the
threshold model and its parameters, the trim logic's figures and the main curves.

## Operation

Every hold starts with an auto-zero. arm falls first and disables the driver, az is high for 100 ns
10 ns later, and arm rises 10 ns after az falls. The pixel is then live for one hold (10 us
nominal). The trim logic defers an auto-zero until the hit line has been idle for 1 us, because an
auto-zero taken while the charge amplifier still recovers from a large hit (2.3 to 3.6 us for 25 ke
at 1.2 nA) would raise the threshold for the whole next hold. Once the line has been idle, arm stays
high for a quiet window of 150 ns, long enough for a charge that came just before to reach the
synchronised hit line, and a hit in the window restarts the deferral. If the hit line is still busy
one hold later, the logic drops arm for 3 us and auto-zeroes regardless, so a hit line stuck high
clears. After reset the logic runs a priming auto-zero, a pause of 300 ns with arm high and a second
auto-zero, because the first auto-zero starts 50 mV from the trip point and leaves a residual. arm
rises for the first hold, or 300 ns before the search's first injection, on the 54th clock edge
after reset falls. The datasheet gives the sequence in full.

The benches run with vth = 0.69 V, vtrim = 32 mV and a nominal vcal of 32 mV, set once in
`benches/references.spice` and fed through 2 kOhm sources. Each bias line comes from a
diode-connected replica of the device that it biases (`benches/bias_*.spice`); the lines of the
amplifier's source, the follower and the feedback device are masters of several units, as at a
column periphery. Before a search, vcal is scaled so that one injection equals a 2000 e detector
charge, as a tester does with a known source line.

## Trim logic bench

The trim logic's bench runs the search in Icarus on pixels drawn from the model's population at all
five corners. A behavioural pixel answers each injection with a hit when its injected charge plus a
noise sample exceeds its threshold at the code that the logic sets. The noise samples are drawn in
Python, so the hit follows the model's s-curve. Each code found must equal the code that the model's
own search finds on the same noise samples. It must also be the code that fires half the time at the
pixel's injected charge, or a code one away where the s-curve leaves that decision open for the
injections of a step (the rule and its bound are in `benches/trim_logic.py`). A few pixels of each
corner are searched with one to four injections a step, where a single hit decides a step, and are
held to the model's search alone. Two pixels of each hot corner are then left live through the
longest hold while their thresholds drift down at the drift limit until the hit line sticks, and the
forced auto-zero must come within the deferral time-out and clear the line. An injection before the
two auto-zeros that follow reset counts as a sequence error. A reset test drives every input unknown
before and during reset and counts unknown outputs at every clock edge.

The CI run behind the results table gave these figures (Icarus around the model, with the model's
parameters of the five corners).

| Figure | Value |
|---|---|
| Failures (row logic_bench) | 0 |
| Unknown outputs after reset (row logic_reset) | 0 in 31022 samples |
| Pixels at 128 injections a step | 102, 85 on the half code and 17 one away |
| Pixels at 1 to 4 injections a step | 40, each on the model's code |
| Hit line stuck at slow_hot and fast_hot | 4 cases, stuck 192 to 200 us after arm rose, auto-zero 1313.7 us after it, line low after it |

The planted logic fault, a step that fires only when more than half of its injections hit, is
caught by this bench in the same CI run.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the build machine and is not
part of this repository. It runs every bench of `signoff/hitpixel.toml` at the corners of the
specification, holds each figure to its limit, and ends with one verdict line. Only SIGNOFF PASS is
signed off. While items stand in `signoff/pending`, a clean run ends SIGNOFF OPEN.

`signoff/hitpixel.toml` simulates the pixel core from its extracted layout and the column converter
from its schematic. `signoff/pixel_core.toml` checks the drawn core alone: DRC in the kit's KLayout
deck, LVS against `cells/`, and one row on the core's own bench.

## Use

You need ngspice 45 with its XSPICE and Icarus co-simulation libraries, Icarus Verilog, Magic 8.3,
KLayout (the `klayout` program, which adds the resistor's EXTBlock layer and the fill exclusion to
the drawn core and runs in `make test`), the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with venv. The Python
packages (numpy, scipy, pytest, matplotlib) are installed into `build/venv` by the Makefile. The
layout picture needs KLayout's Python module, in the Python that `PYTHON_EXE` names.

Draw the pixel core (`build/layout/pixel_core.gds`) and check it:

    make layout
    signoff run signoff/pixel_core.toml --only drc,lvs

`make picture` redraws `doc/pixel_core.png` from the last layout.

Run the whole channel at the typical corner (calibration, trim search, hits at the found code,
timing and column swing, and at 1.2 nA the hit sequences at the auto-zero and of 100 ke):

    make channel

Run the trim logic through the stock OpenROAD flow and time it at the slow and fast corners:

    make flow

This needs OpenROAD, Yosys and OpenROAD-flow-scripts, whose flow folder `FLOW_HOME` names. The work
folder is `build/flow`, emptied at every run. `NUM_CORES` sets the cores that the flow uses (four
at most by default).

Run the tests (Python measurement code and the trim logic's Icarus bench of cases):

    make test

Build the trim logic's Icarus benches and run its bench around the model, which reads the model's
parameters of the five corners from `model/parameters/`:

    make logic
    signoff sim signoff/hitpixel.toml trim_logic

`make signoff` runs the whole sign-off of both configurations. The whole of `.ci/run` took 16
minutes 50 s on 8 cores on a clean clone of commit d3e273b, within the 30 minutes that CI aims at.
CI runs `.ci/run`, which installs its packages, builds (the trim logic and the drawn core), runs
`make test` and `signoff run` on every configuration in `signoff/`.

`make model-parameters` runs the model bench at the five corners and writes the model's parameters
to `model/parameters/`. `make trim-range` runs the trim bench with the ends of the trim range, codes
0 and 31, at every corner and leakage. `make model-records` writes the model's long records to
`doc/model_records.rst`, and `make plots` redraws the datasheet's plots.

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges
(fast and hot at low supply, passives against transistors), outside CI; `doc/crossings.rst` records
the results.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: charge_amp, follower, comparator, trim_array, driver, column_converter, and pixel_core (hierarchy) |
| benches/ | ngspice decks and fixtures (detector, bias replicas, the channel rigs and the sequencer), and the bench scripts that drive them (model bench and its step error bench, noise estimate, hit counting and hit sequences, trim bench, loop gain, headroom, the node's coupling to the strobes, trim logic bench, delay sweep, plots) |
| rtl/, tb/ | trim logic and its Icarus benches (cases, the bench around the model, the reset test) |
| flow/ | the trim logic's configuration and constraints for the stock OpenROAD flow, and the script that runs and times it |
| layout/ | Magic Tcl script of the pixel core with its placement and wiring as values, the resistor's EXTBlock step and the fill exclusion (KLayout), the XOR check and the picture script |
| tests/ | pytest tests of the bench scripts and of the layout's KLayout steps; tests/faults holds the planted faults |
| crossings/ | the crossing corners and the script behind `make crossings` |
| signoff/ | the sign-off configurations of the channel and the drawn core, the locked limits and the list of open items |
| model/ | the threshold model (pixel.py), the s-curve fitter, the model's long records and plots, and its parameters at the five corners (generated by `make model-parameters`) |
| doc/ | datasheet and its plots, model records, design review, design notes, layout guide and its picture, crossings |
