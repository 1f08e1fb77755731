Pixel core layout
=================

The pixel core (``cells/pixel_core.spice``: charge amplifier, follower, comparator, trim array and
driver) is drawn in Magic by ``layout/pixel_core.tcl`` from the kit's device generators. It is
46.72 um wide and 38.71 um high (1808.5 um2). The capacitors sit on the MIM layer over the
transistors, so the unit array and the front end's capacitors cover most of the core.

.. image:: pixel_core.png
   :alt: The drawn pixel core, transistors in four rows under the MIM capacitors

The picture is made by ``make picture`` (``layout/picture.py``) from the GDS of the last build.

Building it
-----------

``make layout`` runs Magic in batch and writes ``build/layout/pixel_core.gds`` and the ``.mag``
files of every cell into ``build/layout``. Nothing is written into the source tree. The script
reads the sizes, nets and ports from the schematic files in ``cells/``, so it prints what it read,
the rows it placed, the common centroid of each capacitor group and the trunks it gave the
capacitor nets.

You check the core with ``signoff run signoff/pixel_core.toml --only drc,lvs``, and
``signoff extract signoff/pixel_core.toml pixel_core`` writes its extracted netlist to
``build/extracted/pixel_core.spice``. The schematic that LVS compares is ``pixel_core.spice``
together with the five block files, which ``signoff/pixel_core.toml`` lists in that order.

Floorplan
---------

Coordinates are in um from the core's lower left corner.

.. list-table::
   :header-rows: 1
   :widths: 30 18 18 34

   * - Part
     - x
     - y
     - Contents
   * - Unit array, 11 by 11
     - 0 to 37.30
     - 0 to 37.30
     - CAC, CTH and the five trim weights (78 units) inside a ring of 40 dummies
   * - CF and Cinj
     - 37.51 to 44.56
     - 35.06 to 38.71
     - side by side, bottom plates joined as the input
   * - Load
     - 37.51 to 46.71
     - 25.65 to 34.85
     - amplifier output to vss, 8 um by 8 um
   * - Row 0
     - 0 to 46.72
     - 0.30 to 6.56
     - trim bits 4, 3 and 2
   * - Row 1
     - 0 to 43.22
     - 9.54 to 15.80
     - trim bits 1 and 0, injection inverter and switches (x from 34)
   * - Row 2
     - 0 to 45.95
     - 20.04 to 23.59
     - comparator with its two strobe inverters, charge amplifier sink and feedback (x from 34)
   * - Row 3
     - 0 to 45.73
     - 27.83 to 36.38
     - driver and follower sink, charge amplifier input, cascode and follower (x from 34)

The charge amplifier's devices stay right of x = 34, under the dummy column and the front end's
own capacitors, so no plate track of the array passes over them. Stage 1 of the comparator and its
T-switch sit at x = 1 to 6 in row 2, right under the cell where the node comes down from the array.
Each row is listed in the table ``floorplan`` of the script, bottom row first.

Capacitor array
---------------

Every unit is one 2 um by 2 um ``cap_cmim`` (6.3 fF), the same unit as the schematic's, at a pitch
of 3.41 um. The bottom plates (Metal5) stay 0.21 um apart, so each unit keeps its own net. The top
plates share one TopMetal1 sheet, which is the comparator node. The node comes down through the
inner cell of row 4, column 0, which holds only a Metal5 island under the sheet.

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - Bottom plate
     - Centroid (row, column)
   * - CAC
     - 45
     - sf
     - 4.00, 4.27
   * - trim weight 4
     - 16
     - plate4
     - 4.00, 4.00
   * - trim weight 3
     - 8
     - plate3
     - 4.00, 4.00
   * - trim weight 2
     - 4
     - plate2
     - 4.00, 4.00
   * - CTH
     - 2
     - threshold plate
     - 4.00, 4.00
   * - trim weight 1
     - 2
     - plate1
     - 4.00, 4.00
   * - trim weight 0
     - 1
     - plate0
     - 4.00, 4.00

