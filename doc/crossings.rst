Crossings
=========

The sign-off corners pair slow devices with cold and low supply and fast devices with hot and high
supply, with the passives on the same side. The specification's ranges also allow the crossings
below, so each block's shortest bench was run once at each of them, outside CI. The corners are in
``crossings/hitpixel_crossings.toml``, which includes the sign-off configuration and adds the three
crossings. You run them with ``make crossings`` (the script ``crossings/run`` passes its arguments
to ``signoff sim``), and the logs land in ``build/crossings/``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives (res, cap, hbt)
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - slow_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - fast_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs

Slow and cold at low supply (ss, 1.08 V, -40 C, passives wcs) is the sign-off corner slow_cold,
which CI runs with every bench.

Results
-------

These figures come from ``crossings/run --schematic`` (pixel_core simulated from its schematic,
because the drawn core did not yet match it), with ``--samples 0``, at 0 and 1.2 nA where a row
asks for both. Every block worked at every crossing, and no row was missed, so no crossing became
a row of its own.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Bench, figure
     - fast_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
   * - stability, least phase margin
     - 78.8 deg
     - 75.9 deg
     - 81.5 deg
   * - startup, worst settling
     - 5.2 us
     - 7.0 us
     - 5.3 us
   * - front_step, 2000 e at the follower
     - 25.1 mV
     - 25.7 mV
     - 21.8 mV
   * - front_step, follower baseline
     - 0.480 V
     - 0.204 V
     - 0.678 V
   * - comparator_step, auto-zero settling error
     - 0.001 mV
     - 0.000 mV
     - 0.006 mV
   * - comparator_step, guard margin at arm rise
     - 27.7 mV
     - 23.2 mV
     - 28.7 mV
   * - comparator_step, 4 ke delay at code 16
     - 16.4 ns
     - 15.3 ns
     - 16.7 ns
   * - column_step, hits counted of 2
     - 2
     - 2
     - 2
   * - column_step, column swing
     - 8.4 mV
     - 6.1 mV
     - 8.2 mV
   * - sequencer_smoke, code found (13 expected)
     - 13
     - 13
     - 13
   * - headroom, least margin
     - 60.2 mV
     - 60.0 mV
     - 64.3 mV
   * - drift at 85 C
     - 3.8 e
     - 2.0 e
     - 15.0 e
   * - noise at 1.2 nA
     - 151.4 e
     - 126.5 e
     - 157.4 e

The stability and startup figures come from the block benches that placed the charge amplifier
and follower schematics (``benches/stability.sp`` and ``benches/startup.sp`` of that time).
