Design review
=============

The plan of filterless_hitpixel was reviewed before design, against the specification alone. The
reviews worked by hand from the kit's process specification, layout rules and model files, and
simulated nothing. A second review of the plan and the specification followed, also by reading.
The first channel on transistors was then reviewed by reading its cells and benches and by single
bench runs (findings D1 to D7). The level shift that D3 brought into the charge amplifier changed
the plan, so the changed plan was reviewed once more against the specification alone, with hand
estimates and small decks of the reviewer's own (findings A1 to A4). Building the threshold model
and comparing it with the transistor trim at every corner gave findings M1 to M3, which came from
simulation runs and were not reviewed apart. The signed-off channel was then reviewed by reading its
cells, benches, model, logic and layout and by single runs with inner nodes saved (findings E1 to
E12 and the smaller findings after the table). The table keeps each failing case, its severity, the fix that the design carries, and the bench and
printed figure that cover it. Every bench named here is a deck in ``benches/`` that ``signoff run``
runs at the corners of ``signoff/hitpixel.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With arm high and no charge, stage 2 rests high. An NMOS driver gated by stage 2 would sink
       5 uA at idle and release the column on a hit, so the converter would report a hit for the
       whole hold.
     - Blocks every row at the column
     - The driver gate is a vddd NOR of stage 2's output and the inverse of arm.
     - channel bench, ``channel.errors`` (no false hit at idle over several holds, every hit above
       threshold seen)
   * - R2
     - In the hold, stage 1's output rests near 0 V. A single NMOS switch from the node to it sees
       Vgs near 0 V and 0.4 V across it, and leaks 20 to 200 pA at 85 C, up to 700 e of drift in 10 us.
     - Blocks drift at fast_hot
     - T-switch of two NMOS in series, the middle node held at vaz near stage 1's trip point while az
       is low, sized for on-resistance at slow_cold.
     - drift bench at typical, slow_hot and fast_hot moved to 85 C, ``drift.drift_e``, with the
       node-side device's ``drift.switch_vds_mv`` and ``drift.switch_vgs_mv``
   * - R3
     - The converter's common-gate device was fed by a fixed 22.5 uA load and could not carry
       I_sink + I_hit. The column then fell 0.3 V on a hit and needed 0.5 us to recover, so two hits
       in that window merged.
     - Degrades margin
     - The common-gate drain feeds a diode-connected PMOS, and its mirrored copy is compared with
       I_sink + I_hit / 2, so the common-gate device stays saturated.
     - channel bench, ``channel.swing_mv`` and two hits 1 us apart counted in ``channel.errors``
   * - R4
     - A 1.14 um square unit is below the kit's 1.3 um2 MIM minimum, and the kit's Magic generator
       draws nothing under 2.0 um, so a drawn unit would differ from the schematic by a factor of 3.
     - Blocks DRC and LVS of the core
     - Cu is 2.0 um by 2.0 um (6.3 fF) in schematic and layout, CAC is 45 Cu, CTH 2 Cu, vtrim near
       37 mV.
     - the schematic cells use exactly this unit, and the drawn core places the kit generator's
       2 um unit. ``signoff/pixel_core.toml``, checks drc (no violation) and lvs (a match, each
       capacitor group compared by area).
   * - R5
     - If az rose while arm was still high, stage 1 would be forced to its trip point, which can lie
       above stage 2's, and stage 2 would fire for 10 ns with the driver enabled at every auto-zero.
     - Blocks function
     - arm falls first and disables the driver, az rises 10 ns later, and arm rises 10 ns after az
       falls (``rtl/trim_search.sv``).
     - channel bench, ``channel.errors`` (no hit during any auto-zero)
   * - R6
     - The trim range was budgeted at code 16. A pixel 4 sigma low at a corner could have Q(0) under
       2000 e, and then no code trims it.
     - Degrades margin
     - The budget is set on Q(0): the mean Q(0) less 4 sigma is at least 2000 e, and the mean plus
       4 sigma at most 3860 e, at every corner.
     - trim bench, ``trim.q0_e`` and ``trim.q31_e`` at every corner, and ``trim.untrimmed_e`` over
       mismatch samples
   * - R7
     - An auto-zero taken while the charge amplifier recovers from a 25 ke hit stores the residual,
       which raises the threshold for the next hold, and a 2500 e hit there is lost.
     - Degrades margin
     - The trim logic defers each auto-zero until the hit line has been idle for 1 us.
     - channel bench, ``channel.errors`` (a 25 ke hit just before a scheduled auto-zero, then a
       2500 e hit in the next hold)
   * - S1
     - The deferral of R7 had no bound. A hit line stuck high (a long hold at 85 C that lets the node
       leak past the trip point, or a paused sequencer clock) would defer forever the auto-zero that
       clears it, and the pixel would stay dead.
     - Degrades function
     - After a deferral time-out the logic drops arm, waits 3 us for the charge amplifier to
       recover, and auto-zeroes whatever the hit line shows.
     - trim_cases bench (``tb/trim_search_tb.sv`` in Icarus), ``trim_cases.stuck_hit_failures`` in
       the project's row stuck_hit_recovery. The trim_logic bench around the model holds pixels of
       slow_hot and fast_hot live through the longest hold while their thresholds drift down at the
       drift limit until the hit line sticks, and checks the forced auto-zero's time and the line
       after it (``trim_logic.stuck_failures``, counted in ``trim_logic.failures``, row logic_bench).
   * - D1
     - The noise estimate left the comparator out. In the hold-state operating point the node
       floated at its ``.ic``, stage 1 rested off, and only the follower output was analysed, so
       neither stage 1's noise nor its bandwidth was seen. Follower noise above the auto-zero
       loop's bandwidth was counted twice.
     - Blocks noise (the figure was unsound)
     - A bench-only DC path holds the node at stage 1's trip point, the noise is read at stage 1's
       output and referred to the input by the charge gain to that output, and each source is
       weighted by what the auto-zero stored of it, taken from ``.ac`` runs of both states. Stage
       1's peaking through its shared load bias was found and removed.
     - noise bench at every corner, ``noise.enc_e`` and ``noise.stage1_peaking``; the integration's
       known-answer tests in ``tests/test_noise.py``
   * - D2
     - The noise row was met by 7 e at slow_hot, and the drawn core adds input capacitance.
     - Blocks noise on the extracted core
     - Front end resized, bias masters of 8 and 4 units at the periphery, input device shortened to
       0.3 um. The corrected estimate went from 193 e to 160 e at slow_hot on the schematic and is
       163 e on the extracted core. Six attempts toward 150 e are recorded in the design notes
       (Noise at the worst corner); the floor is the feedback PMOS with the leakage's shot noise.
     - noise bench on the extracted core at every corner, ``noise.enc_e`` (row noise)
   * - D3
     - The cascode PMOS was out of saturation at fast_hot, because the feedback held the output at
       the input's level and the input and cascode shared only the input's Vsg. The open-loop gain
       was 34 to 39 dB.
     - Degrades margin
     - The feedback returns from a node 0.1 V above the output (a copy of the source current through
       83 kOhm of rppd), and the source is a composite of a long lower device under a wide upper one.
     - headroom bench, ``headroom.least_mv`` in the project's row headroom at every corner;
       ``stability.open_loop_gain_db`` at every corner
   * - D4
     - The follower sink had 21 mV of headroom at slow_cold and 1.2 nA. At fast_hot the column sat
       at 0.22 V, leaving 40 mV on the converter's sink, 27 mV on its reference and 60 mV on the
       pixel driver's sink.
     - Degrades margin
     - Follower devices in weak inversion. The column level is raised to 0.31 to 0.40 V, the
       converter's sink and reference units are twice as wide, and its diode load and copy are
       64 um by 0.7 um.
     - headroom bench, row headroom (at least 50 mV at every corner and leakage)
   * - D5
     - The false-hit guard at arm rise did not hold over mismatch: stage 2 rested 400 to 879 mV at the
       end of auto-zero over 10 samples at fast_hot and 1.08 V, so only the driver's enable delay
       kept the column quiet, and the bench's check ended inside that delay.
     - Degrades margin
     - Stage 2's input is three devices in series, so stage 2 trips 23 to 29 mV above stage 1's
       auto-zero level (about 13 sigma over the samples). The bench checks the column for 200 ns
       after arm rises.
     - comparator_step over 10 samples at fast_hot and 1.08 V, the project's rows arm_guard
       (``comparator_step.guard_col_na``) and arm_guard_margin (``comparator_step.guard_margin_mv``)
   * - D6
     - vbn_cmp reached no device in the comparator and would be a dangling pin in the layout.
     - Blocks LVS
     - The port and its bias are removed.
     - LVS of the drawn core in ``signoff/pixel_core.toml``
   * - D7
     - The comparator bench ran with vth 0.9 V and vtrim 37 mV while the other benches used 0.75 V and
       31 mV.
     - Degrades margin
     - vth, vtrim and vcal are set once, in ``benches/references.spice``, which every bench includes.
     - every bench that places the comparator or the injection
   * - A1
     - Cinj moves with the capacitor corner (9.0 to 11.0 fF), so a fixed vcal of 32 mV injects 1809 e
       at fast_hot and 2196 e at slow_hot, and a search by injection would trim 150 to 250 e away
       from 2000 e of detector charge.
     - Blocks threshold if vcal is not calibrated
     - No circuit change. Before every search the trim bench scales vcal so that one injection gives
       the same step as a 2000 e detector pulse at that corner, as a tester does with a source line,
       and the threshold row is judged by a bisection of detector charge, not of injected charge.
     - trim bench at every corner, ``trim.vcal_mv`` and ``trim.threshold_e`` (rows threshold and
       threshold_mismatch)
   * - A2
     - The level shift lowers the output by 77 to 108 mV in the direction that a hole signal swings.
       At slow_hot and 1.2 nA the source's upper device keeps 127 mV above Vdsat (about 10 ke of
       linear range), and at slow_cold and 1.2 nA the follower output idles at 0.18 V, so a 25 ke hit
       reaches 0.88 and 0.62 of its linear swing.
     - Degrades margin
     - None. CF of 10 fF makes 25 ke a 0.4 V step, which no supply of 1.08 V keeps linear. The
       discriminator needs only the leading edge of a large hit, and recovery after 25 ke was 2.3 to
       3.6 us, shorter than before the shift. A wider lower source device (10 um by 6 um) would
       restore most of the range and is left for a later revision.
     - channel bench at every corner: 25 ke hits counted and timed (``channel.errors``,
       ``channel.delay_ns``, ``channel.walk_ns``)
   * - A3
     - With ideal 3 uA and 2 uA loads, stage 2 trips only 11.8 to 18.1 mV above stage 1's auto-zero
       level, and 7.6 mV at the least of 40 mismatch seeds at fast_cold, before the switch's
       leftover charge and kT/C are taken off.
     - Degrades margin
     - With the real loads, which share vbp_cmp, the margin is 23 to 28 mV at the five corners and
       19.3 mV at the least of 10 samples at fast_cold with the analog supply at 1.08 V. The guard's
       rows now hold at fast_cold as well as fast_hot.
     - guard bench on the drawn core over 10 samples at fast_hot and fast_cold, 1.08 V, rows
       arm_guard and arm_guard_margin (E5)
   * - A4
     - The changed plan's figures were loose: the shift current is 0.91 to 1.19 uA, the shift 77 to
       125 mV, and the input device's margin at fast_cold is 55 mV with a mismatch sigma of 2 mV.
     - Cosmetic
     - The figures here and in the design notes come from the benches. The input device stays
       saturated at every corner.
     - headroom bench, row headroom at every corner and leakage
   * - M1
     - The trim bench measured its hits in the first hold after the operating point, where the
       first auto-zero starts 50 mV from the trip point and leaves a residual. At slow_hot the
       search chose code 23 from a 2000 e injection that fired, but the bisection then put the
       threshold at 2067 e.
     - Biases the threshold rows' figures by up to 70 e
     - The trim logic runs a priming auto-zero after reset (E3), so the trim bench and the delay
       sweep measure their hits in the first hold of the logic, and the model's strobed rig runs
       one auto-zero before the one it measures.
     - trim bench (``trim.threshold_e``) and model bench (``model.agreement_e``) at every corner
   * - M2
     - The comparator's trip point for a pulse grows with the distance that the pulse covers, so
       the transistors' trim step at slow_hot is 78 e where the static steps of the trim weights
       give 72 e. A model with a fixed trip point put code 23 60 e low.
     - Degrades the model's agreement
     - The model bench bisects a test pulse of the follower's shape at codes 0 and 31, and the model
       adds the trip point's change per code to the step.
     - model bench, ``model.step_e`` and ``model.agreement_e`` at every corner
   * - M3
     - With one injection a step, a noisy search leaves the trimmed sigma at 93 to 120 e (model,
       10,000 pixels a corner), above the specification's 80 e.
     - Blocks threshold_sigma for a tester that injects once
     - The trim procedure in the datasheet sets 32 injections a step and asks for 8 or more. The
       logic takes 1 to 255.
     - ``make model-records`` (trimmed spread against injections, ``doc/model_records.rst``), and
       the model bench's ``model.trimmed_sigma_e`` at 32 injections
   * - E1
     - A hit just before or during an auto-zero blinds the next hold. The deferral saw only the
       synchronised hit line, so it missed charges in the last 65 to 115 ns before arm fell, and
       the auto-zero stored the amplifier's depressed level. At slow_hot 4000 e 30 ns before arm
       fell lost both 2500 e hits of the next hold.
     - Degrades function, grows with hit rate
     - After the idle check the logic keeps arm high for a quiet window of 15 cycles (150 ns), the
       slowest measured hit (104 ns) plus synchronisation, and returns to the deferral on a hit.
       A charge in the window's last 100 ns or so, or while az is high, still cannot be seen. It
       costs the next hold, which the channel bench prints and the datasheet states with the
       fraction of hits lost at 10 kHz and 100 kHz a pixel (Operating sequence).
     - channel bench at every corner: at 0 nA, 4000 e 100 ns and 30 ns before a scheduled arm
       fall, each followed by 2500 e in the next hold (in ``channel.errors``, apart as
       ``channel.before_fall_errors``); at 1.2 nA, 25 ke while az is high, printed apart as
       ``channel.az_hits``, ``channel.az_hits_lost`` and ``channel.az_dead_us``, with the 2500 e
       hit of the hold after it in ``channel.errors``. Icarus cases (trim_cases).
   * - E2
     - A 100 ke hit at fast_hot took the comparator node to -83 mV, the T-switch's node-side device
       conducted, and the threshold rose by about 1.2 ke for the rest of the hold.
     - Degrades function
     - A stack of two short NMOS from vdda to the follower output, gated by vfb, takes over the
       follower's sink when the output falls about 0.4 V below vfb, which tracks the amplifier's
       baseline. The node stays above vss. The clamp takes 1.5 to 2.1 % off the node step of a
       25 ke hit at fast_hot and 0.2 % or less at the other corners (design notes, Comparator node
       below vss after very large hits), so the letter of "without lowering the signal up to 25 ke"
       is not met at fast_hot.
     - channel bench at every corner at 1.2 nA: 100 ke followed by 2500 e in the same hold (in
       ``channel.errors``, apart as ``channel.large_errors``), and the node's lowest level
       ``channel.large_node_min_mv``
   * - E3
     - The search's first step ran in the first hold after reset, which carries the first
       auto-zero's residual (the node starts 44 mV from its trip point at slow_hot).
     - Degrades margin
     - One priming auto-zero after reset, a pause of 30 cycles with arm high, then the normal
       auto-zero, before the first injection or hold.
     - trim bench in the first hold (``trim.threshold_e``); Icarus cases (trim_cases); the logic
       bench counts a first injection after fewer than two auto-zeros as a sequence error
       (logic_bench)
   * - E4
     - The comparator node coupled to strobes by more than a trim step: azb 326 aF, arm 107 aF, az
       92 aF in the extracted core.
     - Degrades margin
     - vss Metal4 under the array's column gaps where no plate track crosses them, the trim bits'
       arm trunk under a plate, the node's track lowest in its channel with vss above it, and the
       az and azb trunks behind a vss Metal3 trunk.
     - coupling bench on the extracted core, row node_strobe_coupling (``coupling.largest_af``, at
       most 90 aF)
   * - E5
     - arm_guard and arm_guard_margin ran on the comparator, trim array and driver schematics with
       old estimated loads.
     - Degrades margin
     - A new bench places the drawn core. Its column current is read through the column's own
       10 ns time constant, because the extracted core couples strobe edges into the column as
       spikes of a few hundred nA and under 0.2 fC; the unfiltered peak is printed beside it.
     - guard bench, 10 samples at fast_hot and fast_cold, 1.08 V, rows arm_guard
       (``guard.guard_col_na``) and arm_guard_margin (``guard.guard_margin_mv``)
   * - E6
     - The shift current's replica was not drawn like its master: one 4 um finger against 5 um
       fingers, lying against standing, 16 um apart.
     - Degrades margin
     - The source is ten 4 um fingers over ten 0.5 um fingers, and the copy one finger of each,
       drawn between the source's halves in the same orientation. The copy carries 1.20 to 1.21 uA.
     - LVS of the drawn core; headroom bench (row headroom)
   * - E7
     - The core had no fill exclusion, so chip fill would land beside in and node unextracted.
     - Degrades margin
     - NoMetFiller over the unit array and the amplifier input, which every metal filler of the kit
       respects. Activ and GatPoly fill are not excluded: their nofill datatypes make Magic's
       extraction read obstructions.
     - DRC of the drawn core (pixel_core configuration)
   * - E8
     - The layout script had grown into a general placer and router (1524 lines of Tcl).
     - Maintenance
     - One script of tables (759 lines): devices, taps, wells, subcells, tracks, trunks, a literal
       unit map and labels. An XOR against the old GDS showed no difference before the repairs.
     - XOR recorded in ``doc/layout.rst``; DRC and LVS (pixel_core configuration)
   * - E9
     - model.agreement_e compared two trimmed thresholds just below the same calibrated injection,
       so a model with its threshold step 1.2 times larger still agreed within 6 to 27 e.
     - Blocks the model row's meaning
     - The model's threshold at the code that the transistor search found is compared with the
       transistors' threshold at that code.
     - model bench, row model_agreement; a test in which a scaled step misses by 207 to 617 e
   * - E10
     - The model's trim weights were typed in, so the planted fault trim4_on_plate3 moved no model
       figure.
     - Blocks the fault's purpose
     - Each weight's unit count comes from the extracted listing. A short bench gives the model's
       largest code-to-code step error from the listing and two runs.
     - model_steps bench, row model_step_error; the fault trim4_on_plate3 fails it
   * - E11
     - The committed model parameters were never compared with the run, and their assembly had
       no test.
     - Degrades margin
     - The model bench prints its largest difference from the committed parameters of its corner,
       each relative to its scale. The assembly is one function with tests of both signs of the
       trip step and of the division of the unit step.
     - model bench, row model_parameters (at most 1 %); tests/test_model_bench.py
   * - E12
     - CI took 46 minutes against its 30-minute aim, mostly the model bench and its planted fault
       rerun at five corners.
     - Degrades margin
     - The model bench's pulse and transistor bisections and the trim bench's bisections start from
       guesses with a fallback to the full range, runs stop once their event has passed, and the
       model's planted fault runs the short model_steps bench. CI prints its wall time.
     - ``.ci/run`` wall time on a clean clone, in the README

