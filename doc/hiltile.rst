hiltile library guide
=====================

hiltile draws sky130A analog primitives from a parameter set and writes, from that same
set, the cell's GDS, its LEF abstract and its SPICE subcircuit. Because one struct drives
both the drawing and the netlist, LVS of every primitive is the test that the two agree.
Magic, Netgen and KLayout judge the results through the installed ``signoff`` command; they
are not part of the library.

The library draws the MOS finger strip, matched sets of one device (the common-centroid
pair and the mirror, see "Matched sets"), the guard ring in its p+ and n+ kinds, the input
quad, two nfets in isolated p-well pockets (see "The input quad"), the resistor array (see
"Resistor arrays"), the switch and inverter (see "Switches and inverters") and the MiM
capacitor array (see "MiM arrays"). A mirror without a pattern is written as a netlist
only (see "Cell kinds"). The tiler places the cells in rows after a floorplan, and the
router wires them into a block (see "Tiling and routing a block").

Building a design
-----------------

A design folder holds ``prims.toml``. Each ``[[pair]]`` table is one cell:

.. code-block:: toml

   kit = "sky130A"

   [[pair]]
   name = "iamp_cmfbpair"
   device = "nfet_01v8"          # or pfet_01v8
   well = "substrate"            # nwell for a pfet
   w = 5.0                       # one finger, um
   l = 1.0
   fingers = 4                   # of each group
   pattern = ["DABBAD", "DBAABD"]
   ring = "vss"                  # ring, body and dummy net
   a = { d = "cmd", g = "cm", s = "cmt" }
   b = { d = "cmo", g = "vcm", s = "cmt" }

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
   * - ``prim::matched``
     - the matched-set engine: pattern check, placement, track bands, spines and edge
       shares
   * - ``prim::pair``, ``prim::mirror``
     - the pair and the mirror as matched sets, and their subcircuits
   * - ``prim::guard_ring``
     - the ring around a matched set, and the isolated p-well pocket
   * - ``prim::quad``
     - the input quad: four pockets, their rows and the channel router
   * - ``prim::resistor_array``
     - the resistor row: units, straps, collectors, force and sense pins
   * - ``prim::switch``, ``prim::inverter``
     - stacks of one nfet row and an optional pfet row, each in its own ring, and the
       finger split of wide devices
   * - ``prim::mim``
     - the MiM array: unit grid, plate tracks, trunks and pins, and its subcircuit
   * - ``netlist``
     - the SPICE writer
   * - ``export``
     - GDS through gds21 and LEF through lef21
   * - ``design``
     - reading and checking ``prims.toml``, and drawing every output in memory
   * - ``tile``
     - the block: reading the schematic and ``floorplan.toml``, placement, the grid router,
       and the block's GDS and LEF

All coordinates are in nanometres. Rule values in ``tech`` carry the rule names of the kit's
KLayout deck and of Magic's tech file, because Magic checks several rules (licon.9 with
psdm.5a near poly contacts, for one) that the KLayout deck does not.

Views
-----

Every pin is on met2 at the cell's north or south edge, centred on the 0.46 um met2 pitch
counted from the cell's west edge, and labelled in the top cell. A matched cell is an even
number of pitches wide, and the pins of counterpart nets mirror about its centre line (see
"Mirrored pins"). Inside, the cell uses li1,
met1 and met2 only. The MiM array is the exception. Its plates and wiring are on met3 and
met4 and its signal pins on those layers (see "MiM arrays"). The LEF is CLASS BLOCK with
the pins as PIN and every other li1, met1, met2, met3 and met4 shape as OBS. A net with two pins of one name, such as a resistor array's force
pin and sense tap, is one PIN with both shapes in its one PORT.

The subcircuit has one kit device line per group, with ``w`` the width over all fingers and
``nf`` the finger count (``w=8 l=1 nf=4`` for four 2 um fingers), and never an ``m=``. The
dummies are one more device with all four terminals on the ring's net, so LVS drops them as
shorted on both sides. Ports follow the pin order. For a pair that is drains, gates,
sources, then the ring's net, and for a mirror each group's nets as they first appear, then
the ring's net.

Cell kinds
----------

The amplifier's schematic needs six more kinds of cell. Each kind is an array of tables next
to ``[[pair]]``, checked in the same way, with every error reported by file, line and key.
The quad, the resistor array, the switch, the inverter and the MiM array are drawn, and the
mirror when it has a pattern (see "Matched sets"). A mirror without a pattern gets
``build/spice/<name>.spice`` but no GDS or LEF, and the build says so.

A feedback resistor of two strings of two 10 um units from ``outp`` to ``mid``, with two
dummies, is written as follows.

.. code-block:: toml

   [[resistor_array]]
   name = "r_fb"
   unit_l = 10.0                 # one unit, um
   body = "vss"                  # body of every unit, and the dummies
   dummies = 2
   branches = [
     { name = "top", a = "outp", b = "mid", series = 2, parallel = 2 },
   ]

It gives one instance per unit. Unit ``u`` of string ``k`` is ``xtop_k_u`` and runs from
node ``u`` to node ``u + 1`` of its string, where node 0 is ``a``, the last node is ``b``
and the nodes between are named ``top_k_1``, ``top_k_2`` and so on::

   .subckt r_fb outp mid vss
   xtop_0_0 outp top_0_1 vss sky130_fd_pr__res_high_po_0p35 l=10
   xtop_0_1 top_0_1 mid vss sky130_fd_pr__res_high_po_0p35 l=10
   xtop_1_0 outp top_1_1 vss sky130_fd_pr__res_high_po_0p35 l=10
   xtop_1_1 top_1_1 mid vss sky130_fd_pr__res_high_po_0p35 l=10
   xdummy_0 vss vss vss sky130_fd_pr__res_high_po_0p35 l=10
   xdummy_1 vss vss vss sky130_fd_pr__res_high_po_0p35 l=10
   .ends r_fb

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
       each device, even), ``dummies`` (per pocket, even), ``a`` and ``b`` as
       ``{ d, g, s }``, ``well`` (the pockets' n-well ring), ``ring`` (outer substrate ring)
     - drains, gates, sources of a then b, then ``well``, then ``ring``
   * - ``[[mirror]]``
     - ``name``, ``device``, ``w`` (one unit finger), ``l``, ``ring``, ``dummies``,
       ``groups`` as ``[{ name, units, d, g, s }, ...]`` with at least two groups, and
       ``pattern`` (optional, see "Matched sets")
     - each group's d, g and s where they first appear, then ``ring``
   * - ``[[switch]]``
     - ``name``, ``kind`` (``"nfet"`` or ``"tgate"``), ``l``, ``wn``, ``wp`` (tgate only),
       ``body`` (``"vss"``, or ``"a"`` for a switch inside an isolated p-well)
     - ``a b on vss`` for an nfet, ``a b on onb vdd vss`` for a tgate
   * - ``[[inverter]]``
     - ``name``, ``wn``, ``wp``, ``l``
     - ``in out vdd vss``
   * - ``[[resistor_array]]``
     - ``name``, ``unit_l`` (at least 0.5 um, 0.51 um to be drawn), ``body``, ``dummies``
       (even to be drawn), ``branches`` as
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
       one dummy device per pocket, ``xdummy_a_0``, ``xdummy_a_1``, ``xdummy_b_0`` and
       ``xdummy_b_1``, with all four nodes on their side's source (``nf = dummies``, left
       out when there are none). The pocket junctions are not netlisted.
   * - mirror
     - one device ``x<group>`` per group with ``nf = units`` and its body on ``ring``, and
       ``xdummy`` with all four nodes on ``ring``
   * - switch
     - ``xn a on b <body>``, and for a tgate ``xp a onb b vdd``, each with ``nf`` its drawn
       finger count (see "Switches and inverters"). An nfet switch keeps ``vss`` as its last
       port even with its body on ``a``, and its layout puts ``vss`` on the substrate ring.
   * - inverter
     - ``xn out in vss vss`` and ``xp out in vdd vdd``, with ``nf`` as for the switch
   * - resistor array
     - ``sky130_fd_pr__res_high_po_0p35`` units as above, nodes r0, r1 and body
   * - mim
     - ``sky130_fd_pr__cap_mim_m3_1`` units ``x<group>_<k>`` written top plate first, and
       dummies ``xdummy_<k>`` with both plates on ``dummy_net``

The resistor's 0.5 um is the shortest body that the kit's Magic device generator draws for
this resistor (``lmin`` in ``libs.tech/magic/sky130A.tcl``). The model itself takes any
length, and the array draws units from 0.51 um (see "Resistor arrays"). The capacitor model's first terminal is the capm top plate, reached on met4, and
its second is the met3 bottom plate. Magic extracts the device in that order and Netgen
does not swap the two, so the order matters for LVS. A MiM array may hold at most one group
with an odd unit count, and ``dummies`` must equal its ring plus the spare inner cells (see
"MiM arrays"). A mirror or capacitor group may not be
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

``iamp_cmfbpair`` is an nfet pair with W = 5 um, L = 1 um and four fingers a side, drawn
from ``DABBAD / DBAABD``. It compares the centre tap ``cm`` with ``vcm``, and both sides
share the tail ``cmt``. The slot pitch is 1 + 2 x 0.31 + 0.27 = 1.89 um, so the six slots
of a row span 11.34 um. Counting columns from 0 and rows from 0, A holds (1, 0), (4, 0),
(2, 1) and (3, 1), and B holds (2, 0), (3, 0), (1, 1) and (4, 1). Both groups have their
centroid at column 2.5 and row 0.5, so the pattern is accepted. ``DBABAD / DBAABD`` would
move A to column 2.75 and B to 2.25 and is refused.

With the tail ``cmt`` off the ring's net, the first row is faced as follows.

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
     - cmd, cmt
     - cmt, cmo
     - cmo, cmt
     - cmt, cmd
     - vss, vss
   * - junction to the right
     - break
     - shared (cmt)
     - shared (cmo)
     - shared (cmt)
     - break
     -

So each row has three pieces of diffusion: one dummy, the four fingers, and the other
dummy. In ``iamp_cmfbload`` the sources are on the ring's net ``vdd``, and a dummy may share
diffusion with a source.

Below each row a band of met1 tracks carries the gate nets (cm, vcm and vss for the dummy
gates), reached on li1 from the gate heads. Above it a second band carries cmd, cmo, cmt and
vss, reached on met2 from the via1 at the top of each column. Every row has the same bands,
so the rows sit at one pitch (9.305 um here) and the pattern grid maps linearly onto the
layout. A's nets run to met2 spines west of the rows and B's to spines east of them at
mirrored places, and ``cmt``, which both sides use, gets a spine on each side. Each spine
continues to its pin. Drains leave north, and gates and sources south. The ring's net runs
on met1 straight into the ring.

The p+ ring closes around all of this: tap, psdm, li1 and met1 0.34 um wide, with licons
and mcons along the whole length, and a via1 up to its met2 pin ``vss`` on the south edge,
at the centre line. The cell is 15.64 by 19.54 um, 34 pitches wide. ``cmd`` and ``cmo`` sit
1.84 um from the west and east edges, ``cm`` and ``vcm`` 1.38 um, the two ``cmt`` pins
0.92 um and ``vss`` at 7.82 um. The pfet load ``iamp_cmfbload`` has an n+ ring in an n-well
that reaches 0.18 um past the tap, and its ``vdd`` pin on the north edge.

The guard ring
--------------

``GuardRing`` takes the inner edge of the tap, the kind and the net. The p+ kind is tap with
psdm in the substrate, for nfets. The n+ kind is tap with nsdm in an n-well that encloses
the ring and everything inside it, for pfets. A third kind, ``Isolation``, is the n+ tap
and nsdm of a pocket's n-well ring and leaves the n-well to the pocket (see "The input
quad"). All kinds draw tap, implant, li1 and met1 as four
sides that meet at the corners, licons and mcons along every side (the east and west runs
stop short of the corner contacts to keep licon.2 and ct.2), and one met2 pin through a
via1 out to the cell's edge.

