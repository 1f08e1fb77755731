Pixel core layout
=================

The pixel core (``cells/pixel_core.spice``: charge amplifier, follower, comparator, trim array and
driver) is drawn in Magic by ``layout/pixel_core.tcl`` from the kit's device generators. It is
49.07 um wide and 47.92 um high (2351.4 um2). The capacitors sit on the MIM layer over the
transistors, so the unit array and the front end's capacitors cover most of the core.

.. image:: pixel_core.png
   :alt: The drawn pixel core, transistors and the level-shift resistor in five rows under the MIM capacitors

The picture is made by ``make picture`` (``layout/picture.py``) from the GDS of the last build.

Building it
-----------

``make layout`` runs Magic in batch and writes ``build/layout/pixel_core.gds`` and the ``.mag``
files of every cell into ``build/layout``. Nothing is written into the source tree. The script
holds the whole core as values: a table of transistors with their sizes, centres and nets, the
taps and wells, the subcells and where they go, the Metal2 tracks, the Metal3 trunks, the unit
array's map as a grid of letters, the front end's capacitors and the port labels. It reads nothing
from ``cells/``, so a change of the schematic needs the matching edit in the script, and LVS
tells you when the two disagree.

Magic writes the ``rppd`` resistor without its EXTBlock layer, and without that layer the poly is
no resistor to the kit's rules or to LVS. ``make layout`` therefore runs ``layout/extblock.py`` in
KLayout's batch mode on the GDS, which adds EXTBlock 0.18 um around every resistor that SalBlock
touches (Rppd.d) and closes the gaps between its strips. You need the ``klayout`` program for
``make layout``.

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
     - 37.51 to 45.17
     - 44.19 to 47.92
     - side by side, bottom plates joined as the input
   * - Load
     - 37.51 to 44.71
     - 36.78 to 43.98
     - amplifier output to vss, 6 um by 6 um
   * - Row 0
     - 0 to 44.12
     - 0.30 to 6.56
     - trim bits 4, 3 and 2
   * - Row 1
     - 0 to 49.07
     - 9.54 to 15.80
     - trim bits 1 and 0, the charge amplifier's composite source (x from 30.6)
   * - Row 2
     - 0 to 45.70
     - 19.20 to 22.75
     - comparator with its two strobe inverters, injection inverter and switches (x from 38.5)
   * - Row 3
     - 0 to 45.28
     - 27.41 to 37.09
     - follower sink, driver sink, level-shift resistor (x 17.45 to 34.67), follower, source copy
   * - Row 4
     - 0 to 46.84
     - 40.91 to 45.59
     - driver logic and switch, level-shift mirror, cascode, input and feedback devices (x from 28),
       the follower's output clamp (x from 44.8)

The charge amplifier's input and feedback devices sit in row 4, above the unit array (which ends at
y = 37.30) and partly under the load's vss plate, so no plate track of the array passes over them
or over the input's tracks. Stage 1 of the comparator and its T-switch sit at x = 0.75 to 7.41 in
row 2, right under the cell where the node comes down from the array. The driver's sink sits in
row 3 below its switch in row 4, at the left, so that the tail between them stays far from the
input. The table ``transistors`` of the script lists the devices row by row, bottom row first.

Capacitor array
---------------

Every unit is one 2 um by 2 um ``cap_cmim`` (6.3 fF), the same unit as the schematic's, at a pitch
of 3.41 um. The bottom plates (Metal5) stay 0.21 um apart, so each unit keeps its own net. The top
plates share one TopMetal1 sheet, which is the comparator node. The node comes down through the
inner cell of row 4, column 0, which holds only a Metal5 island under the sheet. The table
``unit_map`` of the script draws the array as it appears, top row first, one letter a cell: ``a``
for CAC, ``t`` for CTH, ``4`` to ``0`` for the trim weights, ``d`` for a dummy and ``n`` for the
node's cell.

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
weight 0 takes the centre itself. The pairs spread from the centre outward, so that each
group covers the whole array. CAC takes the mirrors of the node's cell and its two dummies,
which puts its centroid 0.27 of a column off the centre. The 40 ring dummies and the 2 inner ones
have both plates on vss, so they add no capacitance to the node and LVS drops them.

Each bottom plate goes down by Via4 to a Metal4 track under its row, one track position for each
net in the order of the table ``plates``, and each net's track meets its Metal3 trunk. Metal4 lines tied to vss run under the gaps
between rows of plates, so that the node sheet sees vss there rather than the wiring below.