Smaller findings of that review, and where each now stands:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Finding
     - Where it stands
   * - Sizing comments of xcopy, xsourcelow and the converter's decision point disagreed with the
       devices
     - ``cells/charge_amp.spice`` gives the copy's 1.20 to 1.21 uA and the lower device's 18 to
       29 mV in triode after E6, and ``cells/column_converter.spice`` gives a decision at 0.5 to
       2.1 uA of column current over the corners from a slow ramp on the converter alone.
   * - The design notes counted a 5 e overlap that the estimate no longer has, and quoted the
       noise floor from the schematic
     - Dropped, and the floor is quoted from the noise bench on the extracted core (Noise at the
       worst corner).
   * - The s-curve fitter accepted a V-shaped curve
     - It refuses a curve that turns back by more than 4 binomial sigmas (tests/test_scurve.py).
   * - The datasheet did not state the 0.5 ns tester hold that the flow's hold slack assumes
     - Stated under Trim logic in the datasheet.
   * - The trim procedure let a held code stand when the leakage or the temperature moves, and
       said trim[4:0] holds the code at done
     - The datasheet's Trim procedure says to trim again after such a change and to read trim[4:0]
       once az has risen after done.
   * - The kit's NW.b1 check runs in deep mode and missed two wells of different nets in a test
       layout
     - Open. The layout guide places subcells whose facing wells are on different nets 1.8 um
       apart, and no flat run of the rule was made.
   * - Metal5 plates 0.21 um apart along runs of more than 1.0 um break M5.e (0.24 um beside a
       line wider than 0.39 um), in the unit array and between the load and CF and Cinj. The
       kit's deck, as the sign-off runs it, reports none of them.
     - The array's pitch is 3.44 um, so its plates stand 0.24 um apart, and the load keeps
       0.24 um from CF, Cinj and the ring. The Metal4 shields under the gaps are 0.28 um wide
       (Pixel core layout, Capacitor array and Shielding). A KLayout space check of Metal5 at
       0.24 um over projections of more than 1.0 um, run once on this layout's GDS outside CI,
       finds none; CI does not run it. DRC and LVS pass (pixel_core configuration), and the
       coupling bench gives 68.9 aF at most (row node_strobe_coupling), both in the CI run of
       commit eb05f6d.
