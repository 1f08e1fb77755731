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
            vcal  inj                          vth arm  vtrim trim[4:0]
              |    |                             |   |     |     |
           [inject]                           [threshold + trim array]
              | Cinj                             | CTH      | 31 Cu
  detector ---+--- in --[charge_amp]-- amp --[follower]-- sf -- CAC --+-- node --[stage 1]--[stage 2]--[NOR, arm]--[driver]== col ==> [column_converter] --> hit
  100 fF, ileak        |  CF 10 fF   |                                |  T-switch az (node to stage 1, middle held at vaz)       4 pF
                       +-[feedback]--+
  pixel_core: charge_amp, follower, comparator, trim_array, driver          column end: column_converter
```

## Results

Every figure below comes from `signoff run signoff/hitpixel.toml`, as `.ci/run` calls it, on the
schematic (estimated wire loads, junction areas from the kit) at the corners typical, slow_cold,
slow_hot, fast_cold and fast_hot, at a detector leakage of 0 and 1.2 nA where the row asks for it.
That run came before the pixel core was drawn. The configuration now simulates the extracted core,
and the runs made on it so far are listed in `doc/layout.rst`. The worst figure and its corner are
given.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Input noise at 100 fF and 1.2 nA (.noise estimate) | at most 200 e | 193 e | slow_hot |
| Threshold after trim | 1850 to 2150 e | 1945 e (range 1945 to 2006 e) | fast_cold, 0 nA |
| Threshold after trim, 10 mismatch samples | 1850 to 2150 e | 1950 e (range 1950 to 2006 e) | typical |
| Untrimmed threshold sigma, 10 samples | reported | 67 e | typical |
| Time walk from 4 ke to 25 ke | at most 100 ns | 10.1 ns | slow_hot |
| Delay from a 25 ke hit to the column hit | at most 100 ns | 28.1 ns | slow_hot |
| Threshold drift over a 10 us hold at 85 C | at most 100 e | 3.3 e | fast_hot |
| Pixel power | at most 32 uW | 22.4 uW | typical |
| Column converter power | reported | 42 to 53 uW | all corners |
| Hits counted wrong, whole channel | 0 | 0 | all corners |
| Charge amplifier phase margin | at least 60 deg | 87.5 deg | fast_cold |
| Start-up to a baseline settled within 1 mV | at most 20 us | 14.1 us | slow_cold |

The trim bench also prints the untrimmed threshold at code 0, Q(0), and the trim step. Q(0) lies
between 2315 e (fast_cold) and 3384 e (slow_hot), and the step between 52 and 68 e (59 e at typical),
so every corner trims with the untrimmed sigma above. The column moves by 6.5 to 9.0 mV on a hit.
The noise goal of 100 e is not met (stretch row). The Python model, the trim logic's bench against
the model and its flow and the planted faults other than the layout's are not built yet, and their
rows stand in `signoff/pending`. The layout fault (`tests/faults/centre_unit_to_cac.patch`) gives
the unit array's centre cell to CAC instead of trim weight 0, and `signoff/pixel_core.toml` holds
that LVS catches it.

## Operation

Every hold starts with an auto-zero. arm falls first and disables the driver, az is high for 100 ns
10 ns later, and arm rises 10 ns after az falls. The pixel is then live for one hold (10 us
nominal). The trim logic defers an auto-zero until the hit line has been idle for 1 us, because an
auto-zero taken while the charge amplifier still recovers from a large hit (about 3 us for 25 ke at
1.2 nA) would raise the threshold for the whole next hold. If the hit line is still busy one hold
later, the logic drops arm for 3 us and auto-zeroes regardless, so a hit line stuck high clears.

The benches run with vth = 0.75 V and vtrim = 31 mV through 2 kOhm sources, and each bias line from
a diode-connected replica of the device that it biases (`benches/bias_*.spice`). Before a search,
vcal is scaled so that one injection equals a 2000 e detector charge, as a tester does with a known
source line.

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
KLayout (the `klayout` program, which adds the resistor's EXTBlock layer to the drawn core and runs
in `make test`), the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3 with venv. The Python
packages (numpy, scipy, pytest, matplotlib) are installed into `build/venv` by the Makefile. The
layout picture needs KLayout's Python module, in the Python that `PYTHON_EXE` names.

Draw the pixel core (`build/layout/pixel_core.gds`) and check it:

    make layout
    signoff run signoff/pixel_core.toml --only drc,lvs

`make picture` redraws `doc/pixel_core.png` from the last layout.

Run the whole channel at the typical corner (trim search, hits, timing and column swing):

    make channel

Run the tests (Python measurement code and the trim logic's Icarus bench):

    make test

`make signoff` runs the whole sign-off, which takes about 10 minutes on 8 cores. CI runs
`.ci/run`, which installs its packages, builds, runs `make test` and `signoff run`.

## Files

| Folder | Contents |
|---|---|
| cells/ | one subcircuit a file: charge_amp, follower, comparator, trim_array, driver, column_converter, and pixel_core (hierarchy) |
| benches/ | ngspice decks and fixtures: detector, bias replicas, the channel rig and the sequencer |
| rtl/, tb/ | trim logic and its Icarus bench |
| layout/ | Magic Tcl script of the pixel core, its placement and routing procedures, the resistor's EXTBlock step (KLayout) and the picture script |
| model/ | measurement code of the benches (noise integration, hit counting, trim bench) |
| tests/ | pytest tests of model/ |
| signoff/ | the sign-off configurations of the channel and the drawn core, the locked limits and the list of open items |
| doc/ | design review, design notes, layout guide and its picture |
