Design notes
============

Each entry is a failure met while the channel was brought up on transistors, with its cause and the
fix that the design or its testbenches now carry. Figures are from schematic runs at the corner named.

Charge gain below the plan
--------------------------

The charge amplifier output moved 25.7 mV for 2000 e at typical instead of the 32 mV that CF alone
gives (``front_step``, schematic). The cascoded inverter has an open-loop gain of 34 to 38 dB, and
about 160 fF sits on its input (detector, input device, bump), so a finite-gain term of a few fF adds
to CF. The slow rise of about 30 ns against the feedback decay of about 100 ns costs a little more.
The threshold and trim step scale with the gain, so vth and vtrim are set from the measured gain
(0.75 V and 31 mV instead of 0.90 V and 37 mV) to keep Q(0) inside 2400 to 3460 e and the step near
60 e. Raising the open-loop gain is left for a later revision.

Feedback bias replica in start-up
---------------------------------

A diode-connected feedback replica at 3 nA is slow, so a bench servo amplifier first drove its gate.
Its clamped behavioural source made the operating point fail with the kit's mismatch models at
typical ("Transient op failed, timestep too small"). With a plain diode-connected replica at 3 nA,
the supply ramp coupled vfb high and 3 nA took 24 us to pull it back at slow_cold, so
``startup.settle_us`` missed its 20 us limit. The replica is now 32 feedback devices in parallel at
32 times I_s, as a bias line at the column periphery would be, and the same run settles in 14 us.

Floating comparator node at the operating point
-----------------------------------------------

Between auto-zeros the comparator node has only capacitors and an open switch on it, so the
operating point at power-up is undefined and failed at slow_hot. The rig starts the node at 0.3 V
with ``.ic``, near stage 1's trip point. The first auto-zero then sets it, as it does on silicon.

False hit when arm rises
------------------------

After the auto-zero, stage 2 rested at its own trip point. When arm rose, the driver sank about
4 uA for 2 ns before the threshold step reached the node (``comparator_step``, typical). Stage 2 now
trips about 12 mV above stage 1, so its output stays high after the auto-zero, and the driver is
enabled a few ns after arm rises. The offset costs about 80 e of threshold, which the trim removes.

Column converter oscillation
----------------------------

With the reference cascode added (the compare node only reached 0.53 V on a hit at slow_cold
without it, because long sg13_lv NMOS have a poor output resistance), the cascode's swing coupled
into vcg and the converter oscillated, giving 99 hits in ``column_step``. A 0.94 pF cap_cmim on vcg at
the column end decouples it.

Slow transients with the sequencer clock
----------------------------------------

The 100 MHz sequencer clock was first an analog pulse source with 100 ps edges, bridged into the
logic. Every edge forced small analog time steps, and 3 us of the whole channel took 88 s of CPU.
The clock is now a digital oscillator inside the logic domain, and the same run takes 4 s. A
``tran`` without a maximum step also ran at its 0.1 ns print step, so every bench gives one.

One transient for each co-simulation
------------------------------------

ngspice 45 loses the Icarus co-simulation after the first ``tran`` (it warns of mismatched input
counts and the logic stays idle), so a deck cannot rerun the trim search with ``alterparam`` and
``reset``. The trim and channel benches are command benches that run ngspice once for each
transient on the same deck, so every run of a mismatch sample draws the same devices.

Co-simulation time reversal
---------------------------

At fast_hot, slow_hot and in one mismatch sample the trim search printed "time reversal in Icarus
Shim VPI". The analog solver had rejected a step after the logic had already advanced to it, by
0.02 to 0.4 ns. The co-simulation shim accepts a reversal of up to one tick of the logic's time
precision, which was 1 ps. The logic has no delays and runs on a 10 ns clock whose edges fall on
whole nanoseconds, so its precision is now 1 ns, and a reversal below 1 ns shifts a sampled hit by
at most one clock cycle, which the hit synchroniser already allows.

Noise estimate without the comparator
-------------------------------------

The first noise estimate analysed only the follower output in the hold, with the comparator node
floating at its ``.ic``. Stage 1 then rested off, so neither its noise nor its bandwidth was seen,
and the follower noise above the auto-zero loop's bandwidth was counted both in the hold and in the
sample (``noise``, schematic, 193 e at slow_hot and 1.2 nA). The ``noise`` bench now closes stage 1
on the node through a bench-only 1 GH inductor, so the node sits at stage 1's trip point in both
states, and reads the noise at stage 1's output, where the decision is taken. Two test charges of
20 e and 40 e in the same hold state give the charge gain to that output, and the run fails if
they differ by more than 5 %. Charges of 50 e and 100 e differed by 15 % at fast_cold, because
they took stage 1's output near stage 2's trip point, where stage 2's Miller capacitance grows. The inductor reaches stage 1's output through the probe net
``first`` of ``benches/pixel.spice``, which is the one place that names the inner net. The ``.ic``
on the node moved to ``benches/rig.spice``, because an ``.ic`` on a node that the inductor ties to
stage 1 leaves a current in the inductor at the start of the transient.

The decision sees n(t) - G n(0) for every source n that acts in both states, where G is the part of
n that the auto-zero stored, as seen at stage 1's output. ``benches/noise.py`` takes G from four
``.ac`` runs of the hold and auto-zero states. For sources that reach the decision through the
node, G is the closed loop's response H times A(0) / A(f), where A is stage 1's gain in the hold,
because the stored sample acts as an offset at stage 1's DC gain while the live noise passes
stage 1's own bandwidth. For the devices of both stages and stage 1's load bias, G comes from a
current injected into stage 1's output. Each device's hold spectrum is weighted by
\|1 - G exp(-j 2 pi f t)\|\ :sup:`2`, integrated exactly over each segment of the log grid, and the
T-switch's own noise on the node in the auto-zero state is added once, as a sample at stage 1's DC
gain. The script prints the 12 largest devices in its log (``split:`` lines).

These approximations remain. ngspice has no periodic noise analysis, so each state is analysed at
its own operating point, and the sample is taken at the instant the switch opens, fully on. A
source acting in both states is taken to have one spectrum in both, although CAC loads the
follower differently in each. The operating point has stage 1's output at its own trip point,
about 20 mV below stage 2's, where the decision is taken and stage 2's Miller capacitance
band-limits stage 1 a little more. Stage 1's gate current noise goes with stage 1, although it
enters at the node. The plate switches of CTH and the trim weights act in one state each but are weighted
like sources of both, which moves the total by well under 1 %. An extracted core renames its
devices, so the script finds the T-switch pair and the stage devices by their nets in ngspice's
expanded listing (``listing.txt`` of the run), and the run fails if it does not find both switch
devices.

Stage 1 peaking through its load bias
-------------------------------------

With stage 1 held at its trip point, its gain peaked 3.3 times near 30 MHz, and the two test
charges gave 139 and 123 uV/e at stage 1's output (``noise``, schematic, slow_hot, 1.2 nA). With
a longer stage 1 input the same run gave 630 uV/e, close to oscillation. The loop runs through
``vbp_cmp``, which biases both stage 1's and stage 2's loads: fed from an ideal source, either
load alone removed the peak, while 1 pF on the line left 1.18 times and a PMOS cascode on stage 2's
load left 1.28 times. The gate capacitance of stage 2's input, three devices of 3 um by 1 um in
series, now band-limits stage 1 near 8 MHz at slow_hot, which keeps the loop's gain below one. The
same run gives a peak of 1.00 times the DC gain and 108.3 uV/e for both test charges, and so does
fast_cold.

