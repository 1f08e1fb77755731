filterless_hitpixel datasheet
=============================

filterless_hitpixel is one readout channel of a hybrid-pixel chip for a silicon PIN detector that
collects holes, built on IHP SG13G2 sg13_lv devices. The charge amplifier integrates the detector
charge on a 10 fF feedback capacitor with no shaper after it. A source follower drives an
AC-coupled comparator of two inverting stages, which is auto-zeroed at the start of every hold, so
the comparator's offset and the baseline shift that detector leakage causes are stored on the
coupling capacitor and cancelled. The threshold is a charge step on a small capacitor, trimmed for
each pixel by a 5-bit binary capacitor array to 2000 e. A hit leaves the pixel as a 5 uA current
on the column line, and a common-gate converter at the column end turns it into a logic hit. The
trim logic sequences the auto-zero, injects test charge and searches the trim code.

::

              vcal  inj                              vth arm  vtrim trim[4:0]
                |    |                                 |   |     |     |
             [inject]                               [threshold + trim array]
                | Cinj 10 fF                           | CTH 2 Cu  | 31 Cu
    detector ---+--- in --[charge_amp]-- amp --[follower]-- sf -- CAC --+-- node --[stage 1]-- first --[stage 2]--[NOR, arm]--[driver]== col ==> [column_converter] --> hit
    100 fF, ileak    |    CF 10 fF     |                                |  T-switch on az: node - middle - first, middle held at vaz                4 pF
                     +--[feedback]-- lift --[83 kOhm]-- amp
    pixel_core (drawn, 48.95 um x 47.95 um)                                         column end (schematic)

.. image:: pixel_core.png
   :alt: The drawn pixel core

Ports
-----

The pixel core is the drawn cell (``cells/pixel_core.spice``, ``layout/pixel_core.tcl``).

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - in
     - in
     - detector electrode (bump)
   * - col
     - out
     - column line; sinks 5 uA while the pixel reports a hit
   * - az
     - in
     - auto-zero strobe, 100 ns, vddd levels
   * - arm
     - in
     - threshold step and output enable, vddd levels
   * - inj
     - in
     - test injection strobe, vddd levels
   * - trim4 to trim0
     - in
     - trim code, static, vddd levels
   * - vcal
     - in
     - injection level (calibrated, 28 to 33 mV)
   * - vth, vtrim
     - in
     - threshold step level (0.69 V) and trim step level (32 mV)
   * - vaz
     - in
     - level of the T-switch's middle node in the hold, from the stage 1 replica
   * - vfb, vcasp, vbn_csa, vbn_sf, vbp_cmp, vbn_out
     - in
     - bias lines from the periphery's replicas
   * - vdda, vddd, vss
     - supply
     - analog supply, switching supply, ground
   * - amp, sf, node, first, middle
     - test
     - amplifier output, follower output, comparator node, stage 1 output, T-switch middle

The column converter (``cells/column_converter.spice``) sits at the column's end and stays a
schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - col
     - in
     - column line, held near its common-gate level
   * - hit
     - out
     - logic hit on vddc levels
   * - vcg
     - in
     - common-gate bias, decoupled inside by 0.94 pF
   * - vbn_col, vbp_col
     - in
     - bias lines of the column sink and its reference (vbn_col), and of the output stage's load
       (vbp_col)
   * - vddc, vss
     - supply
     - converter supply (the digital level), ground

The trim logic (``rtl/trim_search.sv``) runs on a 100 MHz clock.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - clk, reset
     - in
     - clock and asynchronous reset
   * - hit
     - in
     - the converter's hit, synchronised inside
   * - search, code_in[4:0]
     - in
     - search mode, or the code to load when search is low
   * - injections[7:0]
     - in
     - injections a search step (0 counts as 1)
   * - hold[15:0]
     - in
     - hold between auto-zeros, in clock cycles
   * - arm, az, inj, trim[4:0]
     - out
     - the pixel's strobes and trim code
   * - done, low, high
     - out
     - search finished, code 0 already fired, no code fired

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Range
   * - vdda, vddd, vddc
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Detector
     - 100 fF, 0 to 1.2 nA of leakage, holes
   * - Column load
     - 4 pF
   * - Hold between auto-zeros
     - 10 us nominal (hold = 1000 cycles)
   * - Trim logic clock
     - 100 MHz