The inner 9 by 9 cells hold the 78 units, the node's cell and two dummies beside it. Every group
but CAC sits in pairs mirrored through the array's centre, so its centroid is the centre, and
weight 0 takes the centre itself. The pairs are dealt out from the centre outward, so that each
group spreads over the whole array. CAC takes the mirrors of the node's cell and its two dummies,
which puts its centroid 0.27 of a column off the centre. The 40 ring dummies and the 2 inner ones
have both plates on vss, so they add no capacitance to the node and LVS drops them.

Each bottom plate goes down by Via4 to a Metal4 track under its row, one track position for each
net, and each net's track meets its Metal3 trunk. Metal4 lines tied to vss run under the gaps
between rows of plates, so that the node sheet sees vss there rather than the wiring below.

CF and Cinj are drawn as two squares side by side, 1.4 um apart so that their top plates keep
1.64 um of TopMetal1 space. Their Metal5 plates are joined, since both are the amplifier input.
The load hangs under them, and its top plate joins CF's. The amplifier output leaves below the
load, and the input's trunk comes down under the load's vss plate, 1.5 um from the output's trunk.

Transistors
-----------

The 82 transistors are drawn by ``sg13_lv_nmos`` and ``sg13_lv_pmos`` with gate contacts at the
bottom only and no vias, in four rows. Each row has a channel below it for the gates and a channel
above it for sources, drains, taps and the terminals of subcells. A terminal goes down or up on
Metal1 to its net's Metal2 track in that channel, and a net that spans channels joins them with one
vertical Metal3 trunk. Metal4 and up belong to the capacitors. The routines are in
``layout/placeroute.tcl``.

Every run of PMOS devices on one body net gets one NWell and a well tap at its start. A run of
NMOS devices starts with a substrate tap unless the last one lies less than 12 um back. The trim bit is drawn once
as ``trim_bit_1`` and placed five times. The strobe inverters are ``inverter_1`` (arm and az in the
comparator) and ``inverter_2`` (inj in the charge amplifier, with its smaller devices).

Shielding
---------

The script sorts nets into classes. The charge amplifier input ``in`` and the comparator node are
sensitive. The strobes, the trim and threshold plates, the logic nets and the column are switching,
and the amplifier output is a signal, since its coupling to the input adds to CF. A sensitive net's
track never runs on the level next to a switching or signal net's where the two overlap, its trunk
keeps 1.5 um from theirs, and no switching trunk crosses a sensitive track.

The couplings below come from ``signoff extract signoff/pixel_core.toml pixel_core`` on the
extracted layout of this build.

.. list-table::
   :header-rows: 1

   * - Net
     - To
     - Wiring capacitance
   * - node
     - trim and threshold plates
     - 0.31 to 0.34 fF for each unit, from the sheet over each plate's edge
   * - node
     - vss
     - 13.6 fF
   * - node
     - az, arm, vddd
     - 225 aF, 112 aF, 83 aF
   * - node
     - stage 1 output
     - 749 aF, mostly inside stage 1's own device
   * - node
     - column
     - 3 aF
   * - in
     - amplifier output
     - 898 aF, of which about 200 aF is CF's own fringe
   * - in
     - Cinj's plate
     - 497 aF
   * - in
     - inj
     - 11 aF
   * - in
     - column, arm, az
     - none
   * - sf
     - all plates
     - 126 fF, from the plate tracks under the CAC units

The coupling to the plates grows with each weight's units, so the trim steps keep their ratio.

Core bench
----------