Band-limiting stage 1 in the hold
---------------------------------

A capacitor on stage 1's output was meant to band-limit the channel, since the comparator is its
only filter. On the corrected estimate it raised the noise at slow_hot and 1.2 nA from 165 e with
none to 167, 182, 214 and 271 e with 50, 100, 200 and 400 fF (``noise`` deck with an ideal
capacitor added, schematic, first comparator with an ideal 1 pF on ``vbp_cmp``). The auto-zero stores the front-end noise through its own loop,
whose bandwidth (near 11 MHz) is set by stage 1's transconductance on the node and by the
T-switch, and that sample acts at stage 1's DC gain. A filter that acts in the hold only lowers the
signal's peak at stage 1's output and leaves the stored part, so every front-end term rises. A
capacitor of 0.5 to 2 pF switched onto stage 1's output during the auto-zero only did not narrow
the sample (10 to 14 MHz), because the T-switch's resistance on the node then sets it. Stage 1 is therefore left at the 8 to
11 MHz that the gate capacitance of stage 2's input gives. About half of each front-end term's
power is the stored sample, and narrowing it needs a slower auto-zero loop that still settles in
the 100 ns of az.

False hit guard over mismatch
-----------------------------

Stage 2 tripped only about 12 mV above stage 1, and over 10 mismatch samples at fast_hot with the
analog supply at 1.08 V its output at the end of the auto-zero ranged from 400 to 879 mV, two
samples below vddd/2, so only the driver's enable delay kept the column quiet when arm rose
(design review of the first transistor-level channel). Stage 1's input is now 2 um by 1 um, and
stage 2's input is three devices of 3 um by 1 um in series at 2/3 of stage 1's current. Just
before arm rises, stage 2 now trips 23.1 to 29.0 mV above stage 1's output over the same 10
samples (mean 25.8 mV, sigma 1.9 mV), and its output is at 924 mV or more. The margin is 23 to
28 mV at the five corners (``comparator_step``, schematic). The bench checks the column up to
200 ns after arm rises, past the enable delay, and the project's rows ``arm_guard`` and
``arm_guard_margin`` hold both over 10 samples at fast_hot with the analog supply at 1.08 V.

Untrimmed threshold out of its range
------------------------------------

A first stack of three devices of 2 um by 1 um tripped 50 to 67 mV above stage 1. Referred to the
node by stage 1's gain of about 20, that offset added to the threshold, most at slow_hot, where
Q(0) came to 3918 e against at most 3460 e (``trim``, schematic, slow_hot, 1.2 nA). Wider stack
devices brought the offset down to about 20 mV, but Q(0) was still 3562 e at slow_hot and 0 nA
with vth at 0.70 V. The charge that the T-switch's node-side device left on the node when az fell
also moved the threshold, by 0.6 mV at slow corners and 1.6 mV at fast ones, which widened the
spread of Q(0) over corners, and it moved stage 1's output toward stage 2's trip point in the
10 ns before arm rises. A dummy device of half the node-side one, driven by the inverse of az, now
takes that charge back (0.05 to 0.5 mV left), and vth is 0.643 V and vtrim 28 mV, which centre
Q(0) between slow_hot at 0 nA and fast_cold at 1.2 nA and keep the step between 50 and 67 e. The
dummy's gate sits at vddd through the hold, and its gate current moves the drift at fast_hot and
85 C from 8.4 e toward firing to 17.8 e away from it (``drift``, schematic, 0 nA).

Column sinks short of headroom at fast_hot
------------------------------------------

At fast_hot the column idled at 0.23 V, which left the converter's sink 40 mV above its Vdsat, its
reference 27 mV and the pixel driver's sink 60 mV (operating points of the converter with a 5 uA
driver sink, schematic). The column level comes from a long diode in the bias fixture, and long
sg13_lv NMOS have low thresholds at fast corners. The level diode is now narrower (3 um instead of
8 um at L = 2 um), which puts the column at 0.31 to 0.40 V over the corners, and the sink and
reference units are twice as wide for a lower Vdsat. The higher column took the common-gate
device's margin at slow_cold down to about 45 mV, because the diode load then dropped 0.54 V. The
load and its copy are now 64 um by 0.7 um, which drops about 0.48 V there. A longer load had a
higher threshold at slow_cold, and a shorter one slowed the hit's release at fast corners from 30
to 96 ns through channel-length modulation of the copy. The least margin over the sink, the
common-gate device and the reference (with the copy winning) is now about 100 mV, at slow_cold.

Cascode out of saturation at fast_hot
-------------------------------------

The cascode PMOS of the charge amplifier had 152 mV across it against a Vdsat of 192 mV at
fast_hot and 0 nA (hold-state operating point, schematic). The feedback device holds the output at
the input's DC level, so the input and the cascode share exactly the input's Vsg, which is only
0.35 V at fast_hot. Both devices need at least 140 mV of Vdsat there even in weak inversion, so no
sizing of the two fits 50 mV of margin each while the output also stays high enough for the
follower at slow_cold. The feedback now returns from a node 0.1 V above the output: a 1.2 uA copy
of the source current flows through an 83 kOhm rppd resistor into the output, and the feedback
device's drain sits on the top of that resistor. The input and cascode then share the input's Vsg
plus 0.1 V. The copy is a tenth of the composite source, mirrored by a long PMOS pair, so its
current follows the bench reference and not the signal. rppd is used because its spread (10 %)
and drift are small, which the 0.08 to 0.13 V window of the shift needs. The headroom bench
(``signoff sim signoff/hitpixel.toml headroom``, schematic) gives the charge amplifier at least
59.9 mV at every corner and leakage, the least being the input at fast_cold.

A first version took the shift current from the follower's drain current. It coupled the
comparator node's steps at every arm edge back into the amplifier output through the coupling
capacitor, so the baseline moved by about 4 mV in the 300 ns after each auto-zero. The trim search
then chose code 16 where the threshold was 1672 e (``trim`` at typical and 1.2 nA, schematic). With
the copy of the source current the same run chose code 18 and a threshold of 1973 e.

Follower sink short at slow_cold
--------------------------------

The follower sink had 21 mV of headroom at slow_cold and 1.2 nA (Vds 223 mV, Vdsat 202 mV), and the
shift above lowers the amplifier output by a further 0.1 V. Both follower devices now work in weak
inversion: the driver is 16 um by 2 um for a low Vgs, and the sink 12 um by 4 um for a Vdsat near
95 mV, with its replica the same device. The sink keeps 73 mV at slow_cold and 1.2 nA (headroom
bench, schematic). Its current rises to 3.6 uA at fast_hot, where the drain sees 0.7 V.

Open-loop gain of the charge amplifier
--------------------------------------

The open-loop gain was 34 to 39 dB, because long sg13_lv NMOS have a poor output resistance: a
single source device gives only 0.15 to 0.75 MOhm at 12 uA for any L from 3 to 20 um (operating
point sweeps at slow_cold and fast_hot). The source is now a composite of a 5 um by 6 um lower
device and a 40 um by 1 um upper device on one gate, which gives 4.6 to 10.6 MOhm over the five
corners in the same kind of sweep, with a knee near 0.3 V, inside the output level at every corner.
The lower device runs just into triode by design (18 to 29 mV with the fingers of the shift
current's copy, see Shift current's copy unlike its source) and the headroom bench leaves it out. The
stability bench now prints the forward amplifier's gain at 10 kHz as ``open_loop_gain_db``: 47 to 53
dB over the five corners, with a phase margin of 71 to 86 deg. The charge gain of the front-end step
bench rose from 0.71 to 0.79 of 1/CF to 0.80 to 0.85, taking CF at each corner's capacitor model
(9.05, 10.01 and 10.97 fF). What is left is mostly the ballistic deficit: the output peaks about 55
ns after the hit, and the feedback returns the charge with a time constant of 100 to 170 ns.