The benches derive every bias line from a diode-connected replica of the device that it biases,
and feed the references through 2 kOhm sources. The corners of the specification are typical
(tt, 1.20 V, 27 C), slow_cold and slow_hot (ss, 1.08 V, -40 and 85 C) and fast_cold and fast_hot
(ff, 1.32 V, -40 and 85 C).

Operating sequence
------------------

Every hold starts with an auto-zero, which the trim logic runs.

.. list-table::
   :header-rows: 1
   :widths: 8 16 76

   * - Step
     - Time
     - Action
   * - 1
     - t0
     - arm falls. The driver is disabled first, then CTH and the set trim weights return.
   * - 2
     - t0 + 10 ns
     - az rises. Stage 1 is closed in unity feedback through the T-switch.
   * - 3
     - t0 + 110 ns
     - az falls. The follower level less stage 1's trip point is stored on CAC, and the T-switch's
       middle is held at vaz.
   * - 4
     - t0 + 120 ns
     - arm rises. CTH steps up by vth and each set trim weight steps down by vtrim, and the driver
       is enabled.
   * - 5
     - up to one hold
     - The pixel is live. A hit sinks 5 uA on the column until the comparator node recovers.

An auto-zero falls due when the pixel has been live for one hold. Before arm falls, the logic
passes through these phases, in clock cycles of 10 ns.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Phase
     - Length
     - Ends
   * - Deferral
     - until the hit line has been idle for 100 cycles (1 us)
     - in the quiet window once the line has been idle, or in the forced auto-zero when one hold
       has passed since the hold ended
   * - Quiet window
     - 15 cycles (150 ns), with arm high
     - with arm falling (step 1 above) if the hit line stayed low, or back in the deferral on a hit
   * - Forced auto-zero
     - arm low for 300 cycles (3 us)
     - with az rising (step 2 above), whatever the hit line shows

The deferral protects the stored level from the charge amplifier's recovery. An auto-zero taken
while the amplifier still recovers from a large hit (2.3 to 3.6 us after 25 ke at 1.2 nA) would
raise the threshold for the whole next hold. If the hit line is still busy one hold after the hold
ended, the logic drops arm for 3 us and auto-zeroes anyway, so a hit line stuck high clears. The
time-out keeps running through the quiet windows, so hits that fall in every window also end in a
forced auto-zero.

The quiet window lets the logic see a hit whose charge came just before the idle check was met. The
logic sees a hit only on its synchronised hit line, which rises up to 104 ns after the charge (2200 e
at slow_hot on the extracted core, in the delay curve under Curves) plus up to 20 ns of
synchronisation. Without the window, a charge in the last 125 ns or so before arm falls fires after
the driver is off, the logic never sees it, and the auto-zero stores the amplifier's depressed
level, so that hit and the next hold are lost. The window covers the slowest measured hit with 26 ns
to spare for charges nearer the threshold. The pixel stays live through the window, so it costs no
live time, and the period between auto-zeros grows by 150 ns. The channel bench sends 4000 e 100 ns
and 30 ns before a scheduled arm fall (the end of a hold, where the window starts) at every corner at
0 nA, each followed by 2500 e in the next hold, and counts both in channel.errors. A charge that
comes in the last 125 ns of the window, or while az is high, still cannot be seen by the logic.

Such a charge is stored by the auto-zero with the amplifier's depressed level, which raises the
threshold by most of the charge for the rest of the next hold, until the auto-zero after it. The
channel bench sends 25 ke in the middle of an auto-zero at every corner at 1.2 nA: the hit itself was
reported when arm rose, a 2500 e hit late in the next hold was lost, and a 2500 e hit in the hold
after that was seen (figures az_hits, az_hits_lost and az_dead_us). The cost is therefore one hold
of live time for charges below the raised threshold. The interval in which a charge does this is
the window's last 125 ns or so and the 110 ns of the auto-zero, about 0.24 us a period. With
holds of 10 us and hits at a rate r a pixel, a fraction r x 0.24 us of the holds is lost this way,
and with it the same fraction of the hits.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Hit rate a pixel
     - Holds lost to a disturbed auto-zero
     - Hits lost with them
   * - 10 kHz
     - 0.24 %
     - 0.24 %
   * - 100 kHz
     - 2.4 %
     - 2.4 %

Hits that arrive while arm is low are lost at any rate, which is the auto-zero's own dead time of
about 0.13 us a period (1.3 %). The quiet window adds no dead time, so the change costs no live
time at either rate.

