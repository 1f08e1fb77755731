Pixel core layout
=================

The pixel core (``cells/pixel_core.spice``: charge amplifier, follower, comparator, trim array and
driver) is drawn in Magic by ``layout/pixel_core.tcl`` from the kit's device generators. It is
48.95 um wide and 47.95 um high (2347.2 um2). The capacitors sit on the MIM layer over the
transistors, so the unit array and the front end's capacitors cover most of the core.

.. image:: pixel_core.png
   :alt: The drawn pixel core, transistors and the level-shift resistor in five rows under the MIM capacitors

The picture is made by ``make picture`` (``layout/picture.py``) from the GDS of the last build.

Building it
-----------

``make layout`` runs Magic in batch and writes ``build/layout/pixel_core.gds`` and the ``.mag``
files of every cell into ``build/layout``. Nothing is written into the source tree. The script
holds the whole core as values: the transistors with their sizes, centres and nets, the taps and
wells, the subcells and where they go, the Metal2 tracks, the Metal3 trunks, the unit array's map,
the front end's capacitors and the port labels. It reads nothing from ``cells/``, so a change of
the schematic needs the matching edit in the script, and LVS tells you where the two disagree.

Two steps in KLayout's batch mode follow, because Magic cannot write two layers that the core
needs. ``layout/extblock.py`` adds EXTBlock 0.18 um around every ``rppd`` strip that SalBlock
touches (Rppd.d) and closes the gaps between the strips, without which the poly is no resistor to
the kit's rules or to LVS. ``layout/nofill.py`` draws the fill exclusion described below. You need
the ``klayout`` program for ``make layout``.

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
     - 0 to 37.60
     - 0 to 37.60
     - CAC, CTH and the five trim weights (78 units) inside a ring of 40 dummies
   * - CF and Cinj
     - 37.51 to 45.17
     - 44.22 to 47.95
     - side by side, bottom plates joined as the input
   * - Load
     - 37.84 to 45.04
     - 36.78 to 43.98
     - amplifier output to vss, 6 um by 6 um
   * - Row 0
     - 0 to 44.12
     - 0.30 to 6.56
     - trim bits 4, 3 and 2
   * - Row 1
     - 0 to 47.55
     - 9.54 to 15.80
     - trim bits 1 and 0, the composite source's upper device in two halves with the copy between
       them (x from 30.6)
   * - Row 2
     - 0 to 45.70
     - 19.20 to 22.75
     - comparator with its two strobe inverters, injection inverter and switches (x from 38.5)
   * - Row 3
     - 0 to 41.18
     - 27.41 to 37.09
     - follower sink, driver sink, level-shift resistor (x 17.45 to 34.67), follower
   * - Column
     - 41.96 to 48.70
     - 25.21 to 38.86
     - the composite source's lower fingers, the copy's in the middle
   * - Row 4
     - 0 to 46.84
     - 40.91 to 45.59
     - driver logic and switch, level-shift mirror, cascode, input and feedback devices (x from 28),
       the follower's output clamp (x from 44.8)

The charge amplifier's input and feedback devices sit in row 4, above the unit array and partly
under the load's vss plate, so no plate track of the array passes over them or over the input's
tracks. Stage 1 of the comparator and its T-switch sit at x = 0.75 to 7.41 in row 2, right under
the cell where the node comes down from the array. The driver's sink sits in row 3 below its switch
in row 4, at the left, so that the tail between them stays far from the input. The table
``transistors`` lists the devices row by row, bottom row first.

Capacitor array
---------------

Every unit is one 2 um by 2 um ``cap_cmim`` (6.3 fF), the same unit as the schematic's, at a pitch
of 3.44 um. The bottom plates (Metal5) stay 0.24 um apart, the space that M5.e asks beside lines
wider than 0.39 um, so each unit keeps its own net. The top plates share one TopMetal1 sheet, which
is the comparator node. The table ``unit_map`` of the script draws the array as it appears, top
row first:

::

    d d d d d d d d d d d
    d a 3 a a 4 a 2 a 4 d
    d 4 a 1 a t a 4 a a d
    d a 4 a 2 a 4 a a 3 d
    d d a 4 a 4 a a 3 a d
    d n a a 3 0 3 a a a d
    d d 3 a a 4 a 4 a a d
    d 3 a a 4 a 2 a 4 a d
    d a a 4 a t a 1 a 4 d
    d 4 a 2 a 4 a a 3 a d
    d d d d d d d d d d d