Noise of the feedback device
----------------------------

The noise bench's per-device split at slow_hot gave 122 e for the feedback PMOS, although its
kT/CF estimate is 44 e at 85 C. Four factors make up the difference, and each is in the kit's
models or in the circuit. The auto-zero difference doubles the variance of every term above about
16 kHz, which is all of this one. At 1.2 nA the device carries the leakage with a small Vds, so its
channel noise is the shot noise of the forward and reverse currents, 2 q (I_f + I_r), which is
1.35 times the thermal noise of the same conductance at I_s = 3 nA. The kit's PMOS model multiplies
the channel noise by 1.85 (fnto), where the NMOS has 1.0. Last, the finite open-loop gain and the
ballistic deficit lower the charge gain that the noise is divided by, by 0.8 to 0.9. Together these
give 110 to 120 e, and the gate line vfb adds only 5 e. A higher I_s lowers the first factor but
raises the ballistic deficit, and near 3 nA the two balance. CF stays 10 fF, so the feedback and the
leakage shot noise together hold the front end near 130 e at slow_hot. An NMOS feedback
device (fnto 1.0) would take about a quarter off, but it would change the plan and needs a review.

The bias lines for the source and the follower had been single replicas at the pixel's current,
so each line carried as much noise as the device it biases, 43 e for vbn_csa. The bias fixture's
masters are now 8 and 4 units at as many times the pixel's current, as a column master would be,
and vbn_csa adds 14 e. Front-end terms of the noise bench at slow_hot and 1.2 nA (``signoff sim
signoff/hitpixel.toml noise --corner slow_hot --schematic``, split by ngspice's per-device spectra
with the bench's own weighting and gain):

.. list-table::
   :header-rows: 1

   * - Term
     - Before (e)
     - Now (e)
   * - Feedback PMOS
     - 124
     - 125
   * - Input device (thermal, induced gate, 1/f)
     - 93
     - 89
   * - Leakage shot noise
     - 46
     - 46
   * - NMOS source
     - 49
     - 44
   * - vbn_csa line
     - 48
     - 14
   * - Shift source, its mirror and resistor
     - 0
     - 32
   * - Follower and vbn_sf line
     - 30
     - 32
   * - vcasp line and cascode
     - 14
     - 10
   * - Sum in quadrature
     - 179
     - 173

The noise row's estimate at slow_hot went from 193.3 e to 184.7 e on the schematic.

Threshold references after the gain change
------------------------------------------

The front end's higher charge gain lowered the untrimmed threshold, the comparator's new stage 2
raised it, and the equal injection capacitor changed the calibration level. With both changes in,
the references are vth = 0.69 V, vtrim = 32 mV and a nominal vcal of 32 mV, which is 2000 e on the
10.0 fF of Cinj at typical (``benches/references.spice``). The trim bench (``signoff sim
signoff/hitpixel.toml trim --samples 0``, schematic) gave:

.. list-table::
   :header-rows: 1

   * - Corner, leakage
     - Q(0) (e)
     - Step (e)
     - Code
     - Trimmed threshold (e)
   * - typical, 1.2 nA
     - 2783
     - 60.3
     - 13
     - 2006
   * - fast_cold, 1.2 nA
     - 2426
     - 53.9
     - 9
     - 1945
   * - slow_hot, 0 nA
     - 3339
     - 70.4
     - 19
     - 2028

Q(0) now lies within 2400 to 3460 e at the two extremes of the corners, with 26 e and 121 e to
spare. A first choice of the front end alone (vth = 0.78 V, vtrim = 33 mV, before the comparator's
new stage 2) spread Q(0) from 2360 to 3473 e, outside that range at both ends. The trimmed threshold
of 2006 e at typical lies above 2000 e by less than the bisection's 10 e resolution and the
calibration's error.

Trim calibration away from the reference charge
-----------------------------------------------

The trim bench calibrated the injection at a fixed vcal of 51 mV, which is 3200 e on the new
10 fF Cinj, and scaled it to the 2000 e detector pulse. The amplifier compresses the larger step,
so the scaled vcal came out about 3 % high and the search chose a code whose threshold was up to
270 e above 2000 e (``trim``, slow_hot, 0 nA, schematic, with an NMOS feedback device that
compresses more). The calibration now injects at the benches' nominal vcal, which is near 2000 e,
reads that level from the run, and scales it.

Noise at the worst corner
-------------------------

The design target for the noise row's worst corner (slow_hot, 1.2 nA) is 150 e or less on the
corrected estimate. These attempts were made on the schematic, each with ``signoff sim
signoff/hitpixel.toml noise --corner slow_hot --at ileak=1.2e-9`` and its per-device split.

.. list-table::
   :header-rows: 1
   :widths: 5 45 15 35

   * - No.
     - Attempt
     - Noise (e)
     - Outcome
   * - 1
     - Band-limit stage 1 in the hold with 50 to 400 fF on its output
     - 167 to 271
     - Worse, because the auto-zero stores the front-end noise through its own loop (see
       Band-limiting stage 1 in the hold)
   * - 2
     - Front end resized: composite source, follower in weak inversion, bias masters of 8 and 4
       units, level shift for headroom
     - 171 to 167
     - Kept
   * - 3
     - Output load of the charge amplifier raised from 55 fF to 200 and 385 fF
     - 172, 180
     - Worse: the slower rise loses more signal to the feedback's return than it saves in series
       noise
   * - 4
     - NMOS feedback device (the kit's NMOS channel noise factor is 1.0, the PMOS's 1.85) at
       I_s of 3, 1.5 and 0.75 nA, with a start-up pull-up on vfb
     - 145, 134, 128
     - Rejected: an NMOS in this place returns a hole signal exponentially, so a 25 ke hit
       overshot the baseline by 180 mV and took 2 us to return through the slow direction, and the
       injection's return edge did the same. The channel bench at typical and 0 nA counted 2
       errors.
   * - 5
     - PMOS feedback at I_s of 1.5, 2, 6 and 12 nA instead of 3 nA
     - 218, 175, 185, 232
     - Worse at each: a lower I_s leaves the device far from equilibrium at 1.2 nA, and a higher
       one returns the signal before its peak
   * - 6
     - Input device 16 um by 0.3 um (was 0.5 um), less gate capacitance at the same current, with
       the cascode bias replica widened to 2.2 um to keep the headroom row
     - 159.8
     - Kept. 24 um by 0.2 um gave 155.8 e but left the cascode 16 mV above Vdsat at fast_hot.

The best figure is 159.8 e on the schematic, within the specification's 200 e and short of 150 e.
The extracted core, with the follower's clamp, gives 163.5 e (``signoff sim signoff/hitpixel.toml
noise --corner slow_hot --at ileak=1.2e-9``). In that run the floor is the feedback PMOS at 129.9 e
with the leakage's own shot noise at 47.4 e, which together give 138.3 e, so every other term
together must stay under 58 e for 150 e, and they stand at 87 e (the input device's four fingers
68 e, the comparator stages 34 e).

