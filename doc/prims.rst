Primitives
==========

The primitives are the matched devices and guard rings that the analog blocks of kutsel are built from. ``prims.pair`` draws two matched transistors, ``prims.mirror`` a current mirror, and ``prims.guard_ring`` encloses any primitive or block in a closed ring of ties. Each is drawn from the project's own device drawings in ``kutsel.draw`` and placed and wired on laygo2 grids.

.. code-block:: python

   from kutsel import prims

   p = prims.pair("nfet_01v8", w=0.84, l=0.15, style="interdigitated", dummies=True)
   g = prims.guard_ring(p, kind="ptap")
   m = prims.mirror("nfet_01v8", w=0.84, l=0.5, ratio=(1, 4))
   g.write("build/" + g.name + ".gds")

Every call returns a ``Primitive``, which holds the circuit and a function that draws the layout. ``write`` writes ``NAME.gds``, ``NAME.spice`` and ``NAME.png`` beside each other, all three or none, and the GDS must be named after the cell. The SPICE subcircuit is written from the circuit, with the subcircuits that it instantiates ahead of it, never from the shapes. ``template(library)`` gives a laygo2 template of the primitive without labels, so that you can place it in a larger design, and ``layout(layout, labels)`` draws it into a klayout.db layout. Two calls with the same arguments give byte-identical GDS.

The same cells can be drawn from the shell. The top cell is named after the output file, and with ``--ring`` the enclosed cell is named ``NAME_core``.

.. code-block:: shell

   kutsel pair nfet_01v8 --w 0.84 --l 0.15 --fingers 2 --style interdigitated --ring ptap -o build/pair_n_ptap.gds
   kutsel mirror nfet_01v8 --w 0.84 --l 0.5 --ratio 1:4 --ring ptap -o build/mirror_n_1x4_ptap.gds

Layout
------

A primitive is one row of fingers, or two rows for a common centroid, with the second row mirrored so that the gate rows of both face each other. Each finger is a laygo2 instance of a one-finger drawing with both its contact columns, placed on a grid of the finger pitch (l + 0.28 um). Neighbouring fingers overlap by one contact column, whose shapes are drawn alike in both. A column shared by fingers of different devices is their joined source, so each device's drain columns lie only beside its own fingers.

Sources and drains run down on met1 to horizontal met2 tracks below the row, in the order S, then the drains. The gates of each run of neighbouring fingers of one device are joined by a poly strap and contacted once at its centre, up to a met2 track above the row. A device whose gates pass through the strap row of the other lies in the second gate row. Where the tracks of a net of two rows must be joined, or a mirror's gate track to its reference drain, vertical met1 connectors stand beside the rows. In a common-centroid pair A's drain and gate are joined on the left, B's on the right and S on both sides, and a mirror joins REF on both sides. The wiring is drawn on one laygo2 routing grid of met1 and met2 tracks, and the gate contacts, taps and rings are laygo2 instances. The leaf drawings (fingers, contacts, tap strips and ring frames) are drawn on klayout.db, because their rule-driven offsets do not lie on a routing track.

A dummy finger at each end has its gate tied on li1 to its outer column, which is the source. Its inner column is whatever its neighbour puts there. In ABBA that is A's drain, so the dummy is an off device from DA to S and stands in the circuit. Where both columns are the source, the dummy is shorted, and both columns are joined on li1 because two vias a finger pitch apart on one track would stand too close.

Every pair and mirror holds its own body tap below its tracks (a ptap strip for ``nfet_01v8``, an ntap in the same n-well for ``pfet_01v8``), with a met2 track over it, so that B lies on metal. Every port is labelled on the first met2 track of its net.

Pair
----

``prims.pair(device, w, l, fingers=2, style="interdigitated", dummies=True, name=None)``

.. list-table::
   :header-rows: 1

   * - Argument
     - Accepted values
   * - ``device``
     - ``nfet_01v8`` or ``pfet_01v8``
   * - ``w``, ``l``
     - width of one finger and gate length in um, on the 5 nm grid, w from 0.42 to 100 um and l at least 0.15 um
   * - ``fingers``
     - fingers of each device, an even whole number of at least 2
   * - ``style``
     - ``interdigitated``: one row, ABBA repeated (ABBAABBA for four fingers). ``common_centroid``: two rows, A^k B^k below and B^k A^k above, so that both devices have the same centroid in x and in y
   * - ``dummies``
     - ``True`` adds a dummy finger at each end of every row

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - DA, DB
     - drains of A and B
   * - GA, GB
     - gates of A and B
   * - S
     - joined sources
   * - B
     - body, on the pair's own tap

The devices are named A1, A2, B1, B2 and so on in the circuit, one per finger, and the dummies DUM1, DUM2. No device carries ``m=``.

.. figure:: prims_pair_n.png

   ``kutsel pair nfet_01v8 --w 0.84 --l 0.15 --fingers 2 --style interdigitated``, 3.08 um by 4.115 um. The gate tracks GA and GB lie above the row, and S, DA, DB and the body tap below it.

.. figure:: prims_pair_p_cc_ntap.png

   ``kutsel pair pfet_01v8 --w 0.84 --l 0.15 --fingers 4 --style common_centroid --ring ntap``, 8.17 um by 9.985 um.

Mirror
------

``prims.mirror(device, w, l, ratio=(1, 4), dummies=True, name=None)``

The reference is diode-connected, and the output has ``ratio`` units to the reference's. A unit is two fingers of width ``w`` around one drain column, so units of both devices can alternate freely with their sources shared and every drain is an inner column. The units form a palindrome in one row, with the odd count, if any, in the middle (O O R O O for 1:4). No single row can centre two odd counts, so a ratio such as 1:3 is drawn in two rows, the second the reverse of the first, and both counts double (2:6 units).

