Primitives
==========

The primitives are the matched devices, passive arrays and guard rings that the analog blocks of kutsel are built from. ``prims.pair`` draws two matched transistors, ``prims.mirror`` a current mirror, ``prims.mim_array`` a MiM capacitor of equal units, ``prims.res_array`` a resistor of equal segments, ``prims.pnp_array`` two groups of vertical pnp units with a common centroid, and ``prims.guard_ring`` encloses any primitive or block in a closed ring of ties. Each is drawn from the project's own device drawings in ``kutsel.draw`` and placed and wired on laygo2 grids. The kit's KLayout PCells do not load on this machine, so no kit cell is used.

.. code-block:: python

   from kutsel import prims

   p = prims.pair("nfet_01v8", w=0.84, l=0.15, style="interdigitated", dummies=True)
   g = prims.guard_ring(p, kind="ptap")
   m = prims.mirror("nfet_01v8", w=0.84, l=0.5, ratio=(1, 4))
   c = prims.mim_array("cap_mim_m3_1", units=8, centroid=True)
   r = prims.res_array("res_xhigh_po_0p35", segments=6)
   q = prims.pnp_array("pnp_05v5_W0p68L0p68", ratio=(1, 8))
   g.write("build/" + g.name + ".gds")

Every call returns a ``Primitive``, which holds the circuit and a function that draws the layout. ``write`` writes ``NAME.gds``, ``NAME.spice`` and ``NAME.png`` beside each other, all three or none, and the GDS must be named after the cell. The SPICE subcircuit is written from the circuit, with the subcircuits that it instantiates ahead of it, never from the shapes. ``template(library)`` gives a laygo2 template of the primitive without labels, so that you can place it in a larger design, and ``layout(layout, labels)`` draws it into a klayout.db layout. Two calls with the same arguments give byte-identical GDS.

The same cells can be drawn from the shell. The top cell is named after the output file, and with ``--ring`` the enclosed cell is named ``NAME_core``.

.. code-block:: shell

   kutsel pair nfet_01v8 --w 0.84 --l 0.15 --fingers 2 --style interdigitated --ring ptap -o build/pair_n_ptap.gds
   kutsel mirror nfet_01v8 --w 0.84 --l 0.5 --ratio 1:4 --ring ptap -o build/mirror_n_1x4_ptap.gds
   kutsel mim cap_mim_m3_1 --units 8 -o build/mim_8.gds
   kutsel res res_xhigh_po_0p35 --segments 6 -o build/res_6.gds
   kutsel pnp pnp_05v5_W0p68L0p68 --ratio 1:8 -o build/pnp_1x8.gds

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

   ``kutsel pair nfet_01v8 --w 0.84 --l 0.15 --fingers 2 --style interdigitated``, 3.08 um by 4.195 um. The gate tracks GA and GB lie above the row, and S, DA, DB and the body tap below it.

.. figure:: prims_pair_p_cc_ntap.png

   ``kutsel pair pfet_01v8 --w 0.84 --l 0.15 --fingers 4 --style common_centroid --ring ntap``, 8.33 um by 10.145 um.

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

   ``kutsel mirror nfet_01v8 --w 0.84 --l 0.5 --ratio 1:4 --ring ptap``, 12.89 um by 5.435 um.

Guard ring
----------

``prims.guard_ring(cell, kind="ptap", port=None, name=None)``

The ring is a closed loop of tap 0.29 um wide, contacted all round on li1 and met1, with its implant and, for ``ntap``, the n-well that it needs. Licons and mcons keep clear of the four corners, where the tap would not enclose them far enough on either side. The ring keeps the kit's spacings from every layer of the enclosed cell, measured from that layer's bounding box: tap to diffusion, poly, li1 and met1, implant to implant, and for a ptap the spacing to any n-well. An ntap ring of the other type keeps its own well 0.34 um from n-diffusion and 1.27 um from any other n-well. It works on any cell whose size lies on the 5 nm grid, a ring included.

A ring of the type of the enclosed cell's body is that body's tie, so it takes the body's net and adds no port. A ptap ring round an ``nfet_01v8`` pair is its B, and so is an ntap ring round a ``pfet_01v8`` pair, whose n-well then fills the whole ring. A ring of the other type has a port of its own, RING unless you give ``port``, and an ntap ring then has a well of its own in the shape of a frame. The enclosed cell's port labels are repeated in the ring's top cell, and the ring's port is labelled on met1.