The auto-zero weighting 2 (1 - cos 2 pi f t) swings many times within one segment of a log
frequency grid above a few 100 kHz, and a plain trapezoid read the follower term about 4.5 % low.
The integration now weights each segment by the exact integral of the weighting. One approximation
remains, and it makes the estimate high: the node spectrum with the auto-zero loop closed is summed
up to 10 GHz although the opening switch stores less of its top end.

Open last finger of multi-finger devices
----------------------------------------

The first drawn core failed LVS with 34 PMOS in the layout against 32 in the schematic
(``signoff run signoff/pixel_core.toml --only drc,lvs``). The kit's Magic generator labels every
diffusion of a multi-finger device but the last one, and leaves that one unjoined, so the input and
cascode devices each had a finger whose drain went nowhere. The layout script now finds every
contact column of a generated device and gives each its own stub to the channel.

CF and Cinj plates too close
----------------------------

The same run found M5.b at the front end's capacitors. Their Metal5 bottom plates were 0.20 um
apart, under the 0.21 um rule, because the top plates must keep 1.64 um of TopMetal1 space. Both
plates are the amplifier input, so they are now joined over the whole height of the smaller one.

Amplifier output along the input's trunk
----------------------------------------

The first extraction (``signoff extract signoff/pixel_core.toml pixel_core``) gave 1.96 fF of
wiring between the amplifier output and its input, which adds 20 % to CF and lowers the charge
gain. The output came down from above CF beside the input's trunk, and its track ran 13 um along
the input's track to reach the follower. CF and Cinj now sit at the top with the load under them,
the output leaves below the load, the follower sits next to the input devices, and the output is a
signal net that keeps 1.5 um from the input's trunk. The same extraction now gives 0.90 fF, of
which about 0.2 fF is CF's own fringe.

Node metal over the comparator
------------------------------

The first cut shorted the two inner dummies beside the node's drop to the node, which put 20 um2 of
node Metal5 over stage 1 and the T-switch (0.83 fF from the node to stage 1's output in the first
extraction). Those dummies are now tied to vss with the ring, and the node sheet is cut back 1.64 um
around them. The node's drop is a 1.2 um island, and the coupling to stage 1's output is 0.75 fF,
most of it inside stage 1's own device.

Node sheet over the wiring below
--------------------------------

The extraction also gave 0.20 fF from the node to arm and 0.10 fF to vddd, though no wire of
either ran within 1 um of the node. The node's TopMetal1 sheet saw the wiring under the array
through the 0.21 um gaps between the bottom plates. Metal4 lines tied to vss now run under the gaps
between rows of plates, and the same couplings are 0.11 fF and 0.08 fF.

Block benches after the switch to the drawn core
------------------------------------------------

Once ``signoff/hitpixel.toml`` listed the drawn pixel_core in place of its five blocks,
``signoff sim signoff/hitpixel.toml front_step --corner typical`` stopped with ngspice's "unknown
subckt ... charge_amp", and comparator_step, stability and startup would have done the same. These
benches place the blocks themselves, which are no longer cells. They now include the blocks'
schematics, so they run on the schematic blocks as before, and only the benches that place the
whole pixel simulate the extracted core.

Core bench charges near the threshold
-------------------------------------

The core's own bench first used 1500 e and 2500 e at trim code 16. With the bump pad in the
detector fixture, a sweep of the small charge put the threshold at code 16 between 2400 e and
2500 e at slow_hot (``signoff sim signoff/pixel_core.toml core_hits --corner slow_hot --at
small=2300,2400``), which left 2500 e within 100 e of it. The charges are now 1200 e and 3000 e,
about 450 e from the threshold at fast_cold and at slow_hot.

Probes through the rig's pixel level
------------------------------------

On the extracted core, ``signoff sim signoff/hitpixel.toml drift --corner fast_hot`` stopped with
"vector xpixel.xcore.xcomparator.middle is not available", and the noise bench at slow_hot did the
same for stage 1's output. signoff renames a probe one level below the drawn core's instance to the
extracted net's name, but the rig placed the core inside a ``pixel`` subcircuit of its own, and a
probe through that level kept its schematic name. That level only held the estimated wire loads,
which are gone, so the rig now places pixel_core directly and the probes are one level shorter. The
drift bench then gave 6.8 e at fast_hot and the noise bench 184.2 e at slow_hot.

Loop gain on the drawn core
---------------------------

The stability bench placed charge_amp and the follower from their schematics and broke the loop with
a second copy of charge_amp, whose output was forced to the first one's. An extracted pixel core is
one flat subcircuit with renamed devices, so neither the blocks nor a copy exist there, and the row
could not be judged on the drawn core. ``benches/stability.py`` now breaks the loop inside the pixel
core. It finds the charge amplifier's input device in ngspice's expanded listing by its nets (a PMOS
with its gate on ``in`` and its channel on vdda), moves that device's gate to a new net in a copy of
the netlist, passing the net up through every level above, and measures the loop gain across the
break with Middlebrook's double injection: a series voltage in one AC run and a current into the
gate side in a second, on one operating point. The combination (Tv Ti - 1) / (Tv + Ti + 2) is exact
for one loop whatever loads either side, so the detector, CF, the feedback device and the input's
wiring stay on ``in``, and the input device's own gate capacitance stays on the gate. The rest of
the pixel is as in the rig, in the hold state at trim code 16, with stage 1 held at its trip point
by a DC-only inductor as in the noise bench.

The table compares the old block bench, rerun on the present cells, with the new bench
(``signoff sim signoff/hitpixel.toml stability --corner CORNER --schematic``, schematic, at 0 and
1.2 nA).

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, block bench (deg)
     - Phase margin, pixel core (deg)
     - Open-loop gain, block bench (dB)
     - Open-loop gain, pixel core (dB)
   * - typical
     - 79.2, 85.0
     - 78.9, 84.7
     - 50.6, 51.2
     - 52.4, 52.3
   * - slow_cold
     - 80.4, 86.2
     - 80.1, 86.0
     - 48.0, 48.4
     - 49.4, 49.3
   * - slow_hot
     - 82.4, 86.7
     - 82.2, 86.6
     - 48.0, 48.4
     - 49.2, 49.1
   * - fast_cold
     - 73.6, 82.4
     - 73.1, 82.0
     - 52.6, 53.5
     - 55.1, 55.1
   * - fast_hot
     - 78.6, 84.3
     - 78.4, 84.2
     - 51.0, 52.0
     - 52.7, 53.2

The phase margins agree within 0.5 deg and the unity-gain frequencies (7.0 to 9.8 MHz) within 1 %.
The open-loop gain reads 0.8 to 2.5 dB higher on the pixel core. The block bench drove the copy's
gate while its feedback device and CF ran from the output back to that gate, so they loaded the
output with the full swing across them. In the pixel, the input follows the output at 10 kHz, and
that load is nearly gone.

A flat copy of the schematic core with devices renamed X0 to X104 and the drain and source of every
second device swapped, as an extraction may give them, gave 78.4 deg at fast_hot and 0 nA, the same
as the schematic. It was run by hand with the bench's own environment. An extracted core of the
present cells, drawn by a newer layout script than this branch holds (this branch's script has no
layout for rppd), was then run once at typical (``signoff sim signoff/hitpixel.toml stability
--corner typical``). The bench found the input device there as four devices, two of them with drain
and source swapped, and gave 77.3 deg at 0 nA and 83.2 deg at 1.2 nA, with unity gain at 7.0 and
7.4 MHz, against 78.9 and 84.7 deg on the schematic. The start-up bench on the same core gave 6.07
and 6.33 us.

