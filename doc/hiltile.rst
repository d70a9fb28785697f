hiltile library guide
=====================

hiltile draws sky130A analog primitives from a parameter set and writes, from that same
set, the cell's GDS, its LEF abstract and its SPICE subcircuit. Because one struct drives
both the drawing and the netlist, LVS of every primitive is the test that the two agree.
Magic, Netgen and KLayout judge the results through the installed ``signoff`` command; they
are not part of the library.

So far the library draws the MOS finger strip, the common-centroid pair and the guard ring
in its p+ and n+ kinds. The input quad, the mirror, the switch and inverter and the
resistor and capacitor arrays are written as netlists only (see "Netlist-only cells"); their
layout generators, the isolated p-well pocket and the tiler are not built yet and stand in
``signoff/pending``.

Building a design
-----------------

A design folder holds ``prims.toml``. Each ``[[pair]]`` table is one cell:

.. code-block:: toml

   kit = "sky130A"

   [[pair]]
   name = "iamp_cmfbpair"
   device = "nfet_01v8"          # or pfet_01v8
   well = "substrate"            # nwell for a pfet
   w = 2.0                       # one finger, um
   l = 1.0
   fingers = 4                   # of each group
   pattern = ["DABBAD", "DBAABD"]
   ring = "vss"                  # ring, body and dummy net
   a = { d = "da", g = "ga", s = "s" }
   b = { d = "db", g = "gb", s = "s" }

``hiltile build design/iamp --out build`` checks the whole file first. A missing file, an
unknown key, a wrong type, a length off the 5 nm grid, an unknown device or kit, or a
pattern that is not common-centroid is reported with the file, the line and the key, for
example::

   design/iamp/prims.toml:12: key 'pair[0].pattern': the pattern is not common-centroid:
   A is centred at column 2.75, row 0.5 and B at column 2.25, row 0.5

The exit status is then 1 and the output folder is left as it was. Otherwise the cells are
drawn in memory and written to ``build/gds``, ``build/lef`` and ``build/spice``.

Sizes must have a model in the library we simulate with, the combined library under
``libs.tech/combined``. Its nfet_01v8 and pfet_01v8 bins run from 0.15 to 20.2 um in length
and from 0.42 to 1010 um in width, and ngspice takes both ends. ngspice picks the bin by a
device's total width, not by its finger width, so the bound holds for each netlisted device:
``xa`` and ``xb`` are ``fingers`` times ``w`` wide and ``xdummy`` is the dummy count times
``w``. A pair with two fingers a side and two dummies therefore takes at most
``w = 505``. Sizes outside are refused on the ``w`` or ``l`` line::

   prims.toml:8: key 'pair[0].w': xa, xb and xdummy would be 2 x 505.005 = 1010.01 um wide,
   past the 1010 um that the model library bins for sky130_fd_pr__nfet_01v8; ngspice bins
   a device by its total width

``sizing/mos_bins.sh`` reads the four bounds from ``tech`` and probes each, and one grid step
past it, with ngspice. It fails if any probe disagrees, and ``make test`` runs it.

Library structure
-----------------

.. list-table::
   :header-rows: 1

   * - module
     - contents
   * - ``geom``
     - integer nanometre points and rectangles, the 5 nm grid, contact rows
   * - ``tech``
     - layers with their GDS numbers, rule values by rule name, the two MOS kinds
   * - ``cell``
     - cells with shapes, pins and labels
   * - ``device::mos``
     - the finger strip
   * - ``prim::pair``, ``prim::guard_ring``
     - the pair and its ring
   * - ``netlist``
     - the SPICE writer
   * - ``export``
     - GDS through gds21 and LEF through lef21
   * - ``design``
     - reading and checking ``prims.toml``, and drawing every output in memory

All coordinates are in nanometres. Rule values in ``tech`` carry the rule names of the kit's
KLayout deck and of Magic's tech file, because Magic checks several rules (licon.9 with
psdm.5a near poly contacts, for one) that the KLayout deck does not.

Views
-----