.. figure:: prims_pair_n_ptap.png

   ``kutsel pair nfet_01v8 --w 0.84 --l 0.15 --fingers 2 --style interdigitated --ring ptap``, 4.92 um by 6.035 um.

MiM capacitor array
-------------------

``prims.mim_array(device, units, centroid=True, groups=None, dummies=True, w=10.0, l=10.0, name=None)``

The units of ``cap_mim_m3_1`` stand in the most nearly square grid of ``units`` cells on one met3 sheet, which is the common bottom plate BOT. Each unit is a capm rectangle of ``w`` by ``l`` um with via3 cuts over it at 0.4 um pitch, 0.2 um inside its edge, and met4 over the cuts as its top plate contact. The units stand 1.8 um apart in x and 1.0 um apart in y. A unit reaches its top plate by a met4 stub into the channel beside it, where one met4 wire of its group runs up past the sheet to a met3 bus of that group. The buses lie 1.34 um above the highest capm, because Magic's rule keeps any met3 of another net that far from a capm. A channel holds at most two wires, one for each column beside it, so a column can hold units of at most two groups. A dummy unit ties its met4 to the sheet through via3 in the gap above it (below it in the top row), so both its plates are on BOT.

With ``groups`` the units form separate capacitors that share BOT. With ``centroid=True`` the cells that mirror each other through the grid's centre go to one group, the innermost pairs first and each pair to the group furthest behind its share, so every group's centroid lies at the centre. That is exact where at most one group has an odd count and the grid has a centre cell for it. Otherwise the innermost pairs are split between the odd groups, and their centroids lie about one unit pitch apart (``groups=(1, 7)`` on 2 by 4 units). ``centroid=False`` fills the grid group after group.

.. list-table::
   :header-rows: 1

   * - Argument
     - Accepted values
   * - ``device``
     - ``cap_mim_m3_1``
   * - ``units``
     - active units, a whole number of at least 1
   * - ``groups``
     - positive whole numbers that add up to ``units``; one group unless given
   * - ``w``, ``l``
     - unit size in um, 2 to 30 um, on the 5 nm grid
   * - ``centroid``, ``dummies``
     - ``True`` or ``False``; ``dummies=True`` adds a ring of dummy units

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - TOP, or TOPA, TOPB, ...
     - top plate of the capacitor, or of each group, on its met3 bus
   * - BOT
     - common bottom plate, the met3 sheet

In the kit's model as this project simulates it (the combined library, tt) a unit holds Ca (w + dw)(l + dw), with Ca = 2.0 fF/um2 and dw = 0.15 um, which is an area term Ca w l, a perimeter term Ca dw (w + l) and a corner term Ca dw^2. A 10 by 10 um unit holds 206.05 fF by this formula and in the ngspice run of ``tests/test_passives.py``, and one of 12.35 um 312.50 fF. Magic's extraction adds a coupling between TOP and BOT where met4 lies over the met3 sheet, 5.2 to 6.4 % of the fixtures' capacitance, because it counts the met4 over each capm as well as the capm itself.

.. figure:: prims_mim_8.png

   ``kutsel mim cap_mim_m3_1 --units 8``, 8 units of 10 um in a ring of 16 dummies, 69.28 um by 45.98 um.

Resistor array
--------------

``prims.res_array(device, segments, length=None, connect="series", dummies=True, name=None)``

The segments of ``res_xhigh_po`` stand side by side, 0.48 um apart, each a poly body of the device's width with the poly resistor marker over its ``length`` and a head of 2.08 um at each end. A head carries licons 0.19 by 2.0 um (one for each 0.71 um of width), li1 and a grid of mcons under met1. One urpm, psdm and npc sheet covers every segment. In series, the heads of neighbouring segments are joined on met1, alternately above and below, into a serpentine from R0 to R1. In parallel, all lower heads are R0 and all upper heads R1. A dummy segment at each end has both heads joined by met1 over its body and is tied to the end terminal beside it (R0 on the left, and R1 on the right in series or R0 in parallel). A ptap strip 0.48 um below the heads carries B on met1.