Start-up from a powered-off pixel
---------------------------------

The first start-up bench on the pixel core gave a baseline of 0.495 V at slow_cold and 1.2 nA, the
same as at 0 nA, where the stability bench's operating point gives 0.484 V (``signoff sim
signoff/hitpixel.toml startup --corner slow_cold --schematic``). The operating point at 0 V of
supply had failed in gmin and source stepping, and ngspice's transient fallback left the detector
fixture's 1 uF hold capacitor uncharged, so no leakage reached the input. At 0 V of supply every node
rests on junction currents of a few fA. The old block bench had converged there with the input at
0.40 V and vfb at 0.14 V, levels that no supply sets. The bench now takes no operating point and starts every
node at 0 V, and a plain source carries the leakage from the start, with the fixture giving only
its capacitance and bump pad. The old block bench gives 10.7 us at slow_cold and 1.2 nA from its own
operating point, and 7.13 us with the same discharged start.

Results of ``signoff sim signoff/hitpixel.toml startup --corner CORNER --schematic`` (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling at 0 nA (us)
     - Settling at 1.2 nA (us)
     - Baseline at 0 and 1.2 nA (V)
   * - typical
     - 6.05
     - 6.32
     - 0.691, 0.677
   * - slow_cold
     - 7.05
     - 7.14
     - 0.495, 0.484
   * - slow_hot
     - 6.33
     - 6.69
     - 0.556, 0.539
   * - fast_cold
     - 5.75
     - 5.92
     - 0.830, 0.819
   * - fast_hot
     - 4.81
     - 5.21
     - 0.901, 0.885

The settling time is set by vfb, which rises with the supply to about 1 V and is then pulled down to
its level by the bias fixture's feedback replica, about 0.14 V/us at slow_cold.

Level-shift resistor without EXTBlock
-------------------------------------

The first build with the level-shift resistor failed LVS (``signoff run signoff/pixel_core.toml
--only drc,lvs``): the resistor had no EXTBlock, so it was no device, and amp and lift were left
unjoined. Magic writes the kit's ``rppd`` without that layer. ``make layout`` now adds it with
``layout/extblock.py`` in KLayout's batch mode, 0.18 um around the resistor's poly (Rppd.d), and
LVS then adds the 10 strips in series to the schematic's 160 um.

Rule checks of the rearranged rows
----------------------------------

The same run gave LU.a at the right end of row 4, where the front end's five PMOS devices form one
26 um well run tied only at its start. The run is now tied in its middle by ``{tap}`` in the
floorplan. Closing the gap beside subcells from 2.0 um to 0.6 um then gave NW.b between the
comparator's load well (vdda) and the arm inverter's well (vddd). Subcells now keep 0.7 um, and
1.8 um where wells of different nets face each other (NW.b1).

Split fingers conduct less
--------------------------

With the driver's sink (8 um by 2 um) and the follower's sink (12 um by 4 um) split into two
fingers to fit their rows, ``signoff sim signoff/pixel_core.toml core_hits --corner typical`` on
the extracted core gave 3.74 uA for a large hit against 4.78 uA on the schematic. LVS merges the
fingers, but the kit's narrow NMOS conducts less: an ngspice .op at tt gave 2.59 uA for two 4 um
fingers against 3.45 uA for one 8 um finger at Vgs = 0.3 V, so the sinks no longer matched their
bias replicas. Both sinks now keep one finger, the driver's in the tall row 3 and the follower's
drawn lying, and the same run gives 4.77 uA.

Driver tail beside the input
----------------------------

In the first extraction of the rearranged rows (``signoff extract signoff/pixel_core.toml
pixel_core``) the input had 505 aF to the driver's tail, and the amplifier output 2.5 fF. The
driver's sink sat in row 3 next to the follower, so the tail's track ran above row 4 past the
input's. A hit swings the tail by about 0.3 V, which would put about 0.15 fC on the input. The sink
now sits at the left of row 3 under its switch, and the input has no coupling to the tail.

False hit at arm rise at fast_cold
----------------------------------

``signoff sim signoff/pixel_core.toml core_hits --corner fast_cold`` on the extracted core counted
one error, 3.5 uA on the column just after arm rose. When the T-switch opened, stage 1's output
rose 38 mV, where the schematic has it fall 9 mV, and stage 2's output fell to 0.65 V, below half
of vddd, as the driver came on. The extraction gave 2.9 fF from the inverse of az, which now also
drives the T-switch dummy, to stage 1's output along row 2's channels. Stage 1's output is now a
sensitive net, the coupling is 178 aF, and all five corners count no error.

Front end kicked through the level shift's mirror
-------------------------------------------------

``signoff sim signoff/hitpixel.toml drift --corner typical`` on the extracted core gave 85.5 e at
0 nA and 71.9 e at 1.2 nA, against 1.8 e and 1.4 e on the schematic. It was no leakage. The
amplifier output settled by 0.9 mV during the first microsecond after arm rose, and the node
followed through CAC. Removing the extracted wiring capacitance of one net at a time from the
run's netlist left the drift between 75 and 86 e for every net tried but the mirror gate of the
level shift, which brought it to 7 e. That gate had 1.5 fF to arm. Arm rising changed the level shift's current for a moment, and
the feedback took microseconds to restore the output. The mirror gate is now a sensitive net, its
coupling to arm is 74 aF, and the drift is 0.6 e and 1.8 e.

Noise bench on the extracted core
---------------------------------

``signoff sim signoff/hitpixel.toml noise --corner typical --at ileak=1.2e-9`` stops on the
extracted core with "no T-switch device in the auto-zero noise". ``benches/noise.py`` picks the
T-switch and the stage devices out of the noise listing by their schematic names
(``xcomparator.xaznode`` and the like), and the extracted core names its devices by number. The
schematic run gives 141.9 e. Until the script finds these devices by their nets, the noise row
cannot be measured on the extracted core.

Hit line left out of the trim logic's timing
--------------------------------------------

The first timing of the routed trim logic at the slow corner (``flow/corner.tcl`` on the flow's
first layout) reported the hit line's path to the synchroniser, bounded by ``set_max_delay``, but
``check_setup`` named the hit port as an input without a delay and the synchroniser's first stage
as an unconstrained endpoint. A port with no input delay has no clock, so the bound on it depends on
how the timer treats unclocked starts. The hit port now has a zero input delay that only clocks it,
the bound of 2 ns is set with ``-ignore_clock_latency``, and its hold check is a false path.
``flow/run.py`` fails when ``check_setup`` reports anything, so a path that the constraints leave
out can't pass unseen.

Co-simulation time reversal in the model's device runs
------------------------------------------------------

The first model bench ran its block simulations on the sequencer rig. A run with one comparator
device's threshold shifted (``signoff sim signoff/hitpixel.toml model --corner typical``, device
stage 1's input) stopped with "time reversal (1.5e-07 to 1.489e-07) in Icarus Shim VPI", a step
rejected by 1.04 ns, beyond the logic's 1 ns precision. The model's block runs need no logic, so
they now run on ``benches/rig_strobed.spice``, which drives az, arm, inj and the trim code from
bench strobes. Only the calibration and the transistor trim still run the logic.

Model trip point from a slow ramp
---------------------------------

The first model took the comparator's trip point after auto-zero from a slow ramp on a test
capacitor at the node, with the comparator's delay removed by a second ramp at half the slope. At
typical it put the threshold at code 20 at 1818 e, where the transistor trim's bisection gave
1989 e (``signoff sim signoff/hitpixel.toml model --corner typical``). A detector pulse at the node
decays within a few hundred nanoseconds, so the comparator needs more overdrive than a ramp
gives it. The trip point now comes from a bisection of a test pulse that has the follower's own
pulse shape, taken from the gain run.

First auto-zero from the operating point
----------------------------------------

At slow_hot the trim search chose code 23, where the trim bench's bisection then put the threshold
at 2067 e, although the search had seen a 2000 e injection fire at that code. The search runs
several auto-zeros, and the bisection measured its hit in the first hold. The first auto-zero
starts from the operating point's node level (the rig's ``.ic`` of 0.3 V, about 50 mV from the
trip point) and leaves a residual after 100 ns. In a deck with a second auto-zero, 2000 e fired at
code 23 and 1950 e did not. The trim bench and the delay sweep now measure their hits in the second
hold (a hold of 80 cycles in load mode), and the model's strobed rig starts with one auto-zero
before the one it measures. The threshold row's figures at slow_hot fell by about 70 e with this
change.

