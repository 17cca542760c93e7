Bitcell puf6t
=============

``puf6t`` is the 6T bitcell of the ``puf`` macro. It is drawn point-symmetric, so a rotation by 180 degrees about the cell centre maps every shape of Q onto QB and of BL onto BLB. The lower half is drawn once and the upper half is its rotated copy, which makes the two storage nodes and the two bitlines equal by construction rather than by care.

Floorplan
---------

The pull-up devices lie in n-well bands along the top and bottom edges, which merge with the wells of the mirrored rows above and below. The pull-down and access devices share one n-diffusion row across the middle of the cell, with the ground contact at the centre. PU1 and PD1 share one vertical poly line, which continues past the n-diffusion row and ends in a poly contact that QB reaches on li1, and the same holds for PU2, PD2 and Q after rotation. Each half holds one ntap in its well band and one ptap between the well band and the n-diffusion row. The pull-up and the ptap of each half lie under one p implant sheet, drawn as an L round the ntap's implant, which encloses every diffusion and tap by at least 0.125 um and keeps at least 0.13 um from those of the other type.

.. list-table::
   :header-rows: 1

   * - Net
     - Layer
     - Route
   * - BL, BLB
     - met2
     - vertical, through the cell
   * - WL
     - met3
     - horizontal at mid-height, reached from each access gate by a met2 stub
   * - VDDA
     - met3
     - two horizontal rails, joined by a met2 line at the cell centre
   * - VSS
     - met3
     - two horizontal rails, joined by a met1 line through the centre ground contact
   * - Q, QB
     - met1
     - landing pads for probes, otherwise li1

No contact or via lies on the cell edge, and the wells, implants and rails that reach the edge merge with those of a mirrored neighbour. ``signoff run signoff/puf.toml`` runs DRC (KLayout and Magic) on the cell and on ``puf8x8``, whose rows and columns are mirrored every other one, and ``checks/implants.py`` checks the implants of both.

Measured figures
----------------

All figures below come from the extracted netlist that ``signoff`` writes, at the commit that added this document.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Run
   * - area (bounding box)
     - 8.4346 um2 (2.33 um x 3.62 um)
     - at most 10 um2
     - ``signoff run signoff/puf.toml``
   * - read noise margin, tt (1.80 V, 27 C)
     - 368.35 mV
     - at least 120 mV
     - ``signoff run signoff/puf.toml``
   * - read noise margin, ss (1.62 V, 125 C)
     - 364.32 mV
     - at least 120 mV
     - ``signoff run signoff/puf.toml``
   * - read noise margin, ff (1.98 V, -40 C)
     - 365.97 mV
     - at least 120 mV
     - ``signoff run signoff/puf.toml``
   * - read noise margin, mean less 3 sigma of 40 tt samples
     - 269.03 mV
     - at least 120 mV (stretch)
     - ``signoff run signoff/puf.toml``
   * - C(Q), C(QB)
     - 0.8650 fF each
     - differ by at most 1 %
     - ``make checks``
   * - C(BL), C(BLB)
     - 0.7315 fF each
     - differ by at most 1 %
     - ``make checks``

Cross-checks
------------

The read margin is found twice in every run. The deck rotates the axes by 45 degrees, and ``benches/snm_square.py`` fits squares into the two exported curves directly. At every corner and sample of ``signoff run`` the two agree to better than 0.01 mV, and ``tests/test_snm.py`` holds them within 5 mV at tt.

The capacitance figures were compared with a hand estimate from the kit's area and fringe coefficients in Magic's extraction rules. The Q net carries about 0.43 um2 of li1 with 5.4 um of edge, 0.27 um2 of field poly with 3.6 um of edge, and a 0.084 um2 met1 pad, which gives about 0.51 fF to substrate and well. The extracted capacitance from Q to VSS and VDDA, which are the substrate and well nodes, is 0.49 fF. The rest of C(Q) is coupling to QB (0.15 fF), WL (0.16 fF) and BL (0.06 fF).
