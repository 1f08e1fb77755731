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

Noise estimate method
---------------------

The auto-zero weighting 2 (1 - cos 2 pi f t) swings many times within one segment of a log
frequency grid above a few 100 kHz, and a plain trapezoid read the follower term about 4.5 % low.
The integration now weights each segment by the exact integral of the weighting. Two approximations
remain, and both make the estimate high: the node spectrum with the auto-zero loop closed is summed
up to 10 GHz although the opening switch stores less of its top end, and front-end noise that passes
the closed loop is counted in both terms (about 5 e at typical).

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
The lower device runs at the edge of saturation by design and the headroom bench leaves it out. The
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

The higher charge gain lowered the untrimmed threshold by about 10 %, and the equal injection
capacitor changed the calibration level. The references are now vth = 0.78 V, vtrim = 33 mV and a
nominal vcal of 32 mV, which is 2000 e on the 10.0 fF of Cinj at typical. The trim bench
(``signoff sim signoff/hitpixel.toml trim --samples 0``, schematic) gave:

.. list-table::
   :header-rows: 1

   * - Corner, leakage
     - Q(0) (e)
     - Step (e)
     - Code
     - Trimmed threshold (e)
   * - typical, 1.2 nA
     - 2872
     - 61.1
     - 15
     - 1962
   * - fast_cold, 1.2 nA
     - 2360
     - 52.4
     - 7
     - 1989
   * - slow_hot, 0 nA
     - 3473
     - 69.7
     - 22
     - 1956

Q(0) spreads by a factor of 1.47 over the corners, mostly through the capacitor corners of CF,
while the budget of 2400 to 3460 e allows 1.44. No single vth fits both ends, so vth centres the
spread, and fast_cold and slow_hot fall 40 e and 13 e outside the budget. If the untrimmed sigma
is still near the 67 e measured on the previous front end (not rerun), the mean less 4 sigma at
fast_cold stays above 2000 e and the mean plus 4 sigma at slow_hot below 3860 e, so every pixel
still trims. The other corners and leakages were not run with these references.