.. list-table::
   :header-rows: 1

   * - Argument
     - Accepted values
   * - ``device``, ``w``, ``l``, ``dummies``
     - as for ``pair``
   * - ``ratio``
     - two positive whole numbers, reference units and output units

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - REF
     - reference drain and every gate
   * - OUT
     - output drain
   * - S
     - joined sources
   * - B
     - body, on the mirror's own tap

.. figure:: prims_mirror_n_1x4_ptap.png

   ``kutsel mirror nfet_01v8 --w 0.84 --l 0.5 --ratio 1:4 --ring ptap``, 12.64 um by 5.355 um.

Guard ring
----------

``prims.guard_ring(cell, kind="ptap", port=None, name=None)``

The ring is a closed loop of tap 0.29 um wide, contacted all round on li1 and met1, with its implant and, for ``ntap``, the n-well that it needs. Licons and mcons keep clear of the four corners, where the tap would not enclose them far enough on either side. The ring keeps the kit's spacings from every layer of the enclosed cell, measured from that layer's bounding box: tap to diffusion, poly, li1 and met1, implant to implant, and for a ptap the spacing to any n-well. An ntap ring of the other type keeps its own well 0.34 um from n-diffusion and 1.27 um from any other n-well. It works on any cell whose size lies on the 5 nm grid, a ring included.

A ring of the type of the enclosed cell's body is that body's tie, so it takes the body's net and adds no port. A ptap ring round an ``nfet_01v8`` pair is its B, and so is an ntap ring round a ``pfet_01v8`` pair, whose n-well then fills the whole ring. A ring of the other type has a port of its own, RING unless you give ``port``, and an ntap ring then has a well of its own in the shape of a frame. The enclosed cell's port labels are repeated in the ring's top cell, and the ring's port is labelled on met1.

.. figure:: prims_pair_n_ptap.png

   ``kutsel pair nfet_01v8 --w 0.84 --l 0.15 --fingers 2 --style interdigitated --ring ptap``, 4.92 um by 5.955 um.

Bad calls
---------

An unknown device, a width or length under the kit's minimum or off the 5 nm grid, a finger count that is not an even whole number of at least 2, an unknown style or ring kind, or a ratio that is not two positive whole numbers stops the call with a ``PrimError`` whose message names the argument and the accepted values, and nothing is written. The ``kutsel`` command prints the message and exits with status 2.

Sign-off fixtures
-----------------

``make`` builds four fixtures, and ``signoff run signoff/puf.toml`` runs DRC (KLayout and Magic), LVS with device sizes and ports, and extraction on each. Their SPICE is committed under ``views/`` and must equal the one just built. The sizes are those of the GDS bounding box, as ``signoff run`` reports them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - ``pair_n``
     - 3.08 x 4.115
     - 12.674
   * - ``pair_n_ptap``
     - 4.92 x 5.955
     - 29.299
   * - ``pair_p_cc_ntap``
     - 8.17 x 9.985
     - 81.577
   * - ``mirror_n_1x4_ptap``
     - 12.64 x 5.355
     - 67.687

Rings of the other type and a ring round a ring are drawn and passed through ``signoff run --only drc,lvs`` in a scratch project by ``tests/test_prims.py``.

Matching
--------

Matching is what these cells are for, and ``signoff`` does not judge it. ``checks/matching.py`` (``make checks``) holds its own table of each fixture's pattern, written as its columns and fingers, and reads nothing of it from the generator. For each fixture it compares, from the extracted netlist, the finger count, W and L of every finger, the areas and perimeters of each device's own drain and source terminals, each finger's terminals against every other finger's, and the total of each drain net with the dummies' terminals on it. From the GDS it extracts the transistors with KLayout, assigns each gate to its device by the labelled nets of its terminals, and compares the centroids of the gates in x and in y.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
   * - finger count
     - equal, or ratio times the reference's for a mirror, in the netlist and in the GDS
   * - W, L of every finger
     - spread at most 2.5 nm, half the grid step
   * - gate centroid in x and in y
     - within 5 nm, one grid step
   * - own drain and source area and perimeter, drain net totals
     - within 1 % of the ratio that the pattern gives, per unit for a mirror
   * - area and perimeter of every finger's drain and source
     - within 1 % of each other

Magic gives each finger half of a contact column that it shares with the next finger. With a dummy at each end every drain and source of the fixtures is such an inner column, so every finger takes the same share, and the pattern makes every figure equal but one. In ABBA the outer drains belong to A and the middle one to B, so the DA net holds two columns against DB's one, and the check holds the drain net totals at 2 : 1 while the fingers' own sums stay at 1 : 1.

In the run of ``python checks/matching.py pair_n pair_n_ptap pair_p_cc_ntap mirror_n_1x4_ptap`` at the commit that added this section, every figure of every fixture lay exactly on its target: centroid differences of 0.0 nm, W and L spreads of 0.0 nm, finger areas all 0.1176 um2 and perimeters all 1.12 um, and the pair's drain nets at 0.4704 um2 against 0.2352 um2 (2.0000, pattern 2 : 1).

The drain junction capacitance of one extracted finger of ``pair_n`` (ad 0.2226 um2, pd 2.21 um, as 0.1176 um2, ps 1.12 um) was compared once with a hand calculation from the kit's tt model of ``nfet_01v8`` (BSIM4 with perMod = 1, so the gate edge is taken out of PD and charged with CJSWG): CJ AD + CJSW (PD - W) + CJSWG W gives 550.95 aF, and ngspice's ``capbd`` of the device at zero bias is 550.95 aF. With AD and AS swapped the hand value would be 369.2 aF. ``tests/test_matching.py`` holds the two within 1 %.
