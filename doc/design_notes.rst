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