A charge far above range is kept from pulling the comparator node below vss by a clamp on the
follower output. The channel bench sends 100 ke early in a hold of 10 us and 2500 e late in the same
hold at every corner at 1.2 nA, and the node's lowest level is printed as large_node_min_mv. At fast_hot the
threshold after 100 ke still rises by about 190 e until the next auto-zero (design notes, Comparator
node below vss after very large hits).

After reset the logic runs two auto-zeros before the first hold in load mode and before the first
injection of a search. The first starts at once, without the 1 us idle wait, and a pause of 30
cycles with arm high separates it from the second. The times below count rising clock edges from
the fall of reset (edge 1 is the first one after it).

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Edge
     - Event
   * - 1
     - az rises (arm has been low since reset)
   * - 11
     - az falls
   * - 12
     - arm rises for the pause
   * - 42
     - arm falls
   * - 43
     - az rises
   * - 53
     - az falls
   * - 54
     - arm rises, and the first hold starts (load mode) or the first injection follows 30 cycles
       later (search)

The first auto-zero starts from the node's level after power-up, about 50 mV from stage 1's trip
point, and leaves a residual after 100 ns, which raised the first hold's threshold by about 70 e at
slow_hot (design notes, First auto-zero from the operating point). The second starts
from the level that every later auto-zero sees, so the search's first step and the first hold
carry the same threshold as the holds that follow. Skipping the idle wait after reset is intended.
Reset holds arm low, so the driver is off and the hit line can show nothing from the pixel, and
after power-up there is no stored level to protect. You must release reset only after the supplies
and biases have settled, which takes up to 20 us (the start-up row). If a large hit comes within a
few microseconds before edge 43, the first hold's threshold can be raised by the amplifier's
residual, and the next auto-zero corrects it.

Trim procedure
--------------

The threshold falls as the code rises, and the search finds the lowest code that fires at 2000 e.
Run these steps for each chip, at its operating temperature and leakage. A held code does not follow
the leakage or the temperature: the code found moves by up to three between 0 and 1.2 nA and by up
to two between -40 and 85 C (``make trim-range`` on the extracted core, table under Threshold and
trim at each corner), so a code trimmed at 0 nA at slow_cold sits two steps, about 150 e, below the
trimmed threshold once the leakage has risen to 1.2 nA, at about 1850 e or under. Run the steps
again when the leakage or the temperature has moved.

1. Calibrate the injection. Measure the signal of a source line of known charge and that of an
   injection at a nominal vcal of 32 mV, as the amplifier's step on the test port amp or as
   threshold scans, and scale vcal so that one injection equals 2000 e. The benches do the same
   with a 2000 e detector pulse (``trim.vcal_mv``, 27.7 to 33.4 mV over the corners).
2. Auto-zero. Hold reset, release it, and let the logic run its two auto-zeros, which end 54 clock
   cycles after reset. In search mode the logic auto-zeroes again before every step.
3. Search the code. Set injections (32 is the standard setting; use 8 or more), set search high and
   wait for done. At each of its five steps the logic sets the middle code of the range,
   auto-zeroes, injects the calibrated charge the set number of times, and keeps the lower half of
   the range if at least half of the injections hit. trim[4:0] takes the code at the first
   auto-zero after done rises, so read it once az has risen again. low means that code 0 already
   fired (threshold below 2000 e at every code), and high that no code fired.
4. Confirm with an s-curve. At the found code, inject 64 or more times at each of about 25 charges
   across 2000 e plus and minus three noise widths, and fit an error function to the hit fraction
   against charge (``model/scurve.py``). The fit gives the threshold and its width. A trimmed
   pixel's threshold lies between 2000 e less one trim step and 2000 e, within the noise.

The trim spread depends on the injections a step (``doc/model_records.rst``, model): with one
injection the trimmed sigma is 93 to 120 e, above the specification's 80 e, with 8 it is 52 to
63 e, and with 32 it is 33 to 41 e.

Threshold model
---------------

``model/pixel.py`` holds the threshold of a pixel in detector electrons. With the threshold step,
the auto-zero's charge injection and the comparator's trip point referred to the follower's output,
where the signal is G volts per electron,

    Q(code) = (S_arm + S_az + T - n(code) x (U + dT)) / G