Coupling capacitance with its wiring
------------------------------------

The model refers the test charges at the node to the follower through CAC. Taken from the kit's
cap_cmim figures alone, CAC was 311.4 fF at slow_hot, but the extracted core adds 13.9 fF between
the node and the follower's net (the node sheet over the bottom plates). The model bench now
measures the coupling from a test step and a small detector charge at code 0 (325.5 fF at slow_hot,
the drawn value plus that wiring) and prints both.

Trip point that grows with the code
-----------------------------------

With the coupling measured, the model at slow_hot put code 23 at 1929 e and code 31 at 1350 e,
against 1989 e and 1366 e from the transistors in the second hold. The transistors' step was 77.9 e,
the model's 72.4 e. A lower code needs a larger pulse, which passes the trip point faster, so the
comparator needs more overdrive. The model bench now bisects the test pulse at codes 0 and 31, and
the model adds the trip point's change per code to the trim step.

Thresholds read as zero in the trim logic bench
-----------------------------------------------

The first run of the trim logic bench on its hand-written case (``vvp -n build/trim_logic_tb.vvp
+table=tests/cases/trim_logic_table.txt``) found code 0 with the low flag for a pixel whose
thresholds fire from code 17, and on the full table of the model's pixels vvp stopped with a
segmentation fault (status -11). Icarus 13 did not write an element of a real array that was passed
as the output argument of an automatic task, so every threshold stayed at zero, and the noise array
filled the same way crashed it. The bench now reads each number through a function that returns it,
and the same case gives codes 17, 0, 31 and 16 as worked out by hand.

Trim logic bench run time
-------------------------

The first full run of the trim logic bench (``python3 -m benches.trim_logic``, 122 pixels at 128
injections a step) took 55 s, because Icarus runs the sequencer at about 0.3 million cycles a second
and each pixel's search takes about 110,000 cycles. A process that evaluated the drifting threshold
at every clock edge cost about a third of that. It now waits until a stuck case starts, the search
is split over two Icarus runs at once, and each corner gives 20 pixels at 128 injections and 8 at
one to four injections. ``signoff sim signoff/hitpixel.toml trim_logic`` takes about 21 s.

Stuck case of the logic bench's own test
----------------------------------------

The hand-written stuck case first put the threshold at 50 e with a drift of 100 e per 10 us and a
hold of 10 us. The line stuck, the forced auto-zero came in time, and the bench still reported the
hit line high in 501 samples after it, because the threshold drifted to zero again 5 us after the
auto-zero, inside the 10 us that the bench watches. The logic was right and the case was not. The
case now starts at 150 e with a hold of 20 us, so the line sticks 15 us after each auto-zero, and
the model's pixels stick about 190 to 200 us after theirs.

Quiet window cases forced by the time-out
-----------------------------------------

The first Icarus cases of the quiet window (``make tb``) ran in holds of 100 cycles. Each charge
just before the scheduled arm fall kept arm high as it should, but the auto-zero came 3.7 to 3.9 us
after the hit instead of 1.19 us. The deferral's time-out of one hold (1 us) keeps running through
the window, so it ran out before the hit line had been idle for 1 us, and the logic forced the
auto-zero with arm low for 3 us. The logic was right and the cases were not. They now run in holds
of 400 cycles, and one more case checks the forced auto-zero when a hit falls in every window. The
existing deferral case moved from an auto-zero 1.04 us after the last hit to 1.19 us, the window
and its 150 ns.

Stuck cases timed from the priming pause
----------------------------------------

With the priming auto-zero, the four stuck cases of the logic bench (``python3 -m
benches.trim_logic``) failed: arm fell 1311.12 us after it rose, where the time-out gives
1310.70 us. The bench took the first rise of arm after reset as the start of the hold, and that
is now the 300 ns pause after the priming auto-zero, 42 cycles ahead of the first hold. The bench
now waits for the second rise of arm, and counts a first hold or first injection that follows
fewer than two auto-zeros as a sequence error.

Shift current's copy unlike its source
--------------------------------------

The copy that feeds the level shift was drawn as one 4 um finger over a lying 0.5 um finger, while
the composite source it copies had eight 5 um fingers over one standing 5 um finger 16 um away. A
narrow finger of the kit's NMOS conducts less than its share of a wide one, so the copy was not a
tenth of the source. An operating point of the front end's schematic with its bias replica, at the
five corners and at 0 and 1.2 nA (a deck that is not kept), gave the copy 0.91 to 1.20 uA and left
the source's lower device in triode by 16 to 47 mV. The source is now ten 4 um fingers over ten
0.5 um fingers, and its bias replica the same, so the copy is exactly one finger of each. The same
run gives the copy 1.20 to 1.21 uA and the lower device 18 to 29 mV in triode. In the layout the copy
stands between the two halves of the source's upper device in row 1, and its lower finger stands in
the middle of the lower device's column, so that both share one centroid.

Model agreement blind to the model
----------------------------------

The model's agreement row compared the model's trimmed threshold with the transistors' trimmed
threshold. Both lie within a trim step below the same calibrated injection, whatever the model
holds. With the threshold step S_arm of the committed parameters scaled by 1.2, the model's Q(0)
moved by 501 to 626 e over the corners and the agreement stayed between 6.2 and 26.8 e (model, from
``model/parameters``). The model bench now compares at the transistors' code: the model's
threshold at the code that the transistor search found, against the transistors' threshold
measured there by bisection. The same scaled step then misses by 478 to 617 e, and U scaled by 1.2
by 207 to 342 e. A test holds every corner's committed parameters to a miss of more than 60 e with
either scaled.

Trim weights typed into the model
---------------------------------

The model took its trim weights as the binary 1, 2, 4, 8 and 16 units written in ``model/pixel.py``,
and only their mismatch from the listing. The planted fault of the largest weight on bit 3's plate
therefore moved no model figure. Code 31 still switches 31 units, so even the unit step, which comes
from the ramps at codes 0 and 31, stayed the same. The model bench now reads the unit count of each
weight from the extracted listing, and the model's threshold at a code follows the units that the
code switches. The short bench ``model_steps`` gives the model's largest code-to-code step error
from those counts, with the step's size from the node's rise at arm at codes 0 and 31. It gives 0
steps at typical on the drawn core and 32 steps with the fault applied to a copy
(``signoff sim signoff/hitpixel.toml model_steps --corner typical``, extracted core). It took 14 to
22 s at typical, where the whole model bench took 15 min 32 s before the changes below, so the fault
now reruns the short bench at each corner.