Every pin is on met2 at the cell's north or south edge, centred on the 0.46 um met2 pitch
counted from the cell's west edge, and labelled in the top cell. Inside, the cell uses li1,
met1 and met2 only. The LEF is CLASS BLOCK with the pins as PIN and every other li1, met1
and met2 shape as OBS.

The subcircuit has one kit device line per group, with ``w`` the width over all fingers and
``nf`` the finger count (``w=8 l=1 nf=4`` for four 2 um fingers), and never an ``m=``. The
dummies are one more device with all four terminals on the ring's net, so LVS drops them as
shorted on both sides. Ports follow the pin order: drains, gates, sources, then the ring's
net.

Netlist-only cells
------------------

The amplifier's schematic needs six more kinds of cell, and we write their subcircuits from
``prims.toml`` before any of them can be drawn. Each kind is an array of tables next to
``[[pair]]``, checked in the same way, with every error reported by file, line and key. A
cell of these kinds gets ``build/spice/<name>.spice`` but no GDS or LEF, and the build
says so::

   wrote build/spice/iamp_r1.spice (netlist only, no layout generator yet)

A feedback resistor of two strings of two 10 um units from ``outp`` to ``mid``, with two
dummies, is written as follows.

.. code-block:: toml

   [[resistor_array]]
   name = "iamp_r1"
   unit_l = 10.0                 # one unit, um
   body = "vss"                  # body of every unit, and the dummies
   dummies = 2
   branches = [
     { name = "top", a = "outp", b = "mid", series = 2, parallel = 2 },
   ]

It gives one instance per unit. Unit ``u`` of string ``k`` is ``xtop_k_u`` and runs from
node ``u`` to node ``u + 1`` of its string, where node 0 is ``a``, the last node is ``b``
and the nodes between are named ``top_k_1``, ``top_k_2`` and so on::

   .subckt iamp_r1 outp mid vss
   xtop_0_0 outp top_0_1 vss sky130_fd_pr__res_high_po_0p35 l=10
   xtop_0_1 top_0_1 mid vss sky130_fd_pr__res_high_po_0p35 l=10
   xtop_1_0 outp top_1_1 vss sky130_fd_pr__res_high_po_0p35 l=10
   xtop_1_1 top_1_1 mid vss sky130_fd_pr__res_high_po_0p35 l=10
   xdummy_0 vss vss vss sky130_fd_pr__res_high_po_0p35 l=10
   xdummy_1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=10
   .ends iamp_r1

Resistor and capacitor units are never merged into one line with ``m=``, so a single unit
can be named, and later removed, in LVS or in a trimmed netlist.

Every key is required unless the table says otherwise. Lengths are in um on the 5 nm grid.
``dummies`` may be 0, and every other count must be at least 1. MOS sizes are held to the
same model bins as the pair, for each netlisted device. Cell names must be unique over all
kinds, because they name the files.