where S_arm is CTH's step at code 0, S_az the charge that the auto-zero switch leaves, T the
comparator's trip point after auto-zero for a pulse of the follower's own shape at code 0, n(code)
the trim units that the code switches, U the step of one unit, and dT the trip point's change per
unit (a larger pulse passes the trip point faster). n(code) adds up the units of the code's bits,
which the model bench counts on each weight's plate in the extracted listing (1, 2, 4, 8 and 16 as
drawn), so a weight wired to the wrong plate moves the model. Q(0) is the threshold before trim and
Q(0) - Q(31) over 31 the mean trim step. A pixel fires a charge q with the chance
Phi((q - Q) / sigma), where sigma, the s-curve's width, is the input noise.

The model bench (``benches/model_bench.py``, bench model) takes every parameter from block
simulations of the extracted core at the corner: a gain run (G), a coupling run (CAC with its
wiring), ramps of a test capacitor at the node at codes 0 and 31 (S_arm, S_az, U), bisections of a
test pulse at codes 0 and 31 (T, dT), the injection calibration, runs with one comparator device's
threshold shifted by the kit's sigma (sensitivities), and the noise deck (sigma). Each parameter
names its run in ``model/parameters/CORNER.json``, which ``make model-parameters`` writes.

The population of 10,000 pixels (seed 1) draws each source of threshold spread:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Source
     - Spread
   * - CF, Cinj
     - the kit's cap_cmim mismatch, 1 % over the root of the area in um2 (0.40 % for one
       2.53 um square)
   * - CAC, CTH, trim weights
     - the same figure for units of 2 um by 2 um, over the root of the number of units
   * - Auto-zero switch and its dummy
     - charge injection, from runs with the device's threshold shifted by the kit's sigma
       (3.9 mV um over the root of the gate area)
   * - Stage 1 and stage 2 devices
     - trip point after auto-zero, from the same runs (stage 1's input gives 17 to 25 e a sigma)
   * - vth and vtrim
     - common lines that carry no current in the hold, so they move every pixel alike and add no
       spread

The model then trims each pixel with its own injection by the logic's binary search, with
noisy injections (32 a step), and reports the untrimmed sigma at code 16 and the trimmed sigma.

The bench then runs the trim logic's search on the transistors of the same netlist and bisects the
threshold at the code that the search found, to 10 e. The model's threshold at that same code must
lie within 60 e of it (row model_agreement). With the committed parameters, a model whose S_arm is
1.2 times too large misses by 478 to 617 e over the corners, and one whose U is 1.2 times too large
by 207 to 342 e. The bench also prints its largest difference from the committed parameters of its
corner (row model_parameters, at most 1 %), so that parameters left stale by a circuit change
fail. Gains, the injection's scale and the noise are compared with their own size, the threshold
terms in electrons with the threshold before trim, and the sensitivities with their root sum of
squares. ``make model-parameters`` writes the parameters even when this row misses.

The bisections start from what the run already knows, and both ends of each start are simulated.
The pulse bisections start two resolutions either side of the amplitude that the committed
parameters predict, and the transistor bisection between the calibrated charge plus 20 e and one
model step less 20 e below it. An end that turns out wrong is replaced by the full range's end on
its side, as before (a pulse of 0.5 to 3 times the ramp's drop, a charge of 300 to 6000 e).

A short bench (bench model_steps) gives the model's largest code-to-code step error from the
listing's unit counts, against the mean step (row model_step_error, at most half a step). It takes
the step's size in electrons from the node's rise when arm rises at codes 0 and 31.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Typical
     - Run
   * - Model against transistors at the transistors' code (agreement_e)
     - 18.8 e (code 20, 1956.3 against 1975.1 e)
     - model bench, model and extracted core
   * - Largest difference from the committed parameters (parameters_off_pct)
     - 0.094 %
     - model bench, model
   * - Model's largest code-to-code step error (step_error_steps)
     - 0 steps (mean step 64.2 e without dT)
     - model_steps bench, model and extracted core

These figures come from ``signoff sim signoff/hitpixel.toml model --corner typical`` and
``signoff sim signoff/hitpixel.toml model_steps --corner typical`` on this branch, not from the CI
run of the results below.

Results
-------

Every figure below comes from one CI run of ``.ci/run`` on a clean clone of commit f298466, which
ran ``signoff run`` on ``signoff/hitpixel.toml`` and ``signoff/pixel_core.toml`` at the five corners,
at a detector leakage of 0 and 1.2 nA where a row asks for it. Benches that place the pixel core
simulate it from its extracted layout (capacitance only), with the column converter from its
schematic. The worst figure of each row is given with its corner.

.. list-table::
   :header-rows: 1
   :widths: 38 16 20 14 12

   * - Row
     - Limit
     - Worst figure
     - Where
     - Source
   * - Input noise at 100 fF and 1.2 nA, with auto-zero kT/C (.noise estimate)
     - at most 200 e
     - 163.3 e (127 to 163.3 e)
     - slow_hot
     - extracted
   * - Threshold after trim
     - 1850 to 2150 e
     - 1939.3 e (1939.3 to 1995.0 e)
     - slow_cold, 1.2 nA
     - extracted
   * - Threshold after trim, 10 mismatch samples
     - 1850 to 2150 e
     - 1950.4 e (1950.4 to 2000.5 e)
     - typical, 1.2 nA
     - extracted
   * - Threshold mismatch sigma after trim, 10,000 pixels
     - at most 80 e
     - 40.5 e (33.3 to 40.5 e)
     - slow_hot
     - model
   * - Model against transistors, trimmed threshold
     - at most 60 e
     - 23.6 e (9.4 to 23.6 e)
     - typical
     - model and extracted
   * - Time walk from 4 ke to 25 ke
     - at most 100 ns (goal 50 ns)
     - 25.8 ns
     - slow_hot, 0 nA
     - extracted
   * - Delay from a 25 ke hit to the column hit
     - at most 100 ns
     - 44.2 ns
     - slow_hot, 1.2 nA
     - extracted
   * - Threshold drift over a 10 us hold at 85 C
     - at most 100 e
     - 19.2 e
     - fast_hot, 1.2 nA
     - extracted
   * - Pixel power
     - at most 32 uW
     - 23.4 uW
     - typical
     - extracted
   * - Column converter power, reported apart
     - reported
     - 45.2 to 58.1 uW
     - all corners
     - schematic
   * - Hits counted wrong, whole channel
     - 0
     - 0
     - all corners
     - extracted
   * - Charge amplifier phase margin with the 100 fF detector
     - at least 60 deg
     - 71.0 deg
     - fast_cold, 0 nA
     - extracted
   * - Start-up to a baseline within 1 mV
     - at most 20 us
     - 7.1 us
     - slow_cold, 1.2 nA
     - extracted
   * - Trim logic bench against the model, failures
     - 0
     - 0
     - Icarus
     - model
   * - Trim logic outputs unknown after reset
     - 0
     - 0
     - Icarus
     - RTL
   * - Trim logic routed, violations
     - 0
     - 0
     - stock flow
     - routed layout
   * - Trim logic setup slack, slow and fast corner, 5 % derate
     - at least 0 ns
     - 1.708 ns and 1.884 ns
     - 1.08 V 125 C, 1.32 V -40 C
     - routed layout
   * - Trim logic hold slack, slow and fast corner, 5 % derate
     - at least 0 ns
     - 0.302 ns and 0.091 ns
     - 1.08 V 125 C, 1.32 V -40 C
     - routed layout

The noise goal of 100 e (a stretch row) is not met. A design target of 150 e at the worst corner
was not reached either, and the attempts are in the design notes (Noise at the worst corner). The
project's own rows (headroom of 55.2 mV against 50 mV, the comparator's guard at arm rise of 129 nA
against 250 nA with a trip margin of 19.3 mV against 10 mV, and the stuck hit line's recovery) are
met in the same run. ``signoff/pixel_core.toml`` gives zero DRC errors and an LVS match for the
drawn core.

Four planted faults stand in ``signoff/hitpixel.toml`` and ``signoff/pixel_core.toml``, each a
patch to a copy of the project: the T-switch's middle held at vss (caught by the drift row), the
largest trim weight wired to bit 3's plate (caught by the model's agreement), a search step that
fires only on more than half of its injections (caught by the trim logic bench), and a unit of the
capacitor array moved from CTH to CAC in the layout (caught by LVS). The row model_agreement of the
table above compared the two trimmed thresholds in that run. The trim weight fault is now aimed at
the model's step error (row model_step_error), which gave 32 steps on a patched copy at typical
(``signoff sim``, model and extracted core); it has not yet run in CI.

Threshold and trim at each corner
---------------------------------

``make trim-range`` (run on commit 57e4c71) gave, on the extracted core, the threshold before trim
Q(0), the threshold at code 31 and the step between them, each to 25 e, and the code that the search
found. CI measures only the trimmed threshold at each corner, so these ends are recorded here. The
model bench gave the model's figures at 0 nA (``make model-parameters``, the parameters committed
with this datasheet).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Q(0), 0 nA
     - Q(0), 1.2 nA
     - Step, 0 nA
     - Code, 0 and 1.2 nA
     - Q(0), model
     - Step, model
   * - typical
     - 3170 e
     - 3045 e
     - 68.1 e
     - 18, 17
     - 3248 e
     - 70.8 e
   * - slow_cold
     - 3450 e
     - 3290 e
     - 74.6 e
     - 21, 19
     - 3528 e
     - 77.3 e
   * - slow_hot
     - 3598 e
     - 3447 e
     - 76.0 e
     - 22, 20
     - 3694 e
     - 79.2 e
   * - fast_cold
     - 2795 e
     - 2669 e
     - 61.3 e
     - 14, 13
     - 2848 e
     - 63.2 e
   * - fast_hot
     - 2920 e
     - 2788 e
     - 62.8 e
     - 16, 13
     - 2987 e
     - 65.1 e