.. list-table::
   :header-rows: 1

   * - Argument
     - Accepted values
   * - ``device``
     - ``res_xhigh_po_0p35``, ``res_xhigh_po_0p69``, ``res_xhigh_po_1p41``, ``res_xhigh_po_2p85`` or ``res_xhigh_po_5p73``
   * - ``segments``
     - a whole number of at least 1
   * - ``length``
     - body length of one segment in um, on the 5 nm grid, at least 0.51 um; 10 um unless given
   * - ``connect``
     - ``series`` or ``parallel``
   * - ``dummies``
     - ``True`` or ``False``

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - R0, R1
     - the two ends, on the met1 of their heads
   * - B
     - the substrate below, on the ptap strip

The kit's generator accepts 0.5 um, but Magic extracts the body 80 nm short at each end and its width rule then reads a 0.5 um body as narrower than 0.35 um, so the shortest segment is 0.51 um. In the combined library a segment holds 2 rhead + 2000 ohm (l - 0.0592) / w_eff, with w_eff = w - 0.056 - 0.0672 max(0.69 - w, 0) and rhead = 188.2 / (w_eff + 1.41), which is 2581.6 ohm per drawn square at 0.35 um. A segment of 0.35 by 10 um holds 73546.6 ohm by this formula and 73546.4 ohm in the ngspice run of ``tests/test_passives.py``, and one of 16.975 um 124993.8 ohm.

.. figure:: prims_res_6.png

   ``kutsel res res_xhigh_po_0p35 --segments 6``, six segments of 10 um in series between two dummies, 6.81 um by 15.255 um.

Pnp array
---------

``prims.pnp_array(device, ratio=(1, 8), centroid=True, dummies=True, name=None)``

A unit is a vertical pnp: a square p+ emitter in its own n-well, an n+ tap ring 0.36 um wide round it that contacts the base, the pnp marker over the well, and a p+ tap ring 0.505 um wide that ties the substrate, which is the collector. The units stand at a pitch of twice the collector ring's outer half size (3.72 um for the 0.68 um emitter, 6.44 um for 3.40 um), so neighbours share their collector rings and the n-wells stand 1.27 um apart. Each unit's emitter and base go up on met1 to met2 tracks over the collector ring above its row, and the tracks of each net meet in a met1 connector beside the array (B and EA on the left, EB on the right). The lowest collector ring carries C on met1.

With ``centroid=True`` both groups' centroids lie exactly at the grid's centre (the single unit of 1:8 in the middle of 3 by 3, then a ring of dummies), or the call stops. A ratio with both counts odd, or with one odd count and no centre cell, fits no such grid. ``centroid=False`` fills the grid group after group. A dummy unit has its emitter tied to its base on li1.

.. list-table::
   :header-rows: 1

   * - Argument
     - Accepted values
   * - ``device``
     - ``pnp_05v5_W0p68L0p68`` or ``pnp_05v5_W3p40L3p40``, the kit's fixed emitter sizes
   * - ``ratio``
     - two positive whole numbers, the units of group A and of group B
   * - ``centroid``, ``dummies``
     - ``True`` or ``False``; ``dummies=True`` adds a ring of dummy units

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - EA, EB
     - emitters of the two groups
   * - B
     - common base
   * - C
     - collector, the substrate