.. list-table::
   :header-rows: 1

   * - kind
     - keys
     - ports
   * - ``[[quad]]``
     - ``name``, ``device`` (nfet_01v8 only), ``w`` (one finger), ``l``, ``fingers`` (of
       each device), ``dummies`` (per pocket), ``a`` and ``b`` as ``{ d, g, s }``,
       ``well`` (the pockets' n-well ring), ``ring`` (outer substrate ring)
     - drains, gates, sources of a then b, then ``well``, then ``ring``
   * - ``[[mirror]]``
     - ``name``, ``device``, ``w`` (one unit finger), ``l``, ``ring``, ``dummies``,
       ``groups`` as ``[{ name, units, d, g, s }, ...]`` with at least two groups
     - each group's d, g and s where they first appear, then ``ring``
   * - ``[[switch]]``
     - ``name``, ``kind`` (``"nfet"`` or ``"tgate"``), ``l``, ``wn``, ``wp`` (tgate only),
       ``body`` (``"vss"``, or ``"a"`` for a switch inside an isolated p-well)
     - ``a b on vss`` for an nfet, ``a b on onb vdd vss`` for a tgate
   * - ``[[inverter]]``
     - ``name``, ``wn``, ``wp``, ``l``
     - ``in out vdd vss``
   * - ``[[resistor_array]]``
     - ``name``, ``unit_l`` (at least 0.5 um), ``body``, ``dummies``, ``branches`` as
       ``[{ name, a, b, series, parallel }, ...]``
     - every branch end where it first appears, then ``body``
   * - ``[[mim]]``
     - ``name``, ``unit_w``, ``unit_l``, ``dummies``, ``dummy_net``, ``groups`` as
       ``[{ name, units, top, bottom }, ...]``
     - each group's top and bottom where they first appear, then ``dummy_net``

The devices of each kind are listed below, with MOS nodes in the order d, g, s, b.

.. list-table::
   :header-rows: 1

   * - kind
     - devices
   * - quad
     - ``xa`` and ``xb``, each with its body on its own source and ``nf = fingers``, and
       ``xdummy_a`` and ``xdummy_b`` with all four nodes on their side's source
       (``nf = dummies``, left out when there are none). The pocket junctions are not
       netlisted.
   * - mirror
     - one device ``x<group>`` per group with ``nf = units`` and its body on ``ring``, and
       ``xdummy`` with all four nodes on ``ring``
   * - switch
     - ``xn a on b <body>``, and for a tgate ``xp a onb b vdd``. An nfet switch keeps
       ``vss`` as its last port even with its body on ``a``.
   * - inverter
     - ``xn out in vss vss`` and ``xp out in vdd vdd``
   * - resistor array
     - ``sky130_fd_pr__res_high_po_0p35`` units as above, nodes r0, r1 and body
   * - mim
     - ``sky130_fd_pr__cap_mim_m3_1`` units ``x<group>_<k>`` written top plate first, and
       dummies ``xdummy_<k>`` with both plates on ``dummy_net``

The resistor's 0.5 um is the shortest body that the kit's Magic device generator draws for
this resistor (``lmin`` in ``libs.tech/magic/sky130A.tcl``). The model itself takes any
length. The capacitor model's first terminal is the capm top plate, reached on met4, and
its second is the met3 bottom plate. Magic extracts the device in that order and Netgen
does not swap the two, so the order matters for LVS. A mirror or capacitor group may not be
named ``dummy``, because its instances would take the dummies' names, and no node between
resistor units may share its name with a port.

The finger strip
----------------

Every finger sits in a slot of one pitch, the gate length plus two contact sides of
0.31 um (0.08 to the licon column, 0.17 of licon, 0.06 of diffusion beyond it) plus the
0.27 um diffusion spacing. Two neighbouring fingers share diffusion only where their facing
terminals are on one net. Otherwise the diffusion is broken, with the 0.27 um spacing
between the pieces. A dummy's gate, source and drain are all on the ring's net, so a dummy
shares diffusion only with a finger terminal on that net too. The facing of each finger
(source or drain on the left) is chosen to share as many junctions as possible, because the
slot pitch stays the same either way.

Each source and drain gets a licon column, an li1 strip, an mcon column and a met1 strap
that ends in a via1 above the row. Each gate ends in a poly head below the row with one
poly licon inside npc. Neighbouring gates of one net are joined on poly and li1.

A gate length that is an odd number of 5 nm steps (1.155 um, say) puts the middle of the
gate half a step off the grid. The head, its licon and the li1 and mcon above it then move
half a step outward: west in the west half of the row and east in the east half, so the
heads of a row stay mirror images. Gates shorter than 0.27 um get a head pad 0.27 um wide,
which still covers the gate after the shift.

Example: the CMFB pair
----------------------

``iamp_cmfbpair`` is an nfet pair with W = 2 um, L = 1 um and four fingers a side, drawn
from ``DABBAD / DBAABD``. The slot pitch is 1 + 2 x 0.31 + 0.27 = 1.89 um, so the six slots
of a row span 11.34 um. Counting columns from 0 and rows from 0, A holds (1, 0), (4, 0),
(2, 1) and (3, 1), and B holds (2, 0), (3, 0), (1, 1) and (4, 1). Both groups have their
centroid at column 2.5 and row 0.5, so the pattern is accepted. ``DBABAD / DBAABD`` would
move A to column 2.75 and B to 2.25 and is refused.

With the tail ``s`` off the ring's net, the first row is faced as follows.

.. list-table::
   :header-rows: 1

   * - slot
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
   * - finger
     - D
     - A
     - B
     - B
     - A
     - D
   * - left, right terminal
     - vss, vss
     - da, s
     - s, db
     - db, s
     - s, da
     - vss, vss
   * - junction to the right
     - break
     - shared (s)
     - shared (db)
     - shared (s)
     - break
     -

So each row has three pieces of diffusion: one dummy, the four fingers, and the other
dummy. In ``iamp_cmfbload`` the sources are on the ring's net ``vdd``, and a dummy may share
diffusion with a source.

Below each row a band of met1 tracks carries the gate nets (ga, gb and vss for the dummy
gates), reached on li1 from the gate heads. Above it a second band carries da, db, s and vss,
reached on met2 from the via1 at the top of each column. Every row has the same bands, so
the rows sit at one pitch (6.305 um here) and the pattern grid maps linearly onto the
layout. A's nets run to met2 spines west of the rows and B's to spines east of them,
shared nets alternating, and each spine continues to its pin: drains leave north, gates
and sources south. The ring's net runs on met1 straight into the ring.

The p+ ring closes around all of this: tap, psdm, li1 and met1 0.34 um wide, with licons
and mcons along the whole length, and a via1 up to its met2 pin ``vss`` on the south edge.
The cell is 15.025 by 13.54 um. The pfet load ``iamp_cmfbload`` has an n+ ring in an n-well
that reaches 0.18 um past the tap, and its ``vdd`` pin on the north edge.

The guard ring
--------------

``GuardRing`` takes the inner edge of the tap, the kind and the net. The p+ kind is tap with
psdm in the substrate, for nfets. The n+ kind is tap with nsdm in an n-well that encloses
the ring and everything inside it, for pfets. Both draw tap, implant, li1 and met1 as four
sides that meet at the corners, licons and mcons along every side (the east and west runs
stop short of the corner contacts to keep licon.2 and ct.2), and one met2 pin through a
via1 out to the cell's edge.

Layout checks
-------------

signoff judges DRC, LVS and extraction but not whether a matched set is common-centroid or
whether its guard ring is whole, so we check both ourselves in KLayout Python. Each check
takes GDS files, reads the devices and nets from the layers and the top cell's labels
alone, and never reads hiltile's parameters. It prints what it found, one line per miss,
and a last line per cell. The exit status is 0 when every cell passes, 1 on a miss and 2
when a file cannot be checked (missing, empty, not GDS, no devices).

``checks/centroid.py`` extracts every MOS finger with KLayout's netlist extractor. A
matched set is every finger of one type, W and L inside one outermost closed tap ring, so
the rings of isolated p-well pockets inside it count as part of their devices and the
pockets of the input quad form one set. A dummy is a finger with gate, source and drain on
one net, and every other finger belongs to the group of its gate net and its two diffusion
nets. The centroid of a group is the mean of its gate centres, and two groups of a set
whose centroids differ by more than 5 nm in x or y are a miss. So is a row, a run of fingers
whose gates overlap across the row, that does not begin and end with a dummy. For
``iamp_cmfbpair`` it prints::

    iamp_cmfbpair: set 1: 12 nfet W 2.000 L 1.000 um in ring 1 (0.125 0.125 14.900 13.415) um, 2 groups, 2 rows
    iamp_cmfbpair:   group gate ga, source/drain da s: 4 fingers, centroid (7.7800, 6.6175) um
    iamp_cmfbpair:   group gate gb, source/drain db s: 4 fingers, centroid (7.7800, 6.6175) um
    iamp_cmfbpair: centroid pass, 1 set

Note that swapping every A and B of one row (``DBAABD / DBAABD``) keeps both centroids and
passes. Swapping one adjacent A and B (``DBABAD``) moves them half a finger pitch apart,
0.945 um in this cell, and fails.

``checks/guardring.py`` finds the closed tap rings, merged tap shapes with an opening, and
checks each for its kind and its layers. A ring wholly in an n-well is an n+ ring and needs
nsdm over all of its tap, and a ring outside every n-well is a p+ ring and needs psdm. li1
and met1 must cover the whole tap, and every point of the tap must lie within 1 um of a
licon and of an mcon (an mcon counts where li1 and met1 both cover it), so a stretch of
more than 2 um without contacts is a miss. Every MOS diffusion and every resistor body
(poly under the poly resistor marker) must lie inside a closed ring, and the innermost ring
around it must be of its kind: p+ for an nfet or a resistor in the substrate, n+ for a pfet.
A body inside a ring that is open by up to 1 um is reported with the place of the gap.

``make checks`` runs both on ``build/gds/*.gds``, and ``make`` runs them before the
sign-off. ``make variants`` runs them on the variant cells too.

Two faults in ``tests/faults`` are planted by the sign-off run against these checks, each
in a copy of the project that is rebuilt with ``make build``:

.. list-table::
   :header-rows: 1

   * - fault
     - what the patch does
     - caught by
   * - ``non_centroid_pair``
     - swaps positions 1 and 2 of row 0 after the pattern check, so ``iamp_cmfbpair`` is
       drawn ``DBABAD / DBAABD``
     - ``make check-centroid``, printing ``iamp_cmfbpair: centroid miss``
   * - ``deleted_guard_ring``
     - draws the ring's li1, met1 and pin but no tap, implant, licon or mcon, so the
       dummies stay tied and the cell still builds
     - ``make check-guardring``, printing ``iamp_cmfbpair: guard ring miss``

Tests and checks
----------------

``make test`` runs the library's unit tests, the CLI's tests on the inputs in
``tests/cases/cli`` (garbled files, and sizes at and just past each model bound), the
model-bin probe, the layout checks on the built cells and on their own cases, and
``make variants``. The variants are eleven more pairs in
``tests/cases/variants``, built and run through signoff's drc, lvs and lef checks.

.. list-table::
   :header-rows: 1

   * - cell
     - what it covers
   * - ``v_n_short``
     - L = 0.15 um with a widened gate head
   * - ``v_p_half``
     - a four-row pfet pair with its sources on the ring's net
   * - ``v_n_diode``
     - a diode-connected pair
   * - ``v_p_odd_l_diode``, ``v_p_odd_l_ring_source``, ``v_n_odd_l_odd_w``
     - odd gate lengths (1.155, 3.485 and 3.465 um), which drew off the grid before the
       heads moved half a step
   * - ``v_n_odd_l_pad``, ``v_p_odd_l_no_pad``
     - the shortest odd length (0.155 um, with a head pad) and the shortest odd length that
       needs no pad (0.275 um)
   * - ``v_n_l_max``
     - the longest binned length, 20.2 um, at the narrowest finger
   * - ``v_n_four_tall_rows``, ``v_p_wide_fingers``
     - diffusion more than 15 um from the ring's tap; both fail Magic's latch-up rules
       (LU.2, LU.3) and stand in ``signoff/pending`` as listed misses, because the
       generator draws no tap strips between rows or tap columns between fingers yet

The layout checks are tested on geometry that ``tests/cases/checks/cases.py`` draws at test
time: centroid offsets of 5 nm (pass) and 6 nm (miss) in each axis with either group moved
or drawn first, the adjacent and whole-row swaps, rows without end dummies, two pockets in
one ring (one set, compared) and a cross-coupled quad of pockets, rings with a one-step gap,
of the wrong kind either way round, or missing implant, li1, met1, licons or mcons on one
side, a 2 um and a 2.01 um stretch without licons, and missing, empty, garbled and
truncated files. ``tests/scripts/checks.py`` runs them, and a case that does not behave as
expected fails the run unless ``tests/cases/checks/misses`` lists it.

``make`` builds the amplifier's cells, runs both layout checks on them and runs
``signoff run signoff/iamp.toml``.