.. list-table::
   :header-rows: 1

   * - Letter
     - Group
     - Units
     - Bottom plate
     - Centroid (row, column of the inner 9 by 9)
   * - a
     - CAC
     - 45
     - sf
     - 4.00, 4.27
   * - 4
     - trim weight 4
     - 16
     - plate4
     - 4.00, 4.00
   * - 3
     - trim weight 3
     - 8
     - plate3
     - 4.00, 4.00
   * - 2
     - trim weight 2
     - 4
     - plate2
     - 4.00, 4.00
   * - t
     - CTH
     - 2
     - threshold plate
     - 4.00, 4.00
   * - 1
     - trim weight 1
     - 2
     - plate1
     - 4.00, 4.00
   * - 0
     - trim weight 0
     - 1
     - plate0
     - 4.00, 4.00

Every group but CAC sits in pairs mirrored through the array's centre, so its centroid is the
centre, and weight 0 takes the centre itself. CAC takes the mirrors of the node's cell (``n``) and
of the two dummies above and below it, which puts its centroid 0.27 of a column off the centre. The
40 ring dummies and the 2 inner ones have both plates on vss, so they add no capacitance to the node
and LVS drops them. The node's cell holds no unit, and the node comes down through a Metal5 island
at its right edge.

Each bottom plate goes down by Via4 to a Metal4 track under its row, one track position for each
net in the order of the table ``plates``, and each net's track meets its Metal3 trunk.

CF and Cinj are drawn as two squares side by side, 1.4 um apart so that their top plates keep
1.64 um of TopMetal1 space. Their Metal5 plates are joined, since both are the amplifier input.
The load hangs under them, its Metal5 plate 0.24 um from theirs and from the array's ring (M5.e),
and its top plate joins CF's. The amplifier output leaves below the load, 1.64 um from the ring's
top plates (TM1.b), and the input's trunk comes down under the load's vss plate, 1.5 um from the
output's trunk.

Transistors and the resistor
----------------------------

The transistors are drawn by ``sg13_lv_nmos`` and ``sg13_lv_pmos`` with gate contacts at the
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
and the substrate taps keep every NMOS within 20 um of a tie as well (LU.b). The trim bit is drawn
once as ``trim_bit`` and placed five times. The strobe inverters are ``inverter`` (arm and az in
the comparator) and ``inverter_small`` (inj in the charge amplifier, with its smaller devices). A
subcell keeps 0.7 um from its neighbours, frame to frame, and 1.8 um where the facing sides hold
wells of different nets (NW.b1). The trunks that reach a subcell's top edge are its pins.

The composite source and the copy that feeds the level shift are drawn alike. The source's upper
device (ten 4 um fingers) stands in row 1 as two halves of five fingers with the copy's single
4 um finger between them. The lower devices are single 0.5 um by 6 um fingers, too long for any
row, so the eleven stand in one column at the right, 1.26 um apart, with the copy's finger in the
middle. Metal1 straps join the column's sources, gates and drains (table ``straps``), and a strap
takes a Via1 wherever it crosses a track of its own net. The drain strap is broken around the
copy's finger, and each half of the source's reaches the source's trunk on a short track.

The follower's sink (12 um by 4 um) is a single finger too wide for its row and is drawn lying
(table ``lying``), turned by 90 degrees with its gate brought out at the left end. Never split such
a device into narrower fingers instead. LVS accepts the split, but at these gate voltages two 4 um
fingers of the kit's NMOS conduct about a quarter less than one 8 um finger, so the device would
no longer match the schematic or its bias replica.

The level-shift resistor (``rppd``, 0.5 um by 160 um) is drawn as 10 strips of 16 um from the
kit's generator, stacked 0.98 um apart and joined end to end by Metal1, a block of 17.22 um by
9.68 um in row 3. LVS adds the strips in series and compares 160 um with the schematic. Each strip
brings its own two contact heads, so the extracted resistor simulates 1.4 % above a single 160 um
strip (82.5 kOhm against 81.4 kOhm at typical), which moves the level shift by about 1 mV.

Shielding
---------

The wiring treats four nets as sensitive: the charge amplifier input ``in``, the comparator node,
stage 1's output and the gate line of the level shift's mirror. The strobes, the trim and threshold
plates, the logic nets and the column switch. The amplifier output, the level shift above it, the
input device's drain and the follower output are signals, since their coupling to the input adds
to CF or moves the comparator. A sensitive net's track never runs on the level next to a switching
or signal net's where the two overlap, its trunk keeps 1.5 um from theirs, and no switching trunk
crosses a sensitive track. Keep these rules when you edit the tables. Note that Magic's extraction
reaches 8 um sideways from every edge, so a strobe's wire couples to the node across a gap that
looks wide, unless other metal stands between them.