Committed model parameters never compared
-----------------------------------------

The logic bench, the plots and the datasheet read ``model/parameters``, which nothing compared with
the model bench's own run, so a circuit change left them stale with CI green. The model bench now
prints its largest difference from the committed parameters of its corner (row model_parameters,
at most 1 %). Terms that lie near zero, such as the auto-zero step and the trip step, are not held
to their own size but converted to electrons over the codes that they act on and held to the
threshold before trim. At typical the largest difference is 0.094 %, in the transistor threshold,
whose bisection now closes on other end points within its 10 e. ``make model-parameters`` copies
the new parameters even though this row misses, as it must whenever the circuit has changed.

S-curve fitter accepted a V
---------------------------

The fitter only asked that the hit fractions cross half, so a V-shaped scan fitted to one of its
two edges. It now refuses a curve that turns back against its overall direction by more than four
binomial sigmas of the two points' pooled fraction, or at all when no trial counts are given. Scans
of 64 injections a point with binomial noise still fit.

Co-simulation time reversal from a delayed az
---------------------------------------------

To stop the trim search once the logic had set its code, the first try stopped on a copy of az
delayed by a 100 kOhm and 1 pF bench filter after done. The search then stopped with "time reversal
(1.5e-07->1.482446241e-07) in Icarus Shim VPI" (``signoff sim signoff/hitpixel.toml model --corner
typical``), because the filter's node changed the solver's step control. The search now stops when
done and az are both high, which is the clock edge that sets the code, and resumes for 50 ns with
no element added.

Model bench run time
--------------------

The model bench took 15 min 32 s at typical (13 min 54 s of CPU) on this machine while three other
workers shared it, with 54 runs: 26 pulse runs, 12 transistor bisection runs, 9 sensitivity runs and
the rest. Each bisection now starts from a guess with both ends simulated, and falls back to the
full range on the side where an end turns out wrong. The pulse bisections start two resolutions
either side of the amplitude that the committed parameters predict from the ramp, and close in four
runs a code instead of thirteen. The transistor bisection starts between the calibrated charge plus
20 e and one model step less 20 e below it, because the search saw the charge fire at its code and
not at the code below, and takes six runs instead of twelve. The pulse runs end 600 ns after the
pulse, where it has fallen below 1 % of its peak, and every firing run stops at the hit, after the
node's lowest level. The search stops once its code is set. Every resolution is kept. The same
bench then took 5 min 51 s (5 min 47 s of CPU) at typical in 31 runs, with one other bench running
beside it, and gave parameters within 0.094 % of the committed ones. The trim bench, which shares
the search and the hit runs, gave the same code, thresholds and step at typical and 0 nA as in the
CI run of the datasheet (1978.3 e at code 20, Q(0) 3294.7 e, step 67.52 e).

Nofill datatypes in the extraction
----------------------------------

The first fill exclusion drew the kit's nofill datatype (23) of Activ, GatPoly, every metal and both
top metals over the unit array and the amplifier input. DRC passed, and LVS failed with no rppd and
62 NMOS and 37 PMOS in the layout against 58 and 34 (``signoff run signoff/pixel_core.toml --only
drc,lvs``). Without Activ's nofill LVS passed, but ``signoff extract signoff/pixel_core.toml
pixel_core`` then gave the node 1.5 fF to vss instead of 14.1 fF and 22 aF to the inverse of az
instead of 326 aF. Magic reads each nofill datatype as an obstruction on its own plane wherever no
shape of that layer lies. On the active plane that cut the resistor's body and split devices, and on
the metal planes it took the place of the space beside the wires, so their coupling went missing
(Metal4's nofill alone took the node's coupling to arm from 107 aF to 65 aF, and GatPoly's moved
the couplings by up to 3 %). ``layout/nofill.py`` now draws the kit's NoMetFiller layer instead,
which every metal and top metal filler of the kit respects and which Magic puts on a plane that it
does not extract. The extraction is then the same as without it. Activ and GatPoly fill are not
excluded, so the fillers may still place diffusion and poly squares under the two areas, below
every metal level.

Comparator node coupled to the strobes
--------------------------------------

The extracted core gave the comparator node 326 aF to the inverse of az, 107 aF to arm and 92 aF
to az (``benches/coupling.py`` on the netlist of ``signoff extract signoff/pixel_core.toml
pixel_core``), while a strobe's swing through about 178 aF moves the node as far as one trim step.
Removing one piece of wiring at a time from a copy of the layout and extracting it again with the
Magic commands that signoff uses showed where it came from. The node's stubs and trunk crossed the az and azb tracks above stage 1, the node
came down from the array right over the azb track that feeds the T-switch, the az and azb trunks
stood within Magic's 8 um fringe reach of the node's stubs with nothing between, and the trunk of
arm in two trim bits ran under the gap between two columns of plates, which had no shield. The
node's track above stage 1 is now the lowest of its channel, with vss on the level above it, so
no stub or trunk of the node reaches the strobe tracks. The node comes down at the right edge of
its cell, over stage 1's input, with Metal4 on vss under the rest of the cell. The az and azb
trunks moved to the core's left edge behind a Metal3 trunk on vss, Metal4 on vss now runs under
the column gaps as well as the row gaps wherever no plate track crosses, and the trim bit's arm
trunk moved under a plate. The same bench gives 69 aF to the inverse of az, 68 aF to arm and 20 aF
to az, and at most 14 aF to any trim bit's enable or disable line.

Level-shift mirror beside the injection switches
------------------------------------------------

With the copy drawn beside the composite source, the mirror's line came up through the right edge
of the core next to the injection plate's trunk, and the extraction gave the mirror gate 453 aF to
the injection plate and 148 aF to the inverse of inj, which it had not seen before, and the copy's
source 1.9 fF to the amplifier output, from a track on the level next to the output's. A Metal3
trunk on vss now stands between the mirror's trunk and the injection trunks, a vss track runs
between the mirror's track and the injection switches' gate tracks, and the output's track is
the lowest of its channel. The second half of the source's upper device is drawn with its source
on the left, so that the copy's source stands next to the source's own source rather than next to
the output. The mirror gate then sees no injection net above 33 aF, arm at 74 aF as before, and the
copy's source 30 aF of the output.

Injection level on the column's gate bar
----------------------------------------

Moving the injection level's track up a level above row 2 shorted vcal to vbn_csa in LVS
(``signoff run signoff/pixel_core.toml --only drc,lvs``). The lowest finger of the composite
source's column stands just above that channel, and its gate contact runs 6 um along the finger at
x 42.3 to 48.3 um, so the Via1 pad of the new track landed on it. The track went to the channel's
lowest level instead, clear of the column.

Metal3 area of a shield's via
-----------------------------

The via stack that ties the vss track under the T-switch's strobe tracks to the Metal4 shield
above it failed M3.d, because its Metal3 was only the two 0.2 um by 0.3 um via pads. A 0.2 um by
0.75 um piece of Metal3 now joins them.

Circuit faults after the layout rewrite
---------------------------------------