CF and Cinj are drawn as two squares side by side, 1.4 um apart so that their top plates keep
1.64 um of TopMetal1 space. Their Metal5 plates are joined, since both are the amplifier input.
The load hangs under them, and its top plate joins CF's. The amplifier output leaves below the
load, and the input's trunk comes down under the load's vss plate, 1.5 um from the output's trunk.

Transistors and the resistor
----------------------------

The 90 transistors are drawn by ``sg13_lv_nmos`` and ``sg13_lv_pmos`` with gate contacts at the
bottom only and no vias, in five rows. Each row has a channel below it for the gates and a channel
above it for sources, drains, taps and the pins of subcells. Each terminal goes straight down or up
on Metal1 (Metal3 from a subcell) to the nearest Metal2 track of its net, which the table
``tracks`` gives by its height and x range. A net that spans channels joins them with a vertical
Metal3 trunk from the table ``trunks``, and a trunk takes a Via2 wherever it crosses a track of its
own net. Metal4 and up belong to the capacitors. The script reads the contact positions of each
generated device back from the cell that the generator wrote, so the tables give only each
device's centre.

The NWells are drawn from the table ``wells`` and the taps from ``taps``. Row 4 ties the front end's
run of five PMOS devices in its middle, so that every device lies within 20 um of the tie (LU.a),
and the substrate taps keep every NMOS within 20 um of a tie as well (LU.b). The trim bit is drawn once as
``trim_bit`` and placed five times. The strobe inverters are ``inverter`` (arm and az in the
comparator) and ``inverter_small`` (inj in the charge amplifier, with its smaller devices). A
subcell keeps 0.7 um from its neighbours, frame to frame, and 1.8 um where the facing sides hold
wells of different nets (NW.b1). The trunks that reach a subcell's top edge are its pins.

A finger too wide for its row is drawn lying (table ``lying``), turned by 90 degrees with its gate
brought out at the left end. The follower's sink (12 um by 4 um) and the source copy's lower device (0.5 um by
6 um) are drawn so, and both keep the schematic's single finger. Never split such a device into
narrower fingers instead. LVS accepts the split, but at these gate voltages two 4 um fingers of the
kit's NMOS conduct about a quarter less than one 8 um finger, so the device would no longer match
the schematic or its bias replica.

The level-shift resistor (``rppd``, 0.5 um by 160 um) is drawn as 10 strips of 16 um from the
kit's generator, stacked 0.98 um apart and joined end to end by Metal1, a block of 17.22 um by
9.68 um in row 3. LVS adds the strips in series
and compares 160 um with the schematic. Each strip brings its own two contact heads, so the
extracted resistor simulates 1.4 % above a single 160 um strip (82.5 kOhm against 81.4 kOhm at
typical), which moves the level shift by about 1 mV. The resistor lies under the upper rows of the
unit array, 12 um from the node's trunk and 6 um from the input's, with Metal5 plates and the Metal4
shield lines between it and the node sheet.

Shielding
---------

The wiring treats four nets as sensitive: the charge amplifier input ``in``, the comparator node,
stage 1's output and the gate line of the level shift's mirror. The strobes, the trim and threshold
plates, the logic nets and the column switch. The amplifier output, the level shift above it, the
input device's drain and the follower output are signals, since their coupling to the input adds
to CF or moves the comparator. A sensitive net's track never runs on the level next to a switching
or signal net's where the two overlap, its trunk keeps 1.5 um from theirs, and no switching trunk
crosses a sensitive track. Keep these rules when you edit the tables.

Stage 1's output and the mirror gate are sensitive because extraction showed what a strobe does to
them. Stage 1's output is a high-impedance node when the T-switch opens, and 2.9 fF from the
inverse of az lifted it past stage 2's trip point at fast_cold. A kick on the mirror gate changes
the level shift's current for a moment, and the feedback then takes microseconds to put the
amplifier output back. See the design notes.

The couplings below come from ``signoff extract signoff/pixel_core.toml pixel_core`` on the
extracted layout of this build.

