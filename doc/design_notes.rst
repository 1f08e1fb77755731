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