Around the node, these measures keep the strobes away.

- Metal4 lines tied to vss, 0.28 um wide, run under the 0.24 um gaps between rows of plates, and
  under the gaps between columns wherever no plate track crosses them, so that the node sheet sees
  vss there rather than the wiring below. A column gap's line runs from each row gap's line up and
  down to the nearest plate track, 0.21 um clear of it.
- The node comes down at the right edge of its cell, over stage 1's input, and Metal4 on vss
  covers the rest of the cell above the T-switch's strobe tracks.
- Above row 2 the node's track is the lowest of its channel, with vss on the level above it, so
  that no stub or trunk of the node reaches the tracks of az and its inverse.
- The trunks of az and its inverse stand at the core's left edge, behind a Metal3 trunk on vss.
- The arm trunk of each trim bit lies under a plate, not under a gap between two columns.

A second vss trunk stands between the level shift's mirror and the injection switches, and a vss
track runs between the mirror's track and the switches' gate tracks.

The bench ``coupling`` of ``signoff/hitpixel.toml`` (``benches/coupling.py``) reads the extracted
core and prints the wiring capacitance from the node to each strobe, and its row
``node_strobe_coupling`` holds the largest to 90 aF, half of the 178 aF through which a strobe's
swing moves the node by one trim step. On this build (``signoff sim signoff/hitpixel.toml
coupling``, extracted core) it gives these figures, beside the same bench on the netlist of the
core before the repair:

.. list-table::
   :header-rows: 1

   * - Strobe
     - Before (aF)
     - This build (aF)
   * - inverse of az
     - 326.4
     - 68.9
   * - arm
     - 106.6
     - 64.0
   * - az
     - 91.9
     - 19.8
   * - inj
     - 0
     - 0
   * - enable, disable of bits 0 and 1
     - 18.3, 6.6, 20.3, 8.9
     - 12.7, 6.4, 12.8, 5.7
   * - enable, disable of bits 2, 3 and 4
     - at most 4.5
     - at most 4.8
   * - largest
     - 326.4
     - 68.9

Other couplings of this build, from the same extracted netlist:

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
     - 15.2 fF
   * - node
     - stage 1 output, T-switch middle
     - 570 aF, 597 aF
   * - node
     - vddd, amplifier output, column
     - 57 aF, 5 aF, none
   * - stage 1 output
     - inverse of az, az, arm
     - 4 aF, 11 aF, 62 aF
   * - in
     - amplifier output
     - 642 aF, of which about 200 aF is CF's own fringe
   * - in
     - Cinj's plate
     - 551 aF
   * - in
     - vfb, input device's drain, mirror gate, level shift
     - 389 aF, 262 aF, 141 aF, 66 aF
   * - in
     - inj, column, arm, az, vddd, driver tail
     - none
   * - mirror gate
     - arm, vddd, injection plate, inverse of inj
     - 81 aF, 1469 aF, 27 aF, 2 aF
   * - sf
     - all plates
     - 114 fF, from the plate tracks under the CAC units
   * - sf
     - arm, threshold plate
     - 1.4 fF, 5.9 fF

The coupling to the plates grows with each weight's units, so the trim steps keep their ratio.

Fill exclusion
--------------