.. list-table::
   :header-rows: 1

   * - Net
     - To
     - Wiring capacitance
   * - node
     - trim and threshold plates
     - 0.31 to 0.35 fF for each unit, from the sheet over each plate's edge
   * - node
     - vss
     - 14.1 fF
   * - node
     - stage 1 output, T-switch middle
     - 1215 aF, 965 aF
   * - node
     - inverse of az (the dummy's gate)
     - 326 aF
   * - node
     - arm, az, vddd
     - 107 aF, 92 aF, 91 aF
   * - node
     - column, amplifier output, level shift
     - 1 aF, 8 aF, none
   * - stage 1 output
     - inverse of az, az, arm
     - 178 aF, 66 aF, 39 aF
   * - in
     - amplifier output
     - 643 aF, of which about 200 aF is CF's own fringe
   * - in
     - Cinj's plate
     - 555 aF
   * - in
     - vfb, input device's drain, level shift
     - 358 aF, 263 aF, 69 aF
   * - in
     - inj, column, arm, az, vddd, driver tail
     - none
   * - mirror gate
     - arm, vddd
     - 74 aF, 1454 aF
   * - sf
     - all plates
     - 122 fF, from the plate tracks under the CAC units
   * - sf
     - arm, threshold plate
     - 1.5 fF, 6.5 fF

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
layout of this build, the worst of 0 and 1.2 nA:

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Least large-hit current
     - Stage 1 trip point
     - Driver tail in a hit
     - Column current around the auto-zero
   * - typical
     - 0
     - 4.77 uA
     - 328 mV
     - 2.7 mV
     - 46 nA
   * - slow_cold
     - 0
     - 4.45 uA
     - 405 mV
     - 2.9 mV
     - 24 nA
   * - slow_hot
     - 0
     - 4.69 uA
     - 345 mV
     - 4.0 mV
     - 24 nA
   * - fast_cold
     - 0
     - 4.79 uA
     - 315 mV
     - 2.1 mV
     - 76 nA
   * - fast_hot
     - 0
     - 4.98 uA
     - 254 mV
     - 3.1 mV
     - 71 nA

The schematic gives 4.78 uA at typical for the large hits and 1.4 nA around the auto-zero. The
extracted core draws up to 76 nA from the column for a few ns as arm rises, far below the 2.5 uA
that counts as a hit.

On the previous drawn core the charges kept about 450 e from the threshold at code 16. A sweep of
the small charge in the same bench (``--at small=...``) then found that threshold between 1600 e
and 1700 e at fast_cold and between 2400 e and 2500 e at slow_hot. That sweep was not rerun on
this build.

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

Every row of ``signoff/hitpixel.toml`` now runs on the extracted core at every corner, and the
README gives the worst figures of the CI run. Against the schematic runs in the design notes, the
extracted core raised the noise at slow_hot and 1.2 nA from 159.8 e to 163.3 e, and Q(0) by 13 to
16 % at typical, fast_cold and slow_hot (the trim bench's ``q0_e``). The cause of the Q(0) shift was
not isolated. The trim takes it up, and the trimmed thresholds lie between 1962 and 2067 e.

The stability and startup benches place the whole pixel core, so they simulate the drawn core like
the channel benches. The stability bench finds the charge amplifier's input device by its nets and
breaks the loop at its gate, which works on the extracted core's renamed devices too. The noise
bench finds the T-switch and the comparator's stage devices by their nets in the same way. The
block benches front_step and comparator_step place single blocks rather than the pixel. They include the blocks'
schematics themselves, so they still run, on the schematic blocks and not on the drawn core.

Changing the design
-------------------

Every size and place is a value in ``layout/pixel_core.tcl``. A new transistor size is an edit of
its line in ``transistors``, and the device's centre, its neighbours, the tracks that its terminals
reach and the wells around it must be moved by hand where it grows. The script stops with the net
and the terminal's place when a terminal finds no track of its net above or below it. A new port
needs its line in ``ports``, on metal that the core paints itself. A different number of units
needs a new ``unit_map``, and the centroid of every group must then be checked again.

Checking a rewrite
------------------

``layout/xor.py`` compares two layouts in KLayout: it flattens each top cell, XORs every layer that
either holds and compares the texts. The present script replaced a placer and router that read the
schematic, and was checked against that script's GDS, kept outside the repository, with

::

    make layout
    klayout -b -r layout/xor.py -rd a=/work/runs/layout/old/pixel_core_old.gds -rd b=build/layout/pixel_core.gds

It found 0 differences in 29 layers and 576 texts, so the rewritten script draws exactly the core
that passed sign-off. ``signoff run signoff/pixel_core.toml --only drc,lvs`` then passed on it.

Planted layout fault
--------------------

``tests/faults/centre_unit_to_cac.patch`` gives the array's centre cell to CAC instead of trim
weight 0, as a slip in ``unit_map`` would. The core still builds, with 46 CAC units and none for
weight 0. The ``[[fault]]`` entry of ``signoff/pixel_core.toml`` rebuilds the core with ``make
layout`` in a copy of the project and expects LVS to fail. Applied to a copy and checked with
``signoff run signoff/pixel_core.toml --only lvs``, LVS found 9 capacitors in the layout against 10
in the schematic, and the node one top plate short.