The planted circuit faults of ``signoff/hitpixel.toml`` patch the schematic only and rebuild the
core with ``make layout``. The layout script they were written for read the schematic, so the
drawn core took the fault with it. The rewritten script holds the core as values, so under either
patch the drawn core no longer matched its schematic, and LVS, not the row named in the fault,
would have failed. Each patch now carries the same slip into the layout script, and applied to a
copy each builds a core that LVS matches with its patched schematic.

Comparator node below vss after very large hits
-----------------------------------------------

A 100 ke hit at fast_hot took the comparator node to -90 mV on the extracted core (a deck of the
strobed rig with the charge in the hold, code 16, 0 nA). The follower output fell from 0.69 V to
0.03 V, and CAC carried 0.54 of that to the node, which rests only 0.26 V above vss at fast_hot. The
T-switch's node-side device then conducted from its held middle, and the node ended the hold 7 mV
higher, about 1.1 ke of threshold. 25 ke left the node at 0.10 V and 45 ke at -0.03 V.

Two fixes were tried on the schematic with the same deck at typical, fast_cold and fast_hot:

- Stage 1's input at 1 um by 2 um (and stage 2's stack at 1.5 um by 2 um) instead of 2 um by 1 um
  raised the trip point by 70 to 110 mV, so a 100 ke hit left the node at 7 mV at fast_hot. The
  noise bench at slow_hot rose from 159.8 e to 193.2 e, and the guard at arm rise failed at
  slow_cold (a column current of 5.9 uA in one sample). It was dropped.
- A clamp on the follower output from vfb, which tracks the amplifier's baseline, was kept. One
  short device switched on too early: 0.15 um by 0.13 um took 7.8 % off the node step of a 25 ke
  hit at fast_hot. A stack of two 0.3 um by 0.13 um devices took 2.8 % off it and kept the node at
  10 mV after 100 ke. The clamp's knee is a follower's exponential, about 40 mV at 85 C, and the
  room between a 25 ke hit and vss at fast_hot is about 0.15 V of follower output, so a stronger
  or weaker clamp moves along this trade and does not leave it.

On the drawn core with the stack (the same deck, before the node's shields were drawn), 100 ke
leaves the node at 16 mV (0 nA) and 24 mV (1.2 nA) at fast_hot, and the threshold after it rises by
1.0 and 1.2 mV at the node, about 160 and 190 e, where it rose by 1.1 ke before. The clamp takes 1.5 %
(0 nA) and 2.1 % (1.2 nA) off the node step of a 25 ke hit at fast_hot, and 0.2 % or less at
typical and fast_cold. The clamp stays off at the slow corners and at typical, where the node never
comes near vss. The channel bench's case of 100 ke followed by 2500 e in the same hold prints the
node's lowest level (``channel.large_node_min_mv``, 24.4 mV at fast_hot and 1.2 nA in ``signoff sim
signoff/hitpixel.toml channel --corner fast_hot --at ileak=1.2e-9``).

Guard current from strobe edges on the drawn core
-------------------------------------------------

The first guard bench on the drawn core read 293 to 312 nA at fast_hot and 459 to 507 nA at
fast_cold over 10 samples, against 250 nA (``guard``, 1.08 V, core before the shields). Every peak
sat within a nanosecond of arm falling, with an opposite peak beside it. The extracted core couples
the strobe edges into the column through its wiring, and each spike carries under 0.2 fC, which
moves a 4 pF column by less than 0.1 mV. The schematic bench had no such coupling. The bench now
reads the column current through the column's own time constant, 2.5 kOhm into 4 pF, which a false
hit of several uA for tens of ns passes, and prints the unfiltered peak beside it. The same run gave
2.4 to 3.0 nA filtered at fast_hot and 2.5 to 2.6 nA at fast_cold, and guard margins of 21.7 and
19.1 mV at the least.

Hit sequences at the auto-zero in one run
-----------------------------------------

The channel bench's cases before a scheduled arm fall, during an auto-zero and of 100 ke each need
the logic's schedule to within a few ns, and a hit that the logic sees defers the next auto-zero by
an amount that depends on the analog recovery. A case placed after another in one run therefore
landed at an unknown point of the schedule. Each case now starts from a reset of the logic, which
the sequencer fixture can pulse again during a run, and the schedule comes from a short reference
run at a hold of 100 cycles. A hold's fall grows by one clock per cycle of hold, and the bench checks
that the charge meant for the auto-zero arrived while az was high and that the long hold of the
100 ke case started where the reference's did.

Shift current's copy short of headroom at slow_hot
--------------------------------------------------

With the copy drawn as one finger of its composite source, the headroom row missed at slow_hot:
45.0 mV at 0 and 1.2 nA against 50 mV, least at the copy's upper device (the CI run of commit
d18c2bb). The copy now carries its full tenth of the source, 1.20 uA where the old copy carried 0.91
to 1.19 uA, so the mirror's diode drops more and leaves the copy less of its drain. The diode and the
lift device of the mirror are now 3 um wide instead of 2 um, which lowers the diode's Vsg. The
headroom bench on the schematic at slow_hot and 0 nA gives the copy 91.9 mV (121.3 mV at 4 um), and
on the redrawn core 72.3 mV least, at the input device (``signoff sim signoff/hitpixel.toml headroom
--corner slow_hot --at ileak=0``). The noise bench on the schematic at slow_hot and 1.2 nA moved
from 159.8 e to 160.1 e.

Node off its trip point in the noise bench's transient
------------------------------------------------------

The noise bench failed at typical and 1.2 nA in the same CI run: "stage 1 is not linear: 101.8 and
94.42 uV/e for 20 and 40 e". The node floats in the transient, held only by the 1 GH inductor that
closes stage 1 at DC, and the first steps from the operating point moved it by about 0.5 mV, which
stage 1 raised to 11 mV at its output, off the trip point where its gain is highest. A rerun of the
same netlist with other saved vectors moved it by 0.7 mV, so the offset depended on the solver's
first steps. A switch now ties the node to stage 1's output for the transient's first 0.5 us, and
its control source is 0 V at DC, so the operating points, .ac and .noise see it open. The bench at
typical and 1.2 nA then gives a stage 1 output 0.01 mV from its trip point, gains of 129.8 and
129.6 uV/e, and 145.4 e.

Co-simulation time reversal in the drift bench
----------------------------------------------

On the core whose Metal5 plates stand 0.24 um apart, the drift bench at slow_hot and 1.2 nA stopped
with "time reversal (1.6e-07->1.587090587e-07) in Icarus Shim VPI" (CI run of commit 8fd692f,
extracted core). The deck allowed steps of up to 5 ns, and the solver rejected one 1.3 ns behind
the co-simulated logic, beyond the shim's one tick of 1 ns. The deck's largest step is now 1 ns, as
in the command benches' repeat after a reversal, and the bench at that corner gives 12.6 e in 34 s
(``signoff sim signoff/hitpixel.toml drift --corner slow_hot --at ileak=1.2e-9``).

Metal5 plates under M5.e
------------------------

The unit array's plates stood 0.21 um apart at a pitch of 3.41 um, and the load's plate 0.21 um
below CF's and Cinj's, where M5.e asks 0.24 um beside lines wider than 0.39 um over more than
1.0 um: 175 places, none of which the kit's deck reported as the sign-off runs it. The pitch is now
3.44 um and the load and the front end's capacitors moved apart. The 0.2 um Metal4 shields under the
wider gaps then left 0.02 um of each gap open, and the node's coupling to arm rose from 67.6 to
80.2 aF (coupling bench, extracted core). At 0.28 um the shields cover the gaps again, and arm
couples 64.0 aF.