Matched sets
------------

A pair and a mirror are both matched sets, that is finger groups of one device on a
pattern grid, with a dummy at each row end, inside one guard ring. One engine,
``prim::matched``, checks the grid and draws every matched set. The pair is its two-group
case and builds through it. The pairs' committed LEF and SPICE views did not change when
the pair moved onto the engine.

Example: the n-channel mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``iamp_nmirror`` holds M9, M2 and M4 of both sides in the ratio 2 : 6 : 6, counted in
units of one 13.5 by 1 um nfet finger.

.. code-block:: toml

   [[mirror]]
   name = "iamp_nmirror"
   device = "nfet_01v8"
   w = 13.5                      # one unit finger, um
   l = 1.0
   ring = "vss"
   dummies = 2
   pattern = ["DBCFGABCEFGBCFGGFCBGFECBAGFCBD"]
   groups = [
     { name = "m9a", units = 2, d = "gda", g = "gda", s = "vss" },
     { name = "m2a", units = 6, d = "d2a", g = "gma", s = "vss" },
     { name = "m4a", units = 6, d = "d4a", g = "gma", s = "vss" },
     { name = "m9b", units = 2, d = "gdb", g = "gdb", s = "vss" },
     { name = "m2b", units = 6, d = "d2b", g = "gmb", s = "vss" },
     { name = "m4b", units = 6, d = "d4b", g = "gmb", s = "vss" },
   ]

The groups take the letters A, B, C, E, F, G and so on in their order in ``groups``. D is
skipped because it marks a dummy. Counting the 30 places of the row from 0, the groups sit as
follows, and every source is on ``vss``.

.. list-table::
   :header-rows: 1

   * - letter
     - group
     - units
     - drain
     - gate
     - columns
   * - A
     - m9a
     - 2
     - gda
     - gda
     - 5, 24
   * - B
     - m2a
     - 6
     - d2a
     - gma
     - 1, 6, 11, 18, 23, 28
   * - C
     - m4a
     - 6
     - d4a
     - gma
     - 2, 7, 12, 17, 22, 27
   * - E
     - m9b
     - 2
     - gdb
     - gdb
     - 8, 21
   * - F
     - m2b
     - 6
     - d2b
     - gmb
     - 3, 9, 13, 16, 20, 26
   * - G
     - m4b
     - 6
     - d4b
     - gmb
     - 4, 10, 14, 15, 19, 25

The row reads the same from either end, so places c and 29 - c always hold the same
letter. Every group therefore has its units in pairs about column 14.5, and all six groups
are centred at column 14.5, row 0. Because every count is even, no unit has to sit on the
axis itself.

Each place is one slot of the finger strip, 1 + 2 x 0.31 + 0.27 = 1.89 um wide, so the
30 slots span 56.7 um. As in the pair, a band of met1 tracks below the row carries the
gate nets (gda, gma, gdb, gmb and vss for the dummy gates), and a band above it carries vss
and the six drains. The nets of A, B and C (side a) run to met2 spines west of the row and
those of E, F and G (side b) to spines east of it. A and E, B and F, and C and G are
counterparts, so gda and gdb, d2a and d2b, gma and gmb, and d4a and d4b take mirrored
places, outward from the row in that order. Drains leave north, gma and gmb south, and vss
joins the p+ ring on met1, with the ring's pin on the south edge at the centre line. The
cell is 62.56 by 20.835 um in the LEF that ``hiltile build design/iamp`` writes, and
``checks/centroid.py`` finds all six groups at (31.2800, 10.0550) um.

In general every row gets a band of gate tracks below it and a band of source and drain
tracks above it. Each band holds a track for every net that any row needs, so all rows sit
at one pitch and the grid maps linearly onto the layout. The first half of the groups
leaves on spines to the west and the second half to the east, as "Mirrored pins"
describes. The ring's net runs on met1 into the ring at both ends of its tracks.

The pattern check
~~~~~~~~~~~~~~~~~

Every pattern is checked while ``prims.toml`` is read, and nothing is drawn when one
fails. A pattern must have:

* at least one row, and rows of one length,
* only the groups' letters and D,
* a D at both ends of every row,
* exactly as many places for each group as its count (``fingers`` of a pair, ``units`` of
  a mirror),
* one centroid for all groups, in columns and in rows.

The centroids are compared as whole numbers. Group k matches group A when the sum of its
columns times A's count equals the sum of A's columns times its own count, and likewise for
rows. Groups of 2 and of 6 units are then compared without rounding. A failed pattern is
reported on the ``pattern`` line::

   prims.toml:11: key 'mirror[0].pattern': the pattern is not common-centroid: A is
   centred at column 7.5, row 0 and B at column 7.333333333333333, row 0

The cases in ``tests/cases/cli`` are 2 : 6 : 6 mirrors of 2 by 1 um units, and the CLI
tests ``mirror_with_a_pattern_builds_its_layout`` and
``mirror_patterns_that_cannot_be_drawn`` run them. Every refusal is on line 11, key
``mirror[0].pattern``.

.. list-table::
   :header-rows: 1

   * - case
     - pattern
     - result
   * - ``mirror_pattern_good``
     - ``DBCBACBCCBCABCBD``
     - GDS, LEF and SPICE written
   * - ``mirror_pattern_not_centroid``
     - ``DBCBACBCCBCABBCD``
     - the pattern is not common-centroid (as above)
   * - ``mirror_pattern_count``
     - ``DBCBACBCCBCACCBD``
     - group B has 5 units where units = 6
   * - ``mirror_pattern_no_end_dummy``
     - ``BCBACBCCBCABCB``
     - row 0 does not begin and end with a dummy D
   * - ``mirror_pattern_dummies``
     - ``DBCBACBCCBCABCBD`` with ``dummies = 4``
     - the pattern holds 2 dummies where dummies = 4

The mirror's pattern
~~~~~~~~~~~~~~~~~~~~

A ``[[mirror]]`` with a ``pattern`` key is drawn by the engine and gets GDS, LEF and SPICE.
Without the key it stays a netlist (see "Cell kinds"). Its ``dummies`` must equal
the number of D in the pattern, because the subcircuit's ``xdummy`` has ``nf = dummies``
and LVS compares it with the drawn dummies. An nfet mirror gets a p+ ring with its pin on
the south edge, and a pfet mirror an n+ ring in an n-well with its pin on the north edge.

Edge shares
~~~~~~~~~~~

A finger beside a diffusion break or at a row end has the edge of its diffusion on one
side, and so sees a different stress from a finger inside a shared run. For every drawn
matched set the build counts how many fingers of each group stand there and names the
groups whose share differs from A's, by the difference of the two shares in percent. For
iamp_nmirror it prints::

   wrote build/gds/iamp_nmirror.gds (fingers beside a diffusion break or a row end: A 2 of 2,
   B 6 of 6, C 6 of 6, E 2 of 2, F 6 of 6, G 4 of 6; unequal shares against A: G -33 %)

The build does not fail on an unequal share. These are the shares that
``hiltile build design/iamp`` prints for the amplifier's cells.

.. list-table::
   :header-rows: 1

   * - cell
     - fingers beside a break or a row end
     - against A
   * - iamp_cmfbpair
     - A 2 of 4, B 2 of 4
     - equal
   * - iamp_cmfbload
     - A 3 of 4, B 3 of 4
     - equal
   * - iamp_m5pair
     - A 2 of 2, B 1 of 2
     - B -50 %
   * - iamp_m3pair
     - A 4 of 4, B 4 of 4
     - equal
   * - iamp_nmirror
     - A 2 of 2, B 6 of 6, C 6 of 6, E 2 of 2, F 6 of 6, G 4 of 6
     - G -33 %
   * - iamp_cascode
     - A, B, C and E 6 of 6
     - equal
   * - iamp_pmirror
     - A, B and C 12 of 12, E 10 of 12
     - E -17 %
   * - iamp_nbias
     - A 8 of 8, B 2 of 2, C 8 of 8, E 6 of 8, F 2 of 2
     - E -25 %
   * - iamp_pbias
     - A, B and C 4 of 4, E 1 of 1
     - equal
   * - iamp_vcas
     - A 2 of 2, B 0 of 2
     - B -100 %