Every corner trims with margin: Q(0) less four untrimmed sigmas stays above 2000 e and Q(31) plus
four sigmas below it (Q(31) lies between 870 and 1243 e). The calibrated vcal is 27.7 to 34.0 mV.

Untrimmed spread
----------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Source
     - Untrimmed sigma
     - Conditions
   * - Transistors, 10 mismatch samples (threshold at code 16)
     - 34.7 e
     - typical, 1.2 nA, extracted core
   * - Model, 10,000 pixels (threshold at code 16)
     - 27.9 e (23.2 to 33.1 e over the corners)
     - typical, 0 nA

The model's largest source is stage 1's input device (17 to 25 e a sigma of its threshold). Ten
transistor samples give the sigma to about 25 %, so the two agree within that.

Trim logic
----------

The trim logic runs on a 100 MHz clock (10 ns period). Through the kit's stock OpenROAD flow for
ihp-sg13g2 (``make flow``, ``flow/``, run on commit 73aeb75, which adds the quiet window and the
priming auto-zero) it takes 1155 cells (fill cells aside), 15040 um2 of cells in a 40677 um2 core,
and routes with no violation. The same run gives a setup slack of 1.713 ns at the slow corner and
1.885 ns at the fast corner, and a hold slack of 0.342 and 0.132 ns, with the 5 % derate. The
hold slack assumes that the tester holds reset, search, code_in, injections and hold for 0.5 ns
after each clock edge, and samples done, low and high with 0.5 ns of hold, so your tester must meet
both.

