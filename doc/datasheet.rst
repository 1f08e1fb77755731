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
    pixel_core (drawn, 49.07 um x 47.92 um)                                         column end (schematic)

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

The column converter (``cells/column_converter.spice``) has the ports col, hit (logic output on
vddc), vcg (common-gate bias, decoupled with 0.94 pF), vbn_col, vbp_col, vddc and vss.

The trim logic (``rtl/trim_search.sv``) has clk (100 MHz), reset, hit, search, code_in[4:0],
injections[7:0] and hold[15:0] as inputs and arm, az, inj, trim[4:0], done, low and high as outputs.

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

The logic defers each auto-zero until the hit line has been idle for 1 us, because an auto-zero
taken while the charge amplifier still recovers from a large hit (2.3 to 3.6 us after 25 ke at
1.2 nA) would raise the threshold for the whole next hold. If the hit line is still busy one hold
later, the logic drops arm for 3 us and auto-zeroes anyway, so a hit line stuck high clears.

After reset the logic auto-zeroes at once, without the 1 us idle wait. This is intended. Reset
holds arm low, so the driver is off and the hit line can show nothing from the pixel, and after
power-up there is no stored level to protect. You must release reset only after the supplies and
biases have settled, which takes up to 20 us (the start-up row). If reset falls within a few
microseconds of a large hit, the first hold's threshold can be raised by the amplifier's residual,
and the next auto-zero corrects it.

Trim procedure
--------------

The threshold falls as the code rises, and the search finds the lowest code that fires at 2000 e.
Run these steps for each chip, at its operating temperature and leakage.

1. Calibrate the injection. Record the amplifier's step (test port amp, or the threshold scan of
   a reference pixel) for a source line of known charge, and for an injection at a nominal vcal
   of 32 mV. Scale vcal so that one injection equals 2000 e. The benches do the same with a
   2000 e detector pulse (``trim.vcal_mv``, 27.7 to 33.3 mV over the corners).
2. Auto-zero. Hold reset, release it, and let the logic run one auto-zero. In search mode the logic
   auto-zeroes again before every step.
3. Search the code. Set injections (32 is the standard setting; use 8 or more), set search high and
   wait for done. At each of its five steps the logic sets the middle code of the range,
   auto-zeroes, injects the calibrated charge the set number of times, and keeps the lower half of
   the range if at least half of the injections hit. trim[4:0] then holds the code. low means that
   code 0 already fired (threshold below 2000 e at every code), and high that no code fired.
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

    Q(code) = (S_arm + S_az + T - code x (U + dT)) / G

where S_arm is CTH's step at code 0, S_az the charge that the auto-zero switch leaves, T the
comparator's trip point after auto-zero for a pulse of the follower's own shape at code 0, U one
trim unit, and dT the trip point's change per code (a larger pulse passes the trip point faster).
Q(0) is the threshold before trim and (U + dT) / G the trim step. A pixel fires a charge q with the
chance Phi((q - Q) / sigma), where sigma, the s-curve's width, is the input noise.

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