``benches/core_hits.sp`` simulates the core alone, biased by the project's fixtures, at trim
code 16 with its column held at 0.3 V. After one auto-zero it takes three 1200 e and three
3000 e charges, 1 us apart, and counts the windows that fired wrongly, the idle ones included. The row ``core_function``
of ``signoff/pixel_core.toml`` holds that count to 0 at every corner, at 0 and 1.2 nA. The bench
also reads three inner nets of the extracted core (stage 1's output, the T-switch's middle node and
the driver's tail) by their schematic names. The row checks that the drawn core counts hits. How
close its threshold comes to 2000 e after trim is the trim bench's row.

Results from ``signoff sim signoff/pixel_core.toml core_hits --corner CORNER`` on the extracted
layout:

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Least large-hit current
     - Stage 1 trip point
     - Driver tail in a hit
   * - typical
     - 0
     - 4.78 uA
     - 341 mV
     - 2.6 mV
   * - slow_cold
     - 0
     - 4.45 uA
     - 428 mV
     - 2.9 mV
   * - slow_hot
     - 0
     - 4.69 uA
     - 358 mV
     - 3.8 mV
   * - fast_cold
     - 0
     - 4.79 uA
     - 329 mV
     - 1.9 mV
   * - fast_hot
     - 0
     - 4.98 uA
     - 259 mV
     - 2.9 mV

The charges keep about 450 e from the threshold at code 16. A sweep of the small charge in the
same bench (``--at small=...``) found that threshold between 1600 e and 1700 e at fast_cold and
between 2400 e and 2500 e at slow_hot, so 1500 e and 2500 e would have left 100 e or less.

The channel on the extracted core
---------------------------------

``signoff/hitpixel.toml`` lists the drawn pixel_core as a cell with its layout, so every bench that
places the pixel (the rig in ``benches/rig_core.spice``) simulates the extracted core, with the
column converter from its schematic. The estimated wire loads are gone, and the 15 fF bump pad is
part of the detector fixture.

Place pixel_core directly in a deck when you probe its inner nets. signoff renames a probe one level
below the core's instance, such as ``v(xpixel.xcomparator.first)``, to the extracted net's name, but
it leaves a probe that passes through a subcircuit of the deck's own unchanged, and ngspice then
finds no such vector. The rig therefore no longer wraps the core in a level of its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Leakage 0
     - Leakage 1.2 nA
   * - Hits counted wrong
     - 0
     - 0
   * - Trim code found
     - 17
     - 17
   * - Delay of a 25 ke hit
     - 27.7 ns
     - 27.7 ns
   * - Time walk from 4 ke to 25 ke
     - 13.2 ns
     - 12.6 ns
   * - Column swing
     - 7.9 mV
     - 7.9 mV

These come from ``signoff sim signoff/hitpixel.toml channel --corner typical`` on this build. Two
more rows were run once on the extracted core, at their worst corner of the schematic run.

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - Figure
     - Limit
   * - Input noise at 1.2 nA (.noise estimate)
     - ``noise --corner slow_hot``
     - 184.2 e
     - at most 200 e
   * - Threshold drift over a 10 us hold at 85 C
     - ``drift --corner fast_hot``
     - 2.7 e at 0 nA, 6.8 e at 1.2 nA
     - at most 100 e

The other corners and the other rows on the extracted core were not run here.

The stability and startup benches place the whole pixel core, so they simulate the drawn core like
the channel benches. The stability bench finds the charge amplifier's input device by its nets and
breaks the loop at its gate, which works on the extracted core's renamed devices too. Both were run
once, at typical, on an extracted core, and the design notes give the figures. The block benches
front_step and comparator_step place single blocks rather than the pixel. They include the blocks'
schematics themselves, so they still run, on the schematic blocks and not on the drawn core.

Changing the design
-------------------

A new size of any transistor or capacitor needs no edit. The script reads every size from
``cells/`` and places each row again from its left edge, so rows grow or shrink and the channels
follow. The core was rebuilt this way with Cinj equal to CF (2.45 um squares), an input device of
24 um in six fingers, and without the port ``vbn_cmp``, and it passed DRC and LVS at 48.09 um by
38.71 um.

A new port needs no edit either. The script labels each port on its trunk or track in the
schematic's order, and a port that reaches no device gets a Metal4 pad of its own. A new
transistor must be added to the table ``floorplan``, and the script stops with its name until it
is. A device that should belong to a repeated subcell goes into the table ``templates``.

Some changes do need work. The capacitor counts of the array are fixed by its 9 by 9 inner cells
(78 units, the node's cell and two dummies), and a different count would need another grid. The
charge amplifier's devices must fit right of x = 34 in their rows, and the front end's capacitors
must fit beside the array, or the core grows to the right. A transistor with ``m`` above 1 is not
drawn.