``layout/nofill.py`` draws the kit's NoMetFiller layer (160/0) over the unit array (0 to 37.6 um
in x and y) and over the amplifier input (x 34.3 to 46.5 um, y 40.0 to 47.95 um, with CF, Cinj, the
input and feedback devices and the input's wiring). The kit's fillers place no metal or top metal
fill there, so no unextracted fill lands beside ``in`` or the comparator node. The per-layer nofill
datatypes (23) are not drawn, because Magic reads them as obstructions, and the extraction then
loses devices and wiring capacitance (see the design notes). Activ and GatPoly fill may therefore
still land under the two areas, below every metal level.

Core bench
----------

``benches/core_hits.sp`` simulates the core alone, biased by the project's fixtures, at trim
code 16 with its column held at 0.3 V. After one auto-zero it takes three 1200 e and three
3000 e charges, 1 us apart, and counts the windows that fired wrongly, the idle ones included. The
row ``core_function`` of ``signoff/pixel_core.toml`` holds that count to 0 at every corner, at 0
and 1.2 nA. The bench also reads three inner nets of the extracted core (stage 1's output, the
T-switch's middle node and the driver's tail) by their schematic names. The row checks that the
drawn core counts hits. How close its threshold comes to 2000 e after trim is the trim bench's row.

``signoff run signoff/pixel_core.toml``, as ``.ci/run`` called it on a clean clone of commit
eb05f6d, gave SIGNOFF PASS on this layout: zero DRC errors, an LVS match, the planted layout fault
caught by LVS, and no error in the core bench at any corner. The bench's figures from that run
(extracted core), the worst of 0 and 1.2 nA:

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
     - 4.76 uA
     - 328 mV
     - 2.7 mV
     - 59 nA
   * - slow_cold
     - 0
     - 4.44 uA
     - 405 mV
     - 2.9 mV
     - 32 nA
   * - slow_hot
     - 0
     - 4.69 uA
     - 345 mV
     - 3.9 mV
     - 32 nA
   * - fast_cold
     - 0
     - 4.78 uA
     - 315 mV
     - 2.1 mV
     - 96 nA
   * - fast_hot
     - 0
     - 4.98 uA
     - 254 mV
     - 3.1 mV
     - 87 nA

The core draws up to 96 nA from the column for a few ns as arm rises, far below the 2.5 uA that
counts as a hit.

The channel on the extracted core
---------------------------------

``signoff/hitpixel.toml`` lists the drawn pixel_core as a cell with its layout, so every bench that
places the pixel (the rig in ``benches/rig_core.spice``) simulates the extracted core, with the
column converter from its schematic. The 15 fF bump pad is part of the detector fixture.

Place pixel_core directly in a deck when you probe its inner nets. signoff renames a probe one level
below the core's instance, such as ``v(xpixel.xcomparator.first)``, to the extracted net's name, but
it leaves a probe that passes through a subcircuit of the deck's own unchanged, and ngspice then
finds no such vector.

The stability and startup benches place the whole pixel core, so they simulate the drawn core like
the channel benches. The stability bench finds the charge amplifier's input device by its nets and
breaks the loop at its gate, which works on the extracted core's renamed devices too. The noise
bench finds the T-switch and the comparator's stage devices by their nets in the same way. The
block benches front_step and comparator_step place single blocks rather than the pixel and include
the blocks' schematics themselves.

The same CI run gave SIGNOFF PASS for ``signoff/hitpixel.toml`` on this layout, and its headroom
bench a least margin of 64.9 mV at typical, at the input device (extracted core). The README's
figures come from an earlier CI run, of commit f298466, whose layout kept its Metal5 plates
0.21 um apart.

Changing the design
-------------------

Every size and place is a value in ``layout/pixel_core.tcl``. A new transistor size is an edit of
its line in ``transistors``, and the device's centre, its neighbours, the tracks that its terminals
reach and the wells around it must be moved by hand where it grows. The script stops with the net
and the terminal's place when a terminal finds no track of its net above or below it. A new port
needs its line in ``ports``, on metal that the core paints itself. A different number of units
needs a new ``unit_map``, and the centroid of every group must then be checked again. After any
edit of the wiring, run the coupling bench as well as DRC and LVS.

Checking a rewrite
------------------

``layout/xor.py`` compares two layouts in KLayout: it flattens each top cell, XORs every layer that
either holds and compares the texts, and exits with 1 on any difference. The present script replaced
a placer and router that read the schematic. Before any repair, it was checked against that
script's GDS, kept outside the repository, with

::

    make layout
    klayout -b -r layout/xor.py -rd a=/work/runs/layout/old/pixel_core_old.gds -rd b=build/layout/pixel_core.gds

It found 0 differences in 29 layers and 576 texts, so the rewritten script drew exactly the core
that had passed sign-off, and ``signoff run signoff/pixel_core.toml --only drc,lvs`` then passed on
it. The repairs that followed (the follower's clamp, the composite source's fingers, the fill
exclusion and the shielding) were checked by DRC and LVS.

Planted faults
--------------

``tests/faults/centre_unit_to_cac.patch`` gives the array's centre cell to CAC instead of trim
weight 0, as a slip in ``unit_map`` would. The core still builds, with 46 CAC units and none for
weight 0. The ``[[fault]]`` entry of ``signoff/pixel_core.toml`` rebuilds the core with ``make
layout`` in a copy of the project and expects LVS to fail. Applied to a copy and checked with
``signoff run signoff/pixel_core.toml --only lvs``, LVS found 9 capacitors in the layout against 10
in the schematic, and the node one top plate short.

The circuit faults of ``signoff/hitpixel.toml`` (the T-switch's middle held at vss, the largest
trim weight on bit 3's plate) patch the layout script as well as the schematic, since the script
does not read the schematic. Applied to a copy, each builds a core that LVS matches with its
patched schematic, so the extracted core carries the fault to the row that must catch it.