The five unequal cells stand in ``signoff/pending`` as listed ``checks:edges:CELL`` cases.
In iamp_nmirror, iamp_pmirror and iamp_nbias the mirror image puts two fingers of one group
side by side in the middle (M4b, I5b and the pfet line's sink), where they share their
drain. In
iamp_m5pair the two B fingers of ``DABBAD`` share their drain in the same way. The two
halves of iamp_vcas are one diode on the same nets, so no break separates them and only A
reaches the row ends. A row with an odd group in the middle, or two rows with tap strips
between them, would even the shares out.

One row per mirror
~~~~~~~~~~~~~~~~~~

``sizing/block.py`` writes the amplifier's mirror patterns into ``prims.toml`` as one row
each. It fills the west half of the row one place at a time, each time with the group
furthest behind its even share, and the east half is the mirror image of the west. A group
with an odd count puts its last unit in the middle, so at most one group may be odd (the
single vcassrc unit, E, of iamp_pbias). The groups are listed so that the two halves of the
list are counterparts (see "Mirrored pins"). ``sizing/block.py`` sets that order for
iamp_pmirror and ``sizing/iamp.py`` for iamp_nbias and iamp_pbias.

We keep to one row because the engine draws no tap strips between rows, and the kit's
latch-up rules LU.2 (n-diffusion) and LU.3 (p-diffusion) want every diffusion within 15 um
of a tap. In one row every finger has the ring just past the bands above and below it. For
the same reason I1 and I5 are drawn in half fingers of 23.5 um, because a whole 47 um pfet
finger would leave the middle of its diffusion more than 15 um from the n+ tap of
iamp_pmirror's ring (LU.3). The pair variants v_n_four_tall_rows and v_p_wide_fingers are
listed misses of the same two rules (see "Tests and checks").

.. list-table::
   :header-rows: 1

   * - cell
     - device, unit W / L (um)
     - groups (units)
     - pattern
   * - iamp_nmirror
     - nfet, 13.5 / 1
     - m9a, m2a, m4a, m9b, m2b, m4b (2, 6, 6, 2, 6, 6)
     - ``DBCFGABCEFGBCFGGFCBGFECBAGFCBD``
   * - iamp_cascode
     - nfet, 13.5 / 1
     - m8a, m7a, m8b, m7b (6 each)
     - ``DABCEABCEABCEECBAECBAECBAD``
   * - iamp_pmirror
     - pfet, 23.5 / 2
     - i1a, i5a, i1b, i5b (12 each)
     - ``DABCEABCEABCEABCEABCEABCEECBAECBAECBAECBAECBAECBAD``
   * - iamp_nbias
     - nfet, 1.25 / 1
     - m6sa, diode, m6sb, vbpsink, cmfbtail (8, 2, 8, 8, 2)
     - ``DACEACEBFACEACEECAECAFBECAECAD``
   * - iamp_pbias
     - pfet, 23.5 / 2
     - m5la, diode, m5lb, vcassrc (4, 4, 4, 1)
     - ``DABCABCECBACBAD``
   * - iamp_vcas
     - nfet, 0.5 / 4
     - half1, half2 (2 each)
     - ``DABBAD``

The six mirrors pass drc, lvs, pex and lef in the sign-off run
(``signoff run signoff/iamp.toml``) together with the four pairs. The clean copies of that
run's faults check pass ``make check-centroid`` and ``make check-guardring`` on all ten.

Mirrored pins
~~~~~~~~~~~~~

The matched cells are meant to sit on the amplifier's axis, so that the tiler can route
side b as the mirror image of side a. That only works when the pins of counterpart nets sit
at mirrored places about the cell's centre line, and when those places are on the tiler's
0.46 um met2 pitch.

The engine therefore splits the groups into two halves in the order that ``prims.toml``
lists them (``a`` and ``b`` of a pair, ``groups`` of a mirror). Group k of the first half
and group k of the second half are counterparts, and their drain, gate and source nets take
the same spine place counted outward from the array, west for the first half and east for
the second. A net that both halves use (a shared source such as
``cmt``, or a gate line such as ``vbp``) gets a spine and a pin on each side. A net left
without a counterpart goes to the side with fewer spines. The spines mirror about the
array's centre line, and the first east spine is an even number of pitches from the first
west one. The centre line, and the ring's pin on it, then fall on the pitch, and the cell
is an even number of pitches wide.

The pin places below are those of the LEF files that ``hiltile build design/iamp`` writes.
Each pin of a counterpart pair is the given distance from its own edge (west for side a,
east for side b), and every ring pin is at the centre line.

.. list-table::
   :header-rows: 1

   * - cell
     - size (um)
     - pitches wide
     - counterpart pins, um from their edge
     - pins on both sides
     - pins without a counterpart
   * - iamp_cmfbpair
     - 15.64 x 19.54
     - 34
     - cmd/cmo 1.84, cm/vcm 1.38
     - cmt 0.92
     -
   * - iamp_cmfbload
     - 14.72 x 12.81
     - 32
     - cmd/cmo 1.38
     -
     - cmg, west 0.92
   * - iamp_m5pair
     - 11.96 x 21.815
     - 26
     - qa/qb 1.38, la/lb 0.92
     -
     -
   * - iamp_m3pair
     - 12.88 x 69.49
     - 28
     - gda/gdb 1.84, qa/qb 1.38, s3a/s3b 0.92
     -
     -
   * - iamp_nmirror
     - 62.56 x 20.835
     - 136
     - gda/gdb 2.30, d2a/d2b 1.84, gma/gmb 1.38, d4a/d4b 0.92
     -
     -
   * - iamp_cascode
     - 55.2 x 20.415
     - 120
     - xfa/xfb 2.76, d2a/d2b 1.84, voutn/voutp 1.38, d4a/d4b 0.92
     - vcas 2.30
     -
   * - iamp_pmirror
     - 149.96 x 29.265
     - 326
     - pa/pb 2.30, voutn/voutp 1.38
     - vbp 1.84, vcmfb 0.92
     -
   * - iamp_nbias
     - 61.64 x 6.905
     - 134
     - la/lb 1.84
     - iref 1.38
     - vbp, west 0.92, and cmt, east 0.92
   * - iamp_pbias
     - 47.84 x 28.845
     - 104
     - qa/qb 1.84
     - vbp 1.38
     - vcas, west 0.92
   * - iamp_vcas
     - 32.2 x 4.475
     - 70
     -
     - vcas 0.92
     -
   * - iamp_inquad
     - 32.2 x 93.48
     - 70
     - pa/pb 2.76, vinp/vinn 2.30, xsa/xsb 1.84
     -
     -
   * - iamp_shiftquad
     - 18.4 x 45.48
     - 40
     - pa/pb 2.30, la/lb 1.84
     - vdd 2.76
     -

In iamp_cmfbload, cmd is both A's drain and A's gate, so B's gate ``cmg`` has no free
counterpart place and goes west. It is joined to cmd at the top level. In iamp_pbias the
diode and vcassrc are the second pair of counterparts, but the diode's net ``vbp`` already
has a pin on each side, so ``vcas`` goes west alone. The two quads have a second ring pin,
``vdd`` for the pockets' n+ ring on the north edge, also at the centre line. In
iamp_shiftquad both drains are on ``vdd``, which therefore also has a pin on each side.

The library test ``hiltile::design::tests::matched_cells_have_mirrored_pins`` loads
``design/iamp/prims.toml`` and draws every pair and every mirror with a pattern whose group
count is even. For each counterpart pair of spines it requires one pin each at x and at the
width minus x, and for a net of both halves exactly two pins that mirror in the same way.
It also requires the ring's pin at half the width and a width that is a whole number of
0.92 um (two pitches), and it fails if fewer than eight cells were checked. Pins without a
counterpart are not checked. ``make test`` runs it with the other library tests.

iamp_nbias is left out because its five groups do not split into two equal halves. The
engine pairs m6sa with m6sb and the diode with vbpsink and leaves cmfbtail over, but only
the M6 sinks belong to the two sides, while the diode, the pfet line's sink and the CMFB
tail serve both. Its la and lb pins mirror all the same, and iref has a pin on each side.

Wiring balance
~~~~~~~~~~~~~~

Matched groups also need matched wiring. ``checks/balance.py`` reads a cell's extracted
netlist and compares each net's coupling to every other net with its counterpart's. The
counterparts of each cell are pairs of ports in ``checks/balance.toml``. For iamp_nmirror
they are gda and gdb, gma and gmb, d2a and d2b, and d4a and d4b. Swapping every pair maps
each pair of nets onto an image, and each pair whose image differs is compared with it
once (the coupling of d2a to d4b against that of d2b to d4a, for one). A comparison passes
within 10 % of the larger value or 0.1 fF, whichever is larger. A netlist that cannot be
read, or a counterpart that is not a port, ends the check with exit status 2.

``make check-balance`` extracts the eleven laid-out cells that have counterparts with
``signoff extract signoff/iamp.toml`` and runs the check on them with
``--pending signoff/pending``. A miss then fails the run unless the open list holds the
cell as ``checks:balance:CELL``, and a listed cell that passes is reported so that its row
can leave. iamp_vcas is left out, because both its halves are on the same nets.

iamp_shiftquad passes, with its worst comparison la-pb 0.921 fF against lb-pa 0.848 fF
(bound 0.100 fF). The other ten cells miss and are listed. The worst comparison of each,
as the ``checks:balance:`` rows of ``signoff/pending`` give it from ``make check-balance``:

.. list-table::
   :header-rows: 1

   * - cell
     - worst comparison
     - bound
   * - iamp_cmfbpair
     - cm-vss 4.882 fF against vcm-vss 4.180 fF
     - 0.488 fF
   * - iamp_cmfbload
     - cmd-vdd 9.606 fF against cmo-vdd 4.423 fF
     - 0.961 fF
   * - iamp_m5pair
     - qa-vss 9.837 fF against qb-vss 4.318 fF
     - 0.984 fF
   * - iamp_m3pair
     - gda-s3b 5.105 fF against gdb-s3a 4.199 fF
     - 0.511 fF
   * - iamp_nmirror
     - d2a-d4b 2.172 fF against d2b-d4a 9.273 fF
     - 0.927 fF
   * - iamp_cascode
     - d2a-vss 9.476 fF against d2b-vss 2.882 fF
     - 0.948 fF
   * - iamp_pmirror
     - pa-voutp 16.934 fF against pb-voutn 34.456 fF
     - 3.446 fF
   * - iamp_nbias
     - la-vss 8.885 fF against lb-vss 3.231 fF
     - 0.888 fF
   * - iamp_pbias
     - qa-vdd 14.430 fF against qb-vdd 8.390 fF
     - 1.443 fF
   * - iamp_inquad
     - pa-vdd 4.204 fF against pb-vdd 2.652 fF
     - 0.420 fF

The spines mirror, but the fingers' places in the row and the tracks, which each band
holds in port order, still give counterpart nets different neighbours and lengths.
Balanced routing inside the array is not built yet. In iamp_inquad the quad's channel
router puts the two drains' tracks at different distances from the ``vdd`` ring (see "The
input quad").

The hand cross-check is two parallel met1 tracks 20 um long and 0.28 um apart, drawn by
``tests/cases/balance/tracks.py``. Magic 8.3.629 extracts 1.660 fF between them
(``tests/fixtures/balance/tracks.spice``, whose header gives the commands). The kit's
sidewall rule for met1, 44 aF/um over the spacing plus 0.25 um, gives
44 x 20 / (0.28 + 0.25) = 1660 aF, or 1.660 fF. ``tests/scripts/test_balance.py`` holds the
two within a factor of 1.5 and runs the check on its own cases in ``tests/cases/balance``.

The input quad
--------------

The quad holds two nfets, A and B, each with its body on its own source, so each device sits
in isolated p-well pockets that a deep n-well separates from the substrate. The amplifier
has two quads, M1 of both sides in iamp_inquad and the level shift M6 in iamp_shiftquad.

Example: iamp_inquad
~~~~~~~~~~~~~~~~~~~~

M1 is eight 41 by 1 um fingers a side, and each side's source ``xs`` is the body of its
follower.

.. code-block:: toml

   [[quad]]
   name = "iamp_inquad"
   device = "nfet_01v8"          # nfet only
   w = 41.0                      # one finger, um
   l = 1.0
   fingers = 8                   # of each device, half in each of its pockets
   dummies = 2                   # per pocket, half at each row end
   a = { d = "pa", g = "vinp", s = "xsa" }
   b = { d = "pb", g = "vinn", s = "xsb" }
   well = "vdd"                  # the pockets' n+ ring
   ring = "vss"                  # the outer p+ ring

The cell has four pockets, A and B on top and B and A below, so A takes the top-left and
bottom-right pockets. Each pocket holds one row, ``DAAAAD`` for A, that is half of its
device's fingers with a dummy at each end. The dummies are on that pocket's source, so they
share diffusion with the fingers' sources. The two pockets of a device are diagonally
opposite, and ``checks/centroid.py`` finds both groups at (16.1000, 46.7400) um, the
middle of the cell.

Each pocket is closed by a p+ ring, which is the pocket's body. The sources run up on met1
into it, the dummies' gates reach it on li1, and the source leaves it on met2 from the side
that faces the middle of the cell. The ring is therefore both the body tap and the
source's wire. The four pockets share one deep n-well (GDS 64/18). The n-well covers the
deep n-well's edge and fills the strips between the pockets, with one hole for each p-well.
An n+ ring over the deep n-well's edge ties the n-well to ``vdd``, and a p+ ring on ``vss``
closes the cell in the substrate. The cell is 32.2 by 93.48 um, 70 met2 pitches wide, in
the LEF that ``hiltile build design/iamp`` writes.

The rule figures that place the wells are these (constants in ``tech``):

.. list-table::
   :header-rows: 1

   * - rule
     - asks
     - the quad keeps
   * - nwell.5a
     - n-well over the deep n-well's edge, 0.4 um outside and 1.03 um inside
     - exactly 0.4 and 1.03 um
   * - nwell.1
     - n-well at least 0.84 um wide
     - 0.84 um between two pockets
   * - difftap.11
     - p+ tap at least 0.13 um from n-well
     - 0.2 um from a pocket's ring, 0.13 um from the outer ring
   * - difftap.9
     - n-diffusion at least 0.34 um from n-well
     - at least 0.875 um, at the row ends
   * - dnwell.2
     - deep n-well at least 3 um wide
     - held by ``Pocket::check`` in debug builds
   * - dnwell.3
     - deep n-wells at least 6.3 um apart
     - one deep n-well per quad

The pockets' rings keep 0.2 um from the n-well rather than 0.13 um because Magic reads
p-well only as the taps and diffusions grown by 0.13 um, and closes gaps under 0.84 um. At
0.13 um it would join two pockets across their 0.84 um strip of n-well. Sharing one deep
n-well puts the rings of neighbouring pockets 1.24 um apart (0.2 + 0.84 + 0.2). Pockets in
deep n-wells of their own would stand about 8.8 um apart, the 6.3 um of dnwell.3 plus
1.03 um of n-well and the 0.2 um gap inside each edge.

Pins and routing
~~~~~~~~~~~~~~~~

The nets leave the pockets into three channels between the rings. The drains go to the
channel north of the top pockets and south of the bottom ones. The gates and sources go to
the middle channel between the two rows, which holds four met1 tracks. Each channel has one
track per net, and nets whose spans stay apart share a level. A's nets then run on met2
spines west of the pockets and B's on spines east of them, at mirrored places, drain
innermost and source outermost. The drains leave north, and the gates and sources south.
The ``vdd`` pin of the n+ ring is on the north edge and the ``vss`` pin of the outer ring
on the south edge, both at the centre line. Every pin is on the 0.46 um met2 pitch, and the
cell is an even number of pitches wide, as "Mirrored pins" gives for both quads.

A drain on the well's net lands on the n+ ring with a via, which is how iamp_shiftquad
(M6, 2 fingers of 17 by 0.5 um a side) joins its shared drain to ``vdd``. Any other net in
two roles is refused. ``prims.toml`` must give A and B different sources and gates, and is
checked like any other key. Odd ``fingers`` or ``dummies`` are refused only when the cell
is drawn. The build then names the file and the cell but no line or key, with a message
such as ``fingers = 7 must be even, half in each pocket of a device``.

The quad's library tests in ``hiltile::prim::quad::tests`` draw a small quad and check the
A B over B A places about one centre, the pins at the edges with counterparts mirrored and
the width in whole pairs of pitches, one deep n-well and every shape on the 5 nm grid at
three gate lengths, the shared drain, the channel levels, and the refusals.
``hiltile::prim::guard_ring::tests`` accept a pocket at the nwell.5a and nwell.1 limits
and refuse one that is 5 nm closer to either.

Results
~~~~~~~

iamp_inquad and iamp_shiftquad pass drc, lvs, pex and lef in the sign-off run
(``signoff run signoff/iamp.toml``), with each pocket's body on its own source net in LVS.
``checks/centroid.py`` and ``checks/guardring.py`` pass on both.

.. list-table::
   :header-rows: 1

   * - cell
     - device, finger W / L (um)
     - fingers a side
     - size (um)
     - centroid of both groups (um)
   * - iamp_inquad
     - M1, 41 / 1
     - 8
     - 32.2 x 93.48
     - (16.1000, 46.7400)
   * - iamp_shiftquad
     - M6, 17 / 0.5
     - 2
     - 18.4 x 45.48
     - (9.2000, 22.7400)

``make check-balance`` passes iamp_shiftquad and lists iamp_inquad (see "Wiring
balance"). The worst comparison of iamp_inquad is between the drains and ``vdd``, because in the channel
south of the pockets the two drains' tracks overlap and ``pa`` takes the level nearer the
n+ ring.

In ``signoff extract signoff/iamp.toml iamp_inquad iamp_shiftquad`` the quads hold about
149 fF from each ``xs`` to ``vdd`` and 45 fF from each ``l`` to ``vdd``, mostly the junctions of the
pockets to the deep n-well. ``sizing/iamp.py --pockets`` adds them, with the extracted
plate capacitances of the four MiM arrays, to its loop benches. The datasheet, "iamp:
current-conveyor instrumentation amplifier", gives the margins under "Loop with the
extracted capacitances".

Open points
~~~~~~~~~~~

* iamp_inquad misses the wiring balance (checks:balance:iamp_inquad).
* The middle channel is not symmetric. Its four tracks sit on four levels, vinp and xsa
  nearer the bottom pockets and vinn and xsb nearer the top ones.
* LU.2.1 wants every n-diffusion in a deep n-well within 15 um of a p+ tap. The pocket's
  own ring is that tap, so the rule holds only for pockets narrower than about 28 um. The
  generator has no guard for it.
* The isolation between pockets rests on the generator's own check (nwell.1, nwell.5a) and
  its unit tests. LVS keeps each body on its own net, but Magic builds the p-well from the
  taps and diffusions and closes gaps under 0.84 um, so the sign-off does not show that
  the drawn n-well separates the pockets.
* Odd counts fail when the cell is drawn, not with a ``file:line: key`` error.
* The generator draws one row per pocket, so a pocket with four rows cannot be written. It
  stands in ``signoff/pending`` as open:cell:v_pocket_four_rows. A pair of pockets in
  one shared outer ring is not a case of its own either, because the quads already share
  one.

Resistor arrays
---------------

A resistor array is one row of vertical res_high_po_0p35 units inside a p+ guard ring on
the body net. The units stand 0.92 um apart, two met2 pitches, so every head and every gap
between two heads lies on the pin grid. From west to east the row holds half the dummies,
each branch string by string in the order of ``branches``, and the other half of the
dummies.

Example: the G=1 branch of iamp_r1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

R1 at G=1 is 8 strings of 17 units from ``r1a_g1`` to ``r1b_g1``. Its three trim bits are
branches of their own, each one string from ``r1a_g1`` to an end of its own that a trim
gate joins to ``r1b_g1`` (see "Gain select and trim" in "iamp: current-conveyor
instrumentation amplifier").

.. code-block:: toml

   [[resistor_array]]
   name = "iamp_r1"
   unit_l = 4.055
   body = "vss"
   dummies = 2
   branches = [
     { name = "g1", a = "r1a_g1", b = "r1b_g1", series = 17, parallel = 8 },
     { name = "g1_t0", a = "r1a_g1", b = "t0_g1", series = 108, parallel = 1 },
     { name = "g1_t1", a = "r1a_g1", b = "t1_g1", series = 54, parallel = 1 },
     { name = "g1_t2", a = "r1a_g1", b = "t2_g1", series = 27, parallel = 1 },
     # the G=10 and G=100 branches and their bits follow
   ]

Counting the units of the row from 0, unit 0 is a dummy and string k of the branch is units
17k + 1 to 17k + 17. Each string starts with ``r1a_g1`` on the south head of its first unit.
Its units are joined head to head on li1 and met1, on the north heads of its first two
units, the south heads of the next two and so on, so the string runs up and down the row.
With 17 units in series it ends on the north head of its last unit, at ``r1b_g1``. A branch
with an odd number of units in series has its ends at opposite edges, and one with an even
number at the same edge.

Each branch end net has one met1 collector, 1.0 um wide, in the channel below or above the
heads. A met2 riser with a via1 column at each end joins every end head of the net to it.
The collector of ``r1a_g1`` runs along the south channel and takes 11 heads, the first unit
of each of the 8 strings and of the 3 trim strings. The collector of ``r1b_g1`` runs along
the north channel and takes the last units of the 8 strings. The middle riser of each
collector (unit 86 for ``r1a_g1``) runs on to the cell's edge as the force pin. One met2
pitch east of it, in the gap to the next unit, a met1 stub from the same head feeds a via1
column and a second met2 wire to a second pin of the same name. That pin is the sense tap,
meant for the sense switch, while the force switch takes the force pin. The pin places are
those of the LEF that ``hiltile build design/iamp`` writes.

.. list-table::
   :header-rows: 1

   * - net
     - edge
     - heads collected
     - force pin, um from the west edge
     - sense pin, um from the west edge
   * - r1a_g1
     - south
     - 11 (units 1, 18, ... 120, 137, 245, 299)
     - 80.50
     - 80.96
   * - r1b_g1
     - north
     - 8 (units 17, 34, ... 136)
     - 63.94
     - 64.40
   * - t0_g1
     - south
     - 1 (unit 244)
     - 225.86
     - 226.32
   * - t1_g1
     - south
     - 1 (unit 298)
     - 275.54
     - 276.00
   * - t2_g1
     - north
     - 1 (unit 325)
     - 300.38
     - 300.84

Nets whose collectors keep apart share a track level, and a net that lies under another's
span takes the next level out. ``t0_g1`` and ``t1_g1`` lie under ``r1a_g1``, so the south
channel of iamp_r1 has two levels and the cell is 13.625 um tall, 1.28 um (one track and
its space) more than iamp_r2. Its 478 units, 476 and two dummies, make it 441.6 um wide.
The ring's pin ``vss`` is on the south edge, in the gap nearest the middle of the row that
no south sense tap takes. Dummy heads, and branch ends on the body net, reach the ring on a
met2 riser and a via.

In the LEF the two pins of a net are two shapes of one PIN, so the sense tap and the force
pin look like one pin to a router (see "Open points" below).

The unit and the rules
~~~~~~~~~~~~~~~~~~~~~~

A unit is a 0.35 um poly strip with the poly resistor marker exactly ``unit_l`` long and a
2.08 um poly head at each end. Each head holds a 0.19 by 2.0 um licon slot, li1 and met1
2.16 um long with six mcons, and, where the head leaves the unit, a via1 column. One rpm and
one npc cover the whole row, heads included, and psdm fills the inside of the ring. The rule
figures (constants in ``tech``) are these:

.. list-table::
   :header-rows: 1

   * - rule
     - asks
     - the array keeps
   * - poly.1a (P+ poly)
     - a 0.35 um wide body
     - 0.35 um
   * - poly.9
     - 0.48 um from the resistor to other poly or tap
     - 0.57 um between units, at least 0.48 um to the ring
   * - licon.1b, licon.1c
     - a 0.19 by 2.0 um slot in the head
     - one slot per head
   * - Magic's head (xpc)
     - 2.16 um past the body
     - 2.08 um of poly past the marker, because Magic counts the first 0.08 um of the head
       as body
   * - rpm.1a, rpm.3
     - rpm 1.27 um wide and 0.2 um past the poly
     - one rpm 0.2 um past the row, widened to 1.27 um for a short row
   * - rpm.4
     - psdm 0.11 um past the resistor
     - psdm over the whole inside of the ring
   * - rpm.5
     - npc 0.095 um past the resistor
     - one npc 0.095 um past the row
   * - li.5
     - li1 0.08 um past the licon at its ends
     - li1 and met1 2.16 um long over the 2.0 um slot
   * - via.2
     - via1 0.17 um apart
     - via1 columns at 0.17 um

Magic reads the body 0.16 um shorter than the marker and holds that length to the 0.35 um
of poly.1a, so the array draws units from 0.51 um, where the file check accepts the kit's
0.5 um. When the cell is drawn, the generator refuses an odd dummy count, a unit shorter
than 0.51 um, and a set of branches that would put a net's heads at both edges. The build
then names the file and the cell but no line or key. Three one-unit branches p from x to y,
q from y to z and r from z to x form such a loop::

   net 'x' would need heads at both the north and the south edge of the row; branch 'r'
   (1 in series) closes a loop of branches with an odd number of units

Zero counts and lengths off the 5 nm grid are refused by the file check, with line and
key, and the generator checks them again.

One unit against the hand value
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``ra_unit`` in ``tests/cases/resarray`` is one 4.055 um unit alone. ``signoff extract``
gives it a single res_high_po_0p35 of l = 4.055 um, so Magic reads the marker's length as
drawn. The hand value takes the constants of the kit's combined library. The body is
325 Ohm/sq times (l + 0.247 um) over an effective width of 0.326152 um, and the two heads
are 345.83 Ohm um over 0.48195 um.

.. list-table::
   :header-rows: 1

   * - source
     - resistance of one unit (Ohm)
   * - hand, body plus heads (4286.8 + 717.6)
     - 5004.37
   * - ngspice, tt, 30 C (the model's reference temperature)
     - 5004.37
   * - ngspice, tt, 27 C
     - 4997.8

The sizing code uses the ngspice value at tt and 27 C, and picks l = 4.055 um for a
5000 Ohm unit. signoff's pex of the arrays extracts capacitance only, so no figure here
includes the resistance of the collectors or the straps.

The amplifier's arrays
~~~~~~~~~~~~~~~~~~~~~~

The four arrays pass drc, lvs, pex and lef in the sign-off run
(``signoff run signoff/iamp.toml``). LVS matches every unit as its own device, 478 of them
in iamp_r1, and ``checks/guardring.py`` finds every body inside the p+ ring. The sizes are
those of the LEF.

.. list-table::
   :header-rows: 1

   * - cell
     - unit_l (um)
     - bodies, dummies included
     - branches
     - size (um)
   * - iamp_r1
     - 4.055
     - 478
     - 12
     - 441.6 x 13.625
   * - iamp_r2
     - 4.055
     - 20
     - 2
     - 20.24 x 12.345
   * - iamp_rloop
     - 4.055
     - 12
     - 6
     - 12.88 x 12.345
   * - iamp_vcm
     - 72.99
     - 4
     - 2
     - 5.52 x 81.28

``hiltile::prim::resistor_array::tests`` check the subcircuit, the straps alternating along
a string, every body ``unit_l`` long and 0.48 um inside the ring, the pins on the grid at
their edges with a force and a sense pin for every branch end, a branch to the body net
landing on the ring, and the refusals.

Open points
~~~~~~~~~~~

* The LEF merges each sense tap with its force pin into one PIN. The tiler must still
  route the sense switch to the sense tap and the force switch to the force pin
  (open:cell:iamp).
* Extraction carries no wire resistance, so the collectors are not in any simulated
  figure. They matter most in R1's G=100 branch, and the datasheet gives an estimate under
  "Resistors and capacitors".
* Each branch's units sit together. R1's groups are not interleaved, and neither are R2's
  two halves, so a gradient along the row reaches R2/R1 and the split of R2.
* iamp_r1 is one row 441.6 um long (R15 in "Design review findings"). The generator draws
  one row only.
* The file check accepts a unit of 0.5 um, but the array draws from 0.51 um, and odd dummy
  counts also fail only when the cell is drawn, without a line or key.

Switches and inverters
----------------------

A switch is one nfet, or an nfet and a pfet as a transmission gate, and an inverter is an
nfet and a pfet between the rails. Both are stacks of one or two rows of equal fingers drawn
by the same finger strip as the matched sets (``mos::draw_row``), each row in a ring on its
body net.

Example: iamp_trimsw_g100
~~~~~~~~~~~~~~~~~~~~~~~~~

The G=100 trim gate is a transmission gate of 138.5 and 277 um at 0.15 um.

.. code-block:: toml

   [[switch]]
   name = "iamp_trimsw_g100"
   kind = "tgate"
   l = 0.15
   wn = 138.5
   wp = 277.0
   body = "vss"

A device up to 14 um wide is one finger. A wider one is split into the fewest equal fingers
of 7 to 14 um on the 5 nm grid. The widest model bin of both devices starts at 7 um, so a
split never moves a device into another bin. Here the nfet becomes 10 fingers of 13.85 um
and the pfet 20, and the subcircuit writes the same counts::

   .subckt iamp_trimsw_g100 a b on onb vdd vss
   xn a on b vss sky130_fd_pr__nfet_01v8 w=138.5 l=0.15 nf=10
   xp a onb b vdd sky130_fd_pr__pfet_01v8 w=277 l=0.15 nf=20
   .ends iamp_trimsw_g100

The rows have no dummies, because the netlists have none. The nfet row sits in a p+ ring on
``vss``, and the pfet row above it in an n-well with an n+ ring on ``vdd``. The two rings'
taps are 0.31 um apart, difftap.11's 0.13 um from the p+ tap to the n-well and difftap.10's
0.18 um of n-well past the n+ tap. Each gate runs down on li1 to a met1 track below its row,
and each source and drain column up on met2 to a met1 track above it, on a 0.42 um track
pitch. The nets leave on met2 spines beside the rows, ``a`` and ``on`` to the west and ``b``
and ``onb`` to the east. ``a``, ``b``, ``onb`` and the n+ ring's ``vdd`` have their pins on
the north edge, ``on`` and the p+ ring's ``vss`` on the south edge, and both ring pins sit
at the centre line. The cell is 24.84 by 34.925 um, 54 met2 pitches wide.

An nfet switch is the nfet row alone. The sense switch has its body on ``a`` and sits in a
pocket of its own: a p+ ring on ``a`` as the body, the n+ ring of the pocket's n-well, and a
p+ substrate ring on ``vss``. The cell has no supply port, so the n-well and the deep n-well
are tied to ``a`` as well. The pocket is placed and checked by the quad's pocket code
(nwell.5a, nwell.1, see "The input quad"). An inverter has ``in`` and ``vss`` on the south
edge and ``out`` and ``vdd`` on the north edge.

The amplifier's seven cells pass drc, lvs, pex and lef in the sign-off run. The sizes are
those of the LEF.

.. list-table::
   :header-rows: 1

   * - cell
     - devices, W / L (um)
     - fingers
     - size (um)
   * - iamp_sense
     - nfet 95 / 0.15, body on ``a``, in a pocket
     - 8 of 11.875 um
     - 16.56 x 19.63
   * - iamp_force
     - nfet 11 / 0.15
     - 1
     - 4.6 x 14.555
   * - iamp_trimsw_g1
     - nfet 13 and pfet 26 / 0.15
     - 1 and 2
     - 6.44 x 33.225
   * - iamp_trimsw_g10
     - nfet 23.5 and pfet 47 / 0.15
     - 2 and 4
     - 8.28 x 30.725
   * - iamp_trimsw_g100
     - nfet 138.5 and pfet 277 / 0.15
     - 10 and 20
     - 24.84 x 34.925
   * - iamp_invin
     - nfet 0.42 and pfet 0.84 / 0.15
     - 1 and 1
     - 3.68 x 8.485
   * - iamp_invdrive
     - nfet 1 and pfet 2 / 0.15
     - 1 and 1
     - 3.68 x 10.225

``checks/centroid.py`` sees each device as a set of one group and passes it (see "Layout
checks"). ``hiltile::prim::switch::tests`` check the finger split, the drawn widths and
finger counts against the subcircuit, the pins at their edges and the pocket, and
``hiltile::prim::inverter::tests`` the inverter's devices and pins at three sizes.

Open points
~~~~~~~~~~~

* The rows have no dummies, so the outer fingers of a row stand at the end of its
  diffusion.
* The sense switch's n-well and deep n-well are on ``a``, which is ``xs`` in the amplifier.
  The deep n-well's junction to the substrate therefore loads ``xs``, three pockets a side,
  on top of the pocket capacitance of iamp_inquad. The sizing code's run with the extracted
  capacitances (``sizing/iamp.py --pockets``) does not include it.
* A device wider than 14 um that no equal split on the grid divides (14.005 um, say) is
  drawn as one finger.

MiM arrays
----------

A MiM array holds identical ``cap_mim_m3_1`` units, one instance each, in a grid whose
inner cells are point-symmetric about the centre, inside one ring of dummy units and a p+
substrate ring. Each group's units are dealt out in pairs of cells mirrored about the
centre, so every group's centroid is the grid's centre. A group with an odd count takes the
centre cell, and so at most one group may be odd.

Example: iamp_tee_a
~~~~~~~~~~~~~~~~~~~

iamp_tee_a holds the two T-network capacitors of side a, 8 units of 20 x 20 um each, with
both bottom plates on the network's middle node.

.. code-block:: toml

   [[mim]]
   name = "iamp_tee_a"
   unit_w = 20.0
   unit_l = 20.0
   dummies = 20
   dummy_net = "vss"
   groups = [
     { name = "cqa", units = 8, top = "qa", bottom = "teea" },
     { name = "cpa", units = 8, top = "tpa", bottom = "teea" },
   ]

The 16 units fit a 4 x 4 inner grid, and the ring around it takes the 20 dummies. Rows
from north to south, with A for cqa, B for cpa and D for a dummy::

   DDDDDD
   DABABD
   DABABD
   DBABAD
   DBABAD
   DDDDDD

The grid is the smallest that holds the units with their ring, then the squarest, then the
wider of two shapes. With an odd group both counts are odd, so that a centre cell exists.
Inner cells that no group fills become dummies. The first pairs dealt are the spare ones,
so they sit in the south-west and north-east inner corners. ``dummies`` must equal the
ring plus the spare cells, and the build says which count it expects otherwise.

Every unit, dummy or not, is the same drawing: the capm, its met3 bottom plate 0.14 um
larger on every side with an ear reaching west, and a column of via3 on the capm under the
met4 track of its own top net. The units stand on a pitch of 24.68 um across and 21.48 um
up, which leaves 1.2 um between bottom plates (capm.2b) and a channel west of each column.

The nets of iamp_tee_a are wired as follows.

.. list-table::
   :header-rows: 1

   * - net
     - plates
     - wiring
     - pin
   * - qa, tpa
     - top of cqa, of cpa
     - a met4 track over every column with a unit of the net, and a met3 trunk north
     - met4, north edge
   * - teea
     - bottom of both groups
     - a met4 jumper from each plate's ear west to a met3 track in the channel, and a met4
       trunk south
     - met3, south edge
   * - vss
     - both plates of the dummies
     - as a top net and as a bottom net, the two trunks joined by a bypass east of the
       array (met3, then met4)
     - met4, north edge, and met2 on the substrate ring, south edge

A top net's pin rises on met4 from its trunk through a channel, and a net with bottom
plates only drops on met3 from its trunk under a column. Every track, trunk and riser is
0.8 um wide, room for two via3 cuts, and stands at the 0.4 um spacing of wide metal. The
cell is 151.81 x 138.53 um in the LEF that ``hiltile build design/iamp`` writes, and its
subcircuit lists ``xcqa_0`` to ``xcqa_7``, ``xcpa_0`` to ``xcpa_7`` and ``xdummy_0`` to
``xdummy_19``, top plate first.

The substrate ring is on met1 and met2 and the dummies' plates on met3 and met4, and inside
the cell the two meet nowhere. The level above joins them. signoff therefore takes every
MiM array with ``joined = ["vss"]``, so that LVS reads the two vss pins as one net.

The MiM unit and its rules
~~~~~~~~~~~~~~~~~~~~~~~~~~

One 20 x 20 um unit reads 812.045 fF in an ngspice op at tt. That equals the kit model's
2 fF/um2 over (20 + 0.15)^2 um2, and ``sizing/block.py`` counts the units with the same
model. The array draws from these rule values, each held in ``tech`` and checked against the
wire and plate constants when the library compiles.

.. list-table::
   :header-rows: 1

   * - rule
     - value (um)
     - what it sets
   * - capm.1
     - 1.0
     - the smallest unit side
   * - capm.2a
     - 0.84
     - capm to capm
   * - capm.2b
     - 1.2
     - bottom plate to bottom plate, the gap between rows
   * - capm.3
     - 0.14
     - met3 around the capm
   * - capm.4
     - 0.14
     - capm around a via3 on the top plate
   * - capm.5
     - 0.14
     - via3 on met3 to a capm, at the plate's ear
   * - capm.11
     - 1.34
     - capm to unrelated met3, Magic's value (the KLayout deck asks 0.5)
   * - via3.1, via3.2
     - 0.2, 0.2
     - cut size and spacing
   * - via3.4, via3.5
     - 0.06, 0.09
     - met3 around a via3, on all sides and on two adjacent sides
   * - m3.1, m4.1
     - 0.3
     - the narrowest wire
   * - m3.3d, m4.5ab
     - 0.4
     - spacing beside metal over 3 um wide

A unit side under 1 um or off the 5 nm grid, more than one odd group, a dummy count unlike
the grid's, or more top nets than the 0.8 um tracks that fit over one column are refused,
and the build says why.

The amplifier's arrays
~~~~~~~~~~~~~~~~~~~~~~

The amplifier's compensation capacitors are four arrays of 20 x 20 um units, one per
function. All four pass drc, lvs, pex and lef in ``signoff run signoff/iamp.toml``.

.. list-table::
   :header-rows: 1

   * - cell
     - groups
     - dummies
     - size in the LEF (um)
   * - iamp_tee_a, iamp_tee_b
     - cq 8 (q to tee), cp 8 (tp to tee)
     - 20
     - 151.81 x 138.53
   * - iamp_gcap
     - cga 6 (gda to vss), cgb 6 (gdb to vss)
     - 18
     - 144.61 x 115.85
   * - iamp_cmcap
     - ccm 6 (vcmfb to cm)
     - 14
     - 127.13 x 94.37

``checks/centroid.py`` judges every MiM array. It groups the units by the net of their top
plate, traced through via3 over the capm and down the metal stack to the top cell's labels,
and every two groups must share one centroid within 5 nm. The guard-ring check skips the
MiM arrays, which hold no MOS or resistor body. ``make variants`` builds four more arrays in
``tests/cases/mim`` (see "Tests and checks").

Open points
~~~~~~~~~~~

* The wiring is not the same for every group. Each bottom plate reaches its track through a
  jumper to the west, and a net with plates of both kinds takes a bypass east of the array,
  so the groups see different lengths and neighbours.
* The met4 tracks of other top nets cross the units of a column, over their capm.
* Spare inner dummies sit in two opposite corners of the inner grid, not spread evenly.
* The substrate ring and the vss plates are joined only at the level above.
* Units that are not square have not been drawn or checked.

Tiling and routing a block
--------------------------

A design folder that holds ``floorplan.toml`` beside ``prims.toml`` is also built into a
block. The tiler reads the block's schematic, places each instance's cell where the
floorplan puts it, and routes the nets between the cells on met2, met3 and met4 above
them, with the supplies on met5 straps where the floorplan asks for them. Every connection
comes from the schematic, and the tiler adds none. The floorplan only says where the cells,
the ports and the straps go, which pairs of nets are routed as mirror images, and which
nets reach a resistor array through a force and a sense pin. A folder without
``floorplan.toml`` builds its cells only.

Example: a small block
~~~~~~~~~~~~~~~~~~~~~~

``tests/cases/cli/block_good`` holds two inverters in a chain that drive the gates of two
nfet switches. Its ``prims.toml`` draws one inverter cell, ``inv``, and one switch cell,
``sw``, and its schematic ``blk.spice`` joins four instances of them::

   * two inverters in a chain drive a pair of switches that mirror each other
   .subckt blk in ina inb outa outb vdd vss
   xinv1 in mid vdd vss inv
   xinv2 mid sel vdd vss inv
   xswa ina outa sel vss sw
   xswb inb outb sel vss sw
   .ends blk

The floorplan puts the inverters in the bottom row and the switches above them, with
``xswb`` flipped left to right so that its pins are the images of those of ``xswa``:

.. code-block:: toml

   top = "blk"
   margin = 4
   mirrored = [["ina", "inb"], ["outa", "outb"]]

   [[row]]
   gap = 2
   cells = [
     { instance = "xinv1" },
     { instance = "xinv2", space = 4 },
   ]

   [[row]]
   gap = 6
   cells = [
     { instance = "xswa" },
     { instance = "xswb", orient = "MY", space = 10 },
   ]

It ends with one ``[[port]]`` table for each port of ``blk``, the first of which is

.. code-block:: toml

   [[port]]
   net = "in"
   edge = "bottom"
   track = -6

The seven ports are placed as follows.

.. list-table::
   :header-rows: 1

   * - net
     - edge
     - track
   * - ``in``
     - bottom
     - -6
   * - ``ina``, ``inb``
     - top
     - -12, 12
   * - ``outa``, ``outb``
     - top
     - -4, 4
   * - ``vdd``
     - bottom
     - -14
   * - ``vss``
     - bottom
     - 14

``hiltile build tests/cases/cli/block_good --out build`` writes the two cells as usual,
then ``build/gds/blk.gds`` and ``build/lef/blk.lef``, and prints::

   blk: 18.4 x 25.84 um, 475.456 um2, 4 cells in 2 rows, axis at x = 9.2 um
     row from xinv1: 9.2 x 8.485 um
     row from xswa: 13.8 x 5.555 um
     net in: 2 pins, 4.32 um, 2 vias
     net ina: 2 pins, 2.04 um, 0 vias
     net inb: 2 pins, 2.04 um, 0 vias
     net mid: 2 pins, 14.12 um, 4 vias
     net outa: 2 pins, 3.88 um, 2 vias
     net outb: 2 pins, 3.88 um, 2 vias
     net sel: 3 pins, 17.2 um, 5 vias
     net vdd: 3 pins, 25.08 um, 5 vias
     net vss: 5 pins, 37.22 um, 9 vias

The switch cell is 4.6 um wide, which is ten met2 tracks. The switch row takes
10 + 10 + 10 = 30 tracks (13.8 um) and is the wider of the two. With the margin of 4 and
the empty outer track on each side, the block is 2 x (1 + 4 + 15) = 40 tracks wide, and
its axis is track 20 at x = 9.2 um. The switch row runs from track 5 to track 35, and
``xswb`` fills its slot from track 25 to 35 with its west edge on the right. The ``a`` pin
of ``xswa`` then sits on track -12 from the axis and that of ``xswb`` on track 12, straight
below the ports of ``ina`` and ``inb``. Both nets take three met2 steps and no via.
``outa`` leaves its ``b`` pin on track -8 and jogs on met3 to its port on track -4, and
``outb`` is its image. The two lines print the same length and via count. ``vss`` has
five pins, one on each cell and the port.

If the floorplan pairs ``ina`` with ``outb`` instead, as in
``tests/cases/cli/block_not_mirrored``, the build stops before anything is routed::

   tests/cases/cli/block_not_mirrored/floorplan.toml:3: key 'mirrored': nets 'ina' and
   'outb' cannot be routed as mirror images: their pins are not images about the axis
   hiltile: the block cannot be built; nothing written

For the amplifier, ``hiltile build design/iamp`` places the 56 instances of
``design/iamp/iamp.spice`` in fourteen rows and prints a block of 465.52 x 695.64 um.

The schematic
~~~~~~~~~~~~~

The schematic is the subcircuit named by ``top`` in ``<top>.spice`` in the design folder.
The amplifier's, ``design/iamp/iamp.spice``, is written by ``sizing/iamp.py``. The reader
takes a small subset of SPICE:

* ``.subckt`` with a name and its ports, and ``.ends`` with or without the name,
* X instances, each with its nodes by position and the cell's name last,
* comment lines, which begin with ``*``, and blank lines,
* continuation lines, which begin with ``+`` and extend the line just before them.

Anything else is refused with the file, the line and the name on the card. That includes
device cards such as ``M1``, control cards such as ``.include`` or ``.param``,
``name=value`` parameters on an instance or a ``.subckt`` line, nested or repeated
subcircuits, a port or an instance listed twice, and a ``+`` line after a comment or a
blank line. Keywords and the leading X are read in any case. A transistor line
``M1 mid in vss vss nfet`` in place of ``xinv1`` in the example, for one, gives::

   blk.spice:3: key 'M1': device card not read; only X instances of subcircuits are

An instance's cell must be one that ``prims.toml`` draws. A mirror without a pattern has
no drawn cell and cannot be placed. The instance's nodes map to the cell's ports in their
order (see "Views" and the ports column under "Cell kinds"), and their count must match.
The tiler takes every net of the top subcircuit, ports and inner nets alike, from these
nodes. A net must reach at least two pins, counting its port as one.

The floorplan
~~~~~~~~~~~~~

``floorplan.toml`` is checked in the same way as ``prims.toml``. An unknown key, a wrong
type, a negative count, an unknown orientation or edge, or an instance placed twice is
reported with the file, the line and the key. Distances are whole tracks, met2 tracks
(0.46 um) across and met3 tracks (0.68 um) up, and port tracks are counted from the
block's axis.

.. list-table::
   :header-rows: 1

   * - key
     - meaning
     - default
   * - ``top``
     - the top subcircuit, read from ``<top>.spice``, and the block's name
     - required
   * - ``margin``
     - met2 tracks of room left and right of the widest row, and met3 tracks below the
       first row and above the last, inside the block's outer track
     - 4
   * - ``mirrored``
     - pairs of nets routed as mirror images about the axis, as
       ``[["vinp", "vinn"], ...]``
     - none
   * - ``kelvin``
     - nets that reach a resistor array's force and sense pins, each as
       ``[net, array instance, sense instance]``
     - none
   * - ``wide``
     - nets drawn three tracks wide wherever the tracks beside them are free, as
       ``["vdd", "vss"]``
     - none
   * - ``[[row]]``
     - one row of cells. The rows are stacked from the bottom in the order of the file
     - at least one
   * - ``row.gap``
     - met3 tracks of room below the row
     - 0
   * - ``row.centre``
     - the instance centred on the axis; it must be an even number of tracks wide
     - the row as a whole is centred
   * - ``row.cells``
     - the row's cells from left to right, at least one, each as
       ``{ instance, orient, space }``
     - required
   * - ``instance``
     - the instance's name in the schematic
     - required
   * - ``orient``
     - ``N`` (as drawn), ``MX`` (flipped top to bottom), ``MY`` (flipped left to right)
       or ``R180`` (turned half a turn)
     - ``N``
   * - ``space``
     - met2 tracks of room left of the cell
     - 0
   * - ``[[port]]``
     - one port of the top subcircuit
     - one for each port
   * - ``port.net``
     - the port's net
     - required
   * - ``port.edge``
     - ``bottom`` or ``top``, the block's edge that the pin reaches
     - required
   * - ``port.track``
     - the pin's met2 track, counted from the axis and negative to the left
     - required
   * - ``[[strap]]``
     - a supply strap on met5, which is also its net's port (see "Supply straps")
     - none
   * - ``strap.net``
     - the strap's net, a port of the top subcircuit with no ``[[port]]`` entry
     - required
   * - ``strap.edge``
     - ``bottom`` or ``top``, the block's edge that the strap runs in from
     - required
   * - ``strap.track``
     - the strap's centre, in met2 tracks from the axis
     - required
   * - ``strap.width``
     - the strap's width in met2 tracks, at least 4 (1.84 um, over met5's 1.6 um)
     - required
   * - ``strap.rows``
     - the rows the strap passes from its edge; it ends where the next row starts
     - required

Every instance of the top subcircuit must be placed, and every placed instance must be in
it. A port's track must lie inside the block and must not be taken by a cell's shape. A
net has one strap at most.

Placement
~~~~~~~~~

Each cell is placed where its met2 pins land on the block's tracks, and takes the whole
tracks that it then covers. A row is as wide as its spaces and cells together. It is
centred on the block's vertical axis, which is itself a met2 track, or, with ``centre``,
the named cell is centred on the axis and the others sit left and right of it as listed.
A row of an odd number of tracks without ``centre`` sits half a track right of centre.
The row that reaches furthest from the axis and the margin set the block's width.

A cell in ``N`` or ``MX`` sits at the left of its slot. A cell in ``MY`` or ``R180`` is
right-aligned in its slot to keep its pins, which are counted from its west edge (see
"Views"), on the tracks. A cell that is a whole number of tracks wide, as the matched
cells are, fills its slot either way. A row of an even number of tracks is centred on the
axis to the track, and a cell and its ``MY`` copy at equal distances either side of the
axis then have their pins on tracks that are images of each other.

The cells of a row share its bottom edge, and the row is as tall as its tallest cell. The
first row starts ``gap`` met3 tracks above the bottom margin, and each later row ``gap``
tracks above the top of the row below.

The router
~~~~~~~~~~

The router works on a grid of nodes with its origin at the block's lower-left corner.

.. list-table::
   :header-rows: 1

   * - layer
     - direction
     - tracks
     - wire width (um)
     - via pads (um)
   * - met2
     - vertical
     - every column, 0.46 um apart
     - 0.26
     - 0.28 x 0.37 at a via2
   * - met3
     - horizontal
     - every row, 0.68 um apart
     - 0.33
     - 0.33 x 0.33 at a via2, 0.38 x 0.33 at a via3
   * - met4
     - vertical
     - every second column, 0.92 um apart
     - 0.3
     - 0.33 x 0.33 at a via3

The pads follow the kit's enclosure rules (via2.4, via2.4a, via2.5, via3.4, via3.5, m4.3),
the via2 and via3 cuts are 0.2 um square, and a wire runs half a pad past its end nodes. A
net changes layer through a via2 or a via3 at a node where both layers have one. Two vias
are not stacked on one node, so a path from met2 to met4 takes at least one met3 step. The
outermost ring of nodes is kept empty for the block's edge.

Each met2, met3 and met4 shape of the placed cells blocks the nodes whose wire or pad
would come within spacing of it. The spacing is 0.14 um on met2 and 0.3 um on met3 and
met4, or 0.28 and 0.4 um beside a shape wider than 3 um. met3 nodes are also kept
1.34 um from capm. A met3 node next to another net's met3 node on the same row is
refused, because two pads 0.46 um apart would be closer than the met3 spacing. Two pieces
of one net on neighbouring met3 nodes are bridged for the same reason.

Each pin of a placed cell leaves the cell through a stub, a short wire on the pin's layer
from the cell's top or bottom edge outward to the first grid node that it reaches clear
of other shapes, within 8 rows. On met2 the stub is a 0.26 um wire along the track
nearest the pin's centre. A met3 or met4 pin, such as a MiM array's, gets a piece as wide
as the pin out to the node's row and a 0.33 um piece across to the node, which for met4
is on the nearest even column.
A pin on li1 or met1, or on neither the top nor the bottom edge of its cell, is refused.
The nodes around each stub are kept for its net before any net is routed, which keeps
other nets off its way out.

Each pin of an instance is one terminal of its net. A pin with several shapes on one
layer is one terminal, reached at any of its shapes, because the cell joins them. A port
is one more terminal, at its track's met2 node next to the block's edge. A net is routed
as a tree that starts at its first terminal. Each search runs from the tree so far to the
unreached terminal nearest to it, until all are reached. The search is A* with the wire
length as its cost, met2 counted double and 1.5 um added for each via. A long vertical
run therefore goes up to met4. The distance estimate of the search is weighted by 1.5,
which makes the amplifier's routing about five times faster for 0.2 % more wire, so a
path can be a little longer than the shortest.

The nets are routed one after another in this order:

#. the mirrored pairs, in the order of ``mirrored``,
#. the other nets by their span, the width plus the height of the box around their
   terminals in grid steps, shortest first,
#. the nets of 8 or more terminals (in the amplifier, ``vdd`` and ``vss``), again by span.

A net that is routed keeps its wiring, and later nets go around it. A net with a strap
starts from its strap instead of its first terminal (see "Supply straps").

Mirrored pairs
~~~~~~~~~~~~~~

A mirrored pair is two nets whose pins are images of each other about the axis, such as
the amplifier's inputs ``vinp`` and ``vinn``. Before routing, each terminal of the first
net must have its image among the nodes of one terminal of the second, or the build is
refused. A terminal with several shapes keeps only the nodes whose images the other net
has, so that R2's force and sense pins, which are not images of each other, pair on their
force pins. The pair is
then routed as one search. The first net may take a node only if the node's image is free
for the second net, and nodes on the axis itself are taken by neither. The second net is
drawn as the image of the first.

Equal length means here that the two nets' wiring on the grid is one shape and its
image, with the same length on each layer and the same vias, and the report prints the
same figures for both. Only the pair's wiring is mirrored. A net routed later may pass
beside one of the two and not the other, and the wiring inside the cells is outside the
router's reach (see "Wiring balance"). The amplifier mirrors ``vinp`` and ``vinn``,
``xsa`` and ``xsb``, ``xfa`` and ``xfb``, ``voutn`` and ``voutp``, ``d2a`` and ``d2b``,
``d4a`` and ``d4b``, ``la`` and ``lb``, and ``qa`` and ``qb``. A mirrored net cannot be
``wide``.

Wide nets
~~~~~~~~~

After every net is routed, each ``wide`` net is widened to three tracks wherever the
tracks beside it are free. A met3 run then covers the rows above and below it (1.69 um)
and a met4 run the met4 tracks left and right of it (2.14 um). A stretch is widened only
where both neighbouring tracks are free or the net's own, and a met3 stretch also stops
one node short of another net's node on a neighbouring row, whose pad would come too
close. The tracks that a wide stretch covers become the net's, so a later wide net keeps
clear of it. Vias stay single, and met2 and the pin stubs stay narrow. The report gives
the length drawn wide. In the amplifier the supplies and the six R1 force nets are wide.

Supply straps
~~~~~~~~~~~~~

A strap is a met5 bar that runs in from the block's bottom or top edge, where it is its
net's pin, past the rows that ``rows`` counts and into the channel beyond the last of them. The
router leaves met5 to the straps, so a strap blocks no wiring below it. The strap's net is
routed as a tree that starts at the strap: each search runs from the net's wiring so far or
from a free met4 node under the strap, whichever reaches the nearest unreached pin first.
Where a path starts under the strap it ends in a tap, a 0.8 um via4 in a 1.18 um met4 pad
(via4.1_a, via4.4), at least 0.71 um inside the strap's edges (m5.3). The pad reaches the
met4 tracks beside the node and the nodes above and below it, so a tap needs those nine
nodes free or its net's own, and takes them. Two taps of a net keep via4.2's 0.8 um between
their cuts. A via3 under the tap may share its pad, which is the one stacked via that the
router draws.

In ``tests/cases/cli/block_strapped``, the example above with its two supply ports
replaced by

.. code-block:: toml

   [[strap]]
   net = "vdd"
   edge = "top"
   track = -12
   width = 6
   rows = 1

   [[strap]]
   net = "vss"
   edge = "bottom"
   track = 12
   width = 6
   rows = 1

writes ``vdd`` and ``vss`` as met5 pins in the LEF, vdd's reaching the top edge and vss's
the bottom edge, and prints ``net vdd: 2 pins, 8.96 um, 3 vias, 1 tap to its strap`` and
``net vss: 4 pins, 25.2 um, 10 vias, 2 taps to its strap``.

The amplifier has two straps of 28 tracks (12.88 um) on the axis, vdd's from the top edge
past the MiM row, iamp_pmirror and iamp_pbias, and vss's from the bottom edge past the
first ten rows. The supply pins of the cells centred on the axis lie under them, and
iamp_pmirror's vdd pin reaches its tap through one via2 and one via3 (see the datasheet,
Layout).

Kelvin nets
~~~~~~~~~~~

A Kelvin net is a net that meets a resistor array at a force pin and a sense tap, two
shapes of one pin (see "Views"). Its ``kelvin`` entry names the net, the array's instance
and the sense switch's instance. The array's pin must have two shapes. The first is taken
as the force pin and is routed with the rest of the net. The second, the sense pin, is
routed to the sense instance's pin as a separate net, which the report prints as
``<net> (sense)``. The force pin carries the current, and the sense pin goes to the sense
switch alone. The two wires are joined only inside the array. The amplifier has six
Kelvin nets, ``r1a_g1`` to ``r1b_g100``, all on ``xr1``. A ``kelvin`` entry whose net does
not join the two instances, or whose array pin does not have two shapes, is refused.

Refused blocks
~~~~~~~~~~~~~~

A block that cannot be built is refused with one message, and nothing is written, the
cells included. The output folder is left as it was. Besides the input checks above, the
build refuses:

* a net that no path completes, reported against the floorplan as
  ``net 'NAME' is unrouted: no path reaches its terminal N from the rest``, with the
  terminals counted from 0 in the order of the schematic and the port last,
* a mirrored pair whose pins are not images about the axis, as in the example above,
* a pin whose stub finds no free node within 8 rows outside its cell,
* two pins of different nets whose stubs come within spacing of each other, reported
  against the schematic as
  ``the pin of net 'A' at (x0, y0) to (x1, y1) is too close to a pin of net 'B'``,
* a strap on a net that is not a port, a strap beside a ``[[port]]`` entry of the same
  net, a strap that reaches past the block's side or comes within 1.6 um of another, and
  a strapped net in ``mirrored``.

The CLI tests hold the block cases of ``tests/cases/cli`` to the messages below, which
are given without the case's folder. In each case the output folder is checked to be
unchanged.

.. list-table::
   :header-rows: 1

   * - case
     - fault
     - message
   * - ``block_unknown_instance``
     - the floorplan places ``xinv3``
     - ``floorplan.toml:9: key 'row[0].cells[1].instance': no instance 'xinv3' in blk``
   * - ``block_unplaced``
     - ``xinv2`` is not placed
     - ``blk.spice:4: key 'xinv2': instance is not placed in the floorplan``
   * - ``block_pin_count``
     - ``xswa`` has a fifth node
     - ``blk.spice:5: key 'xswa': 5 nodes for the 4 pins of sw (a b on vss)``
   * - ``block_one_pin_net``
     - ``xinv2`` drives ``sel2``, which nothing else uses
     - ``blk.spice:4: key 'sel2': net has one pin``
   * - ``block_not_mirrored``
     - ``ina`` and ``outb`` as a mirrored pair
     - ``floorplan.toml:3: key 'mirrored': nets 'ina' and 'outb' cannot be routed as
       mirror images: their pins are not images about the axis``
   * - ``block_port_missing``
     - no ``[[port]]`` for ``outb``
     - ``blk.spice:2: key 'outb': port of blk with no [[port]] entry in floorplan.toml``
   * - ``block_blocked_pin``
     - margin and gaps of 0
     - ``blk.spice:3: key 'xinv1': pin in: has no free track within 8 rows outside xinv1``
   * - ``block_strap_port``
     - ``block_strapped`` with a ``[[port]]`` for ``vdd`` as well
     - ``floorplan.toml:58: key 'net': 'vdd' has a strap, which is its port``
   * - ``block_strap_not_port``
     - a strap on ``mid``
     - ``floorplan.toml:44: key 'strap[0].net': 'mid' is not a port of blk``
   * - ``block_strap_close``
     - the ``vss`` strap on track -4, beside that of ``vdd`` in the channel that both reach
     - ``floorplan.toml:51: key 'strap[1].track': the strap of 'vss' comes within met5's
       spacing of 1.6 um of the strap of 'vdd'``

In ``block_blocked_pin`` the bottom row sits directly on the block's outer ring of
nodes, and the ``in`` pin at the bottom of ``xinv1`` finds no node below it.
``hiltile build DESIGN --out OUT --cells`` draws the cells alone and leaves the block
out. The two layout faults use it, because a bug planted in one generator can move pins
that the block's routing needs.

Outputs
~~~~~~~

A block that passes adds two files to the cells' outputs. ``build/gds/<top>.gds`` holds
the top cell, with the routing, the stubs and the port pins with their labels, and
references to the placed cells in their orientations. The cells themselves are subcells
in the same file. ``build/lef/<top>.lef`` is a CLASS BLOCK abstract of the block's outline
with the ports as met2 pins and the straps as met5 pins (``vdd`` as POWER, ``vss`` as
GROUND and the others as SIGNAL). li1 and met1 to met5 are obstructed over the whole
outline but for 0.14 um around each pin. A port pin is 0.26 um wide and runs from the
block's edge to its node next to the edge. No SPICE is written for the block, whose netlist is the schematic.

The build prints one line for the block, with its size, area, cell and row counts and the
x of its axis, one line for each row, with its first instance, its width including the
spaces and its height, and one line for each net in name order. A net's line gives its
terminals as pins, the length of its grid wiring from node to node (stubs and the wiring
inside the cells not included), and its via2 and via3 count, then the length drawn wide and
the taps to its strap where it has them.

Open points
~~~~~~~~~~~

* A wide net is widened only where the tracks beside it are free after all nets are
  routed, and its vias stay single, so it is not three tracks wide end to end.
* A net that cannot be routed is not ripped up and retried, and the nets before it keep
  their wiring. The remedy is a change to the floorplan, such as more space or gap near
  the pin that fails, a wider margin, another port track, or another order of cells.

Build time
~~~~~~~~~~

``make bench`` builds the release binary and runs ``benches/build_time.sh``, which times
``hiltile build design/iamp`` with it. After one warm-up it runs the build five
times under GNU time and takes the median wall time and the peak memory of the five. For
comparison it times the kit's Magic device generator drawing one guarded nfet of 8
fingers of 2 by 1 um in the same way. It prints both with the ratio of the two medians
and whether that ratio is below 1. The bench needs GNU time, Magic on the path and
``PDK_ROOT`` set. The figures are as follows.

One run of ``taskset -c 7 make bench`` on one core of this machine, with ngspice runs on
the other cores, gave:

.. list-table::
   :header-rows: 1

   * - case
     - median (s)
     - peak memory (MB)
   * - ``hiltile build design/iamp``, 27 cells and the block
     - 0.34
     - 90.3
   * - Magic, one guarded nfet of 8 fingers
     - 0.46
     - 66.8

The ratio is 0.74, below the goal of 1. The router's grid takes most of the memory. Before
the search's estimate was weighted (see "The router") the same build took 1.42 s, a ratio
of 4.18. The timer counts in 10 ms steps, so the ratio moves by a few hundredths between
runs.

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
``iamp_cmfbpair``, as ``hiltile build design/iamp`` draws it, it prints::

    iamp_cmfbpair: set 1: 12 nfet W 5.000 L 1.000 um in ring 1 (0.125 0.125 15.515 19.415) um, 2 groups, 2 rows
    iamp_cmfbpair:   group gate cm, source/drain cmd cmt: 4 fingers, centroid (7.8200, 9.6175) um
    iamp_cmfbpair:   group gate vcm, source/drain cmo cmt: 4 fingers, centroid (7.8200, 9.6175) um
    iamp_cmfbpair: centroid pass, 1 set

Note that swapping every A and B of one row (``DBAABD / DBAABD``) keeps both centroids and
passes. Swapping one adjacent A and B (``DBABAD``) moves them half a finger pitch apart,
0.945 um in this cell, and fails.

A set of one group is one device with nothing to match. The check passes it and asks for no
end dummies, which the rows of a switch or an inverter do not have. iamp_vcas passes the
same way, because its two halves share their nets. For ``iamp_sense``, as
``hiltile build design/iamp`` draws it, the check prints::

    iamp_sense: set 1: 8 nfet W 11.875 L 0.150 um in ring 1 (0.125 0.125 16.435 19.505) um, 1 group, 1 row
    iamp_sense:   group gate on, source/drain a b: 8 fingers, centroid (8.2800, 9.6625) um
    iamp_sense:   one device, nothing to match
    iamp_sense: centroid pass, 1 set

``checks/guardring.py`` finds the closed tap rings, merged tap shapes with an opening, and
checks each for its kind and its layers. A ring wholly in an n-well is an n+ ring and needs
nsdm over all of its tap, and a ring outside every n-well is a p+ ring and needs psdm. li1
and met1 must cover the whole tap, and every point of the tap must lie within 1 um of a
licon and of an mcon (an mcon counts where li1 and met1 both cover it), so a stretch of
more than 2 um without contacts is a miss. Every MOS diffusion and every resistor body
(poly under the poly resistor marker) must lie inside a closed ring, and the innermost ring
around it must be of its kind: p+ for an nfet or a resistor in the substrate, n+ for a pfet.
A body inside a ring that is open by up to 1 um is reported with the place of the gap.

An nfet whose diffusion touches deep n-well is in a pocket. Its innermost ring must be p+
as usual, and that p+ ring must in turn lie inside a closed n+ ring, the pocket's n-well
ring. A pocket without its n+ ring, or with one open by up to 1 um, is a miss, and so is a
pocket without its p+ ring, because its diffusion then sits in the n+ ring. For
``iamp_inquad``, as ``hiltile build design/iamp`` draws it, the check prints::

    iamp_inquad: ring 1 p+ (0.125 0.125 32.075 93.355) um: closed, whole
    iamp_inquad: ring 2 n+ (1.200 0.775 31.000 92.705) um: closed, whole
    iamp_inquad: ring 3 p+ (3.060 2.225 15.480 45.840) um: closed, whole
    iamp_inquad: ring 4 p+ (3.060 47.640 15.480 91.255) um: closed, whole
    iamp_inquad: ring 5 p+ (16.720 2.225 29.140 45.840) um: closed, whole
    iamp_inquad: ring 6 p+ (16.720 47.640 29.140 91.255) um: closed, whole
    iamp_inquad: ring 3 holds 1 nfet diffusion
    iamp_inquad: ring 4 holds 1 nfet diffusion
    iamp_inquad: ring 5 holds 1 nfet diffusion
    iamp_inquad: ring 6 holds 1 nfet diffusion
    iamp_inquad: guard ring pass, 6 closed rings, 4 bodies

``make checks`` runs the guard-ring check on every cell in ``build/gds`` but the four MiM
arrays, and the centroid check on all of them but the four resistor arrays, which hold no
MOS devices. For a MiM array the centroid check compares the units grouped by top plate
(see "MiM arrays"). ``make`` runs
both before the sign-off, and ``make variants`` runs them on the variant cells too.

Two faults in ``tests/faults`` are planted by the sign-off run against these checks, each
in a copy of the project that is rebuilt with ``make build``:

.. list-table::
   :header-rows: 1

   * - fault
     - what the patch does
     - caught by
   * - ``non_centroid_pair``
     - swaps positions 1 and 2 of row 0 in the matched-set engine after the pattern check,
       so ``iamp_cmfbpair`` is drawn ``DBABAD / DBAABD`` and every other matched set moves
       too
     - ``make check-centroid``, printing ``iamp_cmfbpair: centroid miss`` and misses on
       every other matched cell but iamp_vcas, whose two halves share their nets
   * - ``deleted_guard_ring``
     - draws the ring's li1, met1 and pin but no tap, implant, licon or mcon, so the
       dummies stay tied and the cell still builds. The pockets' p+ and n+ rings lose
       their taps in the same way
     - ``make check-guardring``, printing ``iamp_cmfbpair: guard ring miss``

Tests and checks
----------------

``make test`` runs the library's unit tests, the CLI's tests on the inputs in
``tests/cases/cli`` (garbled files, sizes at and just past each model bound, and the mirror
patterns), the model-bin probe, the layout checks on the built cells and on their own
cases, ``make check-balance`` with the balance check's own tests, and ``make variants``.
The variants are fifteen more cells in ``tests/cases/variants``, eleven pairs and four
mirrors, four quads in ``tests/cases/pocket``, eight resistor arrays in
``tests/cases/resarray``, fifteen switches and inverters in ``tests/cases/switches`` and
four MiM arrays in ``tests/cases/mim``. Each folder is built, checked for guard rings
(except the MiM arrays) and for centroids (except the resistor arrays), and run through
signoff's drc, lvs and lef checks.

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
   * - ``v_m_n_2to8_row``, ``v_m_n_2to8_two_rows``
     - a 1 : 4 nfet mirror drawn as 2 : 8 units, in one row and in two rows
   * - ``v_m_p_three_groups``
     - a pfet mirror of three groups (2 : 4 : 4)
   * - ``v_m_n_cascode``
     - a cascoded mirror output, whose cascode's source is the output's drain, in two rows

The pocket cells all pass drc, lvs and lef in
``signoff run tests/cases/pocket/pocket.toml --only drc,lvs,lef``.

.. list-table::
   :header-rows: 1

   * - cell
     - what it covers
     - size (um)
   * - ``p_small``
     - a small quad, 2 by 0.5 um fingers, 4 a side, 2 dummies a pocket
     - 21.16 x 15.48
   * - ``p_min``
     - the smallest device, one 0.42 by 0.15 um finger a pocket
     - 16.56 x 12.32
   * - ``p_inquad``, ``p_shiftquad``
     - copies of the amplifier's two quads
     - 32.2 x 93.48, 18.4 x 45.48

The resistor arrays all pass drc, lvs and lef in
``signoff run tests/cases/resarray/resarray.toml --only drc,lvs,lef``.

.. list-table::
   :header-rows: 1

   * - cell
     - what it covers
   * - ``ra_unit``
     - one 4.055 um unit without dummies, the cell of the unit's extracted resistance
   * - ``ra_series``
     - two 2 um units in series, both ends at the south edge
   * - ``ra_parallel``
     - three one-unit strings of the shortest drawn unit, 0.51 um, with two dummies
   * - ``ra_dummies``
     - four dummies, a 2 x 2 branch and a branch of three 10 um units to the body net
   * - ``ra_r1``, ``ra_r2``, ``ra_rloop``, ``ra_vcm``
     - copies of the amplifier's four arrays

The switches and inverters all pass drc, lvs and lef in
``signoff run tests/cases/switches/switches.toml --only drc,lvs,lef``.

.. list-table::
   :header-rows: 1

   * - cell
     - what it covers
   * - ``s_sense``, ``s_force``, ``s_tgate_g1``, ``s_tgate_g10``, ``s_tgate_g100``,
       ``s_invin``, ``s_invdrive``
     - copies of the amplifier's seven cells
   * - ``s_nfet_min``, ``s_pocket_min``, ``s_tgate_min``, ``s_inv_min``
     - the smallest of each kind, 0.42 / 0.15 um devices
   * - ``s_nfet_max``
     - an nfet of 500 / 1.155 um, 40 fingers
   * - ``s_pocket_max``
     - an nfet of 300 / 0.5 um in a pocket, 24 fingers
   * - ``s_tgate_max``
     - an nfet of 400 and a pfet of 1000 / 0.155 um, 32 and 80 fingers
   * - ``s_inv_max``
     - an nfet of 20 and a pfet of 40 / 2.005 um

The MiM arrays all pass drc, lvs and lef in
``signoff run tests/cases/mim/mim.toml --only drc,lvs,lef``.

.. list-table::
   :header-rows: 1

   * - cell
     - what it covers
   * - ``m_unit``
     - one 20 x 20 um unit in its ring of dummies, the cell of the unit's extracted plate
       capacitance
   * - ``m_pair``
     - a 1 : 1 pair of 10 x 10 um units, two each
   * - ``m_binary``
     - 2 : 4 : 8 units of 6 x 6 um on a common bottom plate
   * - ``m_comp8``
     - the amplifier's compensation capacitors as one array, with eight units to each
       T-network capacitor

Three of the largest cases have gate lengths of an odd number of 5 nm steps (1.155, 0.155
and 2.005 um), so their gate heads move half a step (see "The finger strip").

The layout checks are tested on geometry that ``tests/cases/checks/cases.py`` draws at test
time: centroid offsets of 5 nm (pass) and 6 nm (miss) in each axis with either group moved
or drawn first, the adjacent and whole-row swaps, rows without end dummies, two pockets in
one ring (one set, compared) and a cross-coupled quad of pockets, rings with a one-step gap,
of the wrong kind either way round, or missing implant, li1, met1, licons or mcons on one
side, a 2 um and a 2.01 um stretch without licons, a pair in a pocket (pass) and the same
pocket inside a substrate ring (pass), a pocket without its n-well ring, with that ring
open by 0.3 um, or without its p+ ring (all three miss), and missing, empty, garbled and
truncated files. MiM cases on a 6 um grid check the grouping by top plate and a 5 nm
(pass) and 6 nm (miss) offset of one group in x and y. ``tests/scripts/checks.py`` runs them, and a case that does not behave as
expected fails the run unless ``tests/cases/checks/misses`` lists it.

``make`` builds the amplifier's cells, runs both layout checks on them and runs
``signoff run signoff/iamp.toml``.