Magic extracts each unit by the area of its emitter, 0.4624 um2 or 11.56 um2. With 1 uA in each emitter, VEB of the single unit of ``pnp_1x8`` lies 56.70 mV above that of the eight units in ngspice at tt, against nf kT/q ln 8 = 55.29 mV by hand (nf = 1.028 in the kit's model).

.. figure:: prims_pnp_1x8.png

   ``kutsel pnp pnp_05v5_W0p68L0p68 --ratio 1:8``, 20.62 um by 18.89 um.

Bad calls
---------

An unknown device, a width or length under the kit's minimum or off the 5 nm grid, a finger count that is not an even whole number of at least 2, an unknown style, ring kind or connection, zero units or segments, groups that do not add up to ``units``, a ratio that is not two positive whole numbers, or a pnp ratio that no centroid grid fits stops the call with a ``PrimError`` whose message names the argument and the accepted values, and nothing is written. The ``kutsel`` command prints the message and exits with status 2.

Sign-off fixtures
-----------------

``make`` builds nine fixtures, and ``signoff run signoff/puf.toml`` runs DRC (KLayout and Magic), LVS with device sizes and ports, and extraction on each. Their SPICE is committed under ``views/`` and must equal the one just built. The sizes are those of the GDS bounding box, as ``signoff run`` reports them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - ``pair_n``
     - 3.08 x 4.195
     - 12.921
   * - ``pair_n_ptap``
     - 4.92 x 6.035
     - 29.692
   * - ``pair_p_cc_ntap``
     - 8.33 x 10.145
     - 84.508
   * - ``mirror_n_1x4_ptap``
     - 12.89 x 5.435
     - 70.057
   * - ``mim_8``
     - 69.28 x 45.98
     - 3185.5
   * - ``mim_5p``
     - 55.615 x 55.38
     - 3080
   * - ``res_6``
     - 6.81 x 15.255
     - 103.89
   * - ``res_2meg``
     - 15.11 x 22.23
     - 335.9
   * - ``pnp_1x8``
     - 20.62 x 18.89
     - 389.51

``mim_5p`` is the capacitor that the ramp gate plans, 16 units of 12.35 um without dummies for 5.000 pF, and ``res_2meg`` its resistor, 16 segments of 0.35 by 16.975 um in series (776 squares) for 2.000 Mohm. The other three are the calls of the examples above.

.. figure:: prims_mim_5p.png

   ``kutsel mim cap_mim_m3_1 --units 16 --w 12.35 --l 12.35 --no-dummies``.

.. figure:: prims_res_2meg.png

   ``kutsel res res_xhigh_po_0p35 --segments 16 --length 16.975``.

Rings of the other type, a ring round a ring, resistor arrays of every width, in parallel and without dummies, capacitor arrays in groups, and pnp arrays of the 3.40 um unit and without a centroid are drawn and passed through ``signoff run --only drc,lvs`` in a scratch project by ``tests/test_prims.py``.

Values
------

signoff does not simulate the values of the passive arrays, so ``checks/passives.py`` (``make checks``) compares each with a hand calculation and with a second method. It holds its own table of each fixture's design and reads nothing of it from the generator. From the extracted netlist it takes every device, holds the count and the w and l of the units that carry the value against the table (to half a grid step), and works out the hand value with the formulas above: the resistance between R0 and R1 by nodal analysis of the segments, the capacitance at TOP as the sum of the units' model values and of every extracted capacitor from TOP to BOT or the substrate, and the difference of VEB between the two emitter groups. The second method is one ngspice run of all five extracted netlists, with 100 nA into R1, 1 V at 1 MHz on TOP, and 1 uA into each emitter. The unit sizes are held here because signoff's LVS compares a MiM unit by its area alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
   * - count, w and l of the units
     - as in the table
   * - hand value of the extracted devices against the design
     - within 2 %
   * - ngspice against the hand value
     - within 2 %, or 5 % for the pnp, whose hand value leaves out the emitter resistance and high injection

In the run of ``python checks/passives.py mim_8 mim_5p res_6 res_2meg pnp_1x8`` at the commit that added this section, every fixture passed with these values.

.. list-table::
   :header-rows: 1

   * - Cell
     - Design
     - Hand: devices
     - Hand: extracted parasitics
     - ngspice
   * - ``mim_8``
     - 1648.360 fF
     - 1648.360 fF
     - 105.960 fF
     - 1754.320 fF
   * - ``mim_5p``
     - 5000.000 fF
     - 5000.000 fF
     - 257.567 fF
     - 5257.567 fF
   * - ``res_6``
     - 441.280 kohm
     - 441.280 kohm
     - none
     - 441.273 kohm
   * - ``res_2meg``
     - 1999.900 kohm
     - 1999.900 kohm
     - none
     - 1999.792 kohm
   * - ``pnp_1x8``
     - 55.291 mV
     - 55.291 mV
     - none
     - 56.698 mV (+2.5 %)

Note that ngspice applies no temperature coefficient to the body of ``res_xhigh_po``, so the resistors keep their tt value at the ss and ff corners of the specification.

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