The logic's bench around the model (bench trim_logic) searches 102 pixels from the five corners'
populations at 128 injections a step, 40 more at 1 to 4 injections, and four cases of a hit line
stuck high by drift at 85 C in a hold of 655 us, which the deferral's time-out clears. Its Icarus
cases (bench trim_cases) check the sequence's timing, the quiet window with hit delays of 30 to
104 ns, hits that restart the deferral, a line stuck in the window, and the priming auto-zero in
both modes.

Curves
------

.. image:: scurve.png
   :alt: S-curve of the nominal pixel at its trimmed code, typical, model

The s-curve of the nominal pixel at its trimmed code, typical (model, ``make plots``).

.. image:: threshold_code.png
   :alt: Threshold against code at each corner

Threshold against code at each corner: the model's lines and the transistor trim's code and
threshold at 0 nA (model bench).

.. image:: noise_spectrum.png
   :alt: Hold noise density at stage 1's output, referred to the input

The hold-state noise density at stage 1's output, referred to the input charge, typical and 1.2 nA
(extracted core, noise deck). The estimate weights it by the auto-zero and integrates it.

.. image:: delay_charge.png
   :alt: Delay to the column hit against detector charge

Delay from the detector pulse to the column hit against charge, at the code that the search found
at 0 nA (extracted core, bench sweep).

``make plots`` redraws the four pictures: the model's from ``model/parameters``, the noise
spectrum from a run of the noise deck and the delays from the sweep bench at the five corners.
``make model-records`` writes the model's long records to ``doc/model_records.rst``.
