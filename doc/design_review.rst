Design review findings
======================

Each finding of the design review of the plan is listed here with the test or run that
covers it. Where the part that covers it is not built yet, the row names that part and is
open, and the part stands in ``signoff/pending``. The findings themselves, with their
failing cases and fixes, are in the design review of the plan under the same ids.

Rust tests are named by their path under ``crates/``. "The sign-off run" is
``signoff run signoff/iamp.toml``, which CI runs whole.

.. list-table::
   :header-rows: 1
   :widths: 6 26 48 20

   * - id
     - finding
     - covered by
     - status
   * - R1
     - bottom of the input swing; VICM chosen inside the window
     - ``make sizing`` prints the VICM window (1.144 to 1.248 V, both ends at ss_hot) and
       the bottom-of-swing line at 3 corners and 4 crossings, with the switch drops in the
       stack; VICM = 1.20 V keeps 56 mV at ss_hot. Its G=1 transient gives THD of -60.9 dB
       or better at every point. The thd bench at the crossings is still to run
       (open:bench:thd, open:study:crossings)
     - covered on the schematic, open for the benches
   * - R2
     - body effect in the follower; M1 in an isolated p-well with its body on its source
     - the conveyor schematic has M1 with its body on its source, and ``make sizing``
       prints the untrimmed gain at tt within 0.15 dB of R2/R1 at every gain. The input
       quad with its body pins is not drawn yet (open:cell:iamp_inquad, open:cell:pocket_ring)
       and the gain bench is not written (open:bench:gain)
     - covered on the schematic, open for the layout
   * - R3
     - follower output impedance and gain drift at G=100
     - ``make sizing`` prints the follower output impedance per side at 100 kHz at every
       point (0.09 to 1.00 Ohm, worst at x_ss_cold, limit 2 Ohm), and
       ``tests/scripts/test_sizing.py`` holds the hand model to ngspice at tt. The gain_g100
       row after trim is still open (iamp:spec:gain_g100)
     - covered on the schematic, open for the row
   * - R4
     - shared diffusion across different nets
     - LVS of iamp_cmfbpair and iamp_cmfbload in the sign-off run; the library tests
       ``hiltile::device::mos::tests::breaks_between_unshared_neighbours``,
       ``dummy_shares_only_with_tie_net`` and ``every_shared_junction_is_one_net``; LVS of
       the eleven cells of ``make variants``. The mirror cells are not built yet
       (open:cell:mirror).
     - covered for pairs
   * - R5
     - a planted non-centroid fault crashes the build instead of failing the check
     - the generator has no override: ``hiltile::prim::pair::tests::refuses_moved_centroid``
       and the CLI test ``pattern_not_common_centroid`` show a non-centroid pattern refused.
       The fault non_centroid_pair patches the placement after the pattern check; in the
       sign-off run the copy builds and ``make check-centroid`` fails with
       ``iamp_cmfbpair: centroid miss`` (groups 0.945 um apart in x).
     - covered
   * - R6
     - a pfet Vgs pins p too low at 1.62 V
     - p sits at Vgs(M6) + Vgs(M5); ``make sizing`` prints vdd - p - Vdsat(I1) at every
       point (3 mV to spare at x_ss_cold, the thin one) and M1's saturation with the input
       0.2 V high. The thd bench at ss_hot is still open (open:bench:thd)
     - covered on the schematic, open for the bench
   * - R7
     - M2 and M4 at different drain voltages
     - M8 and M7 share vcas in the conveyor schematic; the G=1 transient of ``make sizing``
       gives THD from -70.9 dB to -60.9 dB over 3 corners and 4 crossings against the
       -56 dB target. The thd_g1 row is still open (iamp:spec:thd_g1)
     - covered on the schematic, open for the row
   * - R8
     - the CMFB loop oscillates
     - ``make sizing`` prints the CMFB loop's margins with the break at the I5 gate line at
       every point (73.8 degrees and 10.6 dB at worst) and a power-up transient at the 3
       corners with its output common-mode ripple (below 1 uV) and supply current. The op
       bench's cm_ripple row is still open (open:bench:op)
     - covered on the schematic, open for the bench
   * - R9
     - a raise-only trim cannot reach the target
     - trim.py's tests and the gain rows after trim (open:bench:gain, iamp:spec:gain_g1,
       gain_g10, gain_g100)
     - open
   * - R10
     - the centroid check compares nothing
     - the set is every finger of one type, W and L in the outermost ring, so A and B are
       compared: the centroid cases ``pair_adjacent_swap``, ``offset_x_6nm_a`` and
       ``offset_x_6nm_b`` (both orders), ``offset_y_6nm_a`` and ``offset_y_6nm_b`` fail,
       ``offset_x_5nm_a``, ``offset_x_5nm_b`` and ``offset_y_5nm_b`` pass, and
       ``missing_gds``, ``garbled_gds`` and ``truncated_gds`` cannot be checked
       (tests/scripts/checks.py); the sign-off run's faults check catches non_centroid_pair
     - covered
   * - R11
     - deleting the guard ring breaks the build first
     - the fault deleted_guard_ring removes only the ring's tap, implant, licons and mcons;
       in the sign-off run the copy builds and ``make check-guardring`` fails with
       ``iamp_cmfbpair: guard ring miss`` (every diffusion inside no closed tap ring). The
       guard-ring case ``metal_ring_only`` draws such a ring and fails too
     - covered
   * - R12
     - the worst headroom point is run with a bench that cannot see headroom
     - the crossing study (open:study:crossings)
     - open
   * - R13
     - switch drops in the bottom stack
     - ``make sizing`` sizes the sense and force switches (95 and 11 um at 0.15 um) at the
       worst point and prints their drop at every point, 28.6 mV at worst (ss_hot) against
       30 mV. The switch cells and the gain rows after trim are still open
       (open:cell:iamp_switch, open:cell:switch)
     - covered on the schematic, open for the cells
   * - R14
     - the noise budget misses half the current-source terms
     - ``make sizing`` integrates the output noise at G=10 from 1 Hz with every device in
       the schematic (0.42 to 0.54 mVrms) and prints the share of M4, M2, the M1 pair, I1,
       I5, M9, R1 and R2 at tt. The cross-check against the noise bench waits for that
       bench (open:bench:noise)
     - covered on the schematic, open for the bench
   * - R15
     - one resistor row sets the block's width
     - the split arrays (open:cell:iamp_r1, open:cell:iamp_r2, open:cell:iamp_vcm) and the
       area row, carried by open:cell:iamp
     - open
   * - R16
     - a third high-impedance node in the follower loop
     - ``make sizing`` prints the loop margins with the break at the gates of M2 and M4 at
       G=1, G=100 and in common mode at every point, measured by double injection and
       checked against a loop of known gain in ``tests/scripts/test_sizing.py``: at least
       63.4 degrees and 12.5 dB. A capacitor at M9's node holds the gain margin. The G=100
       follower still peaks by up to 1.9 dB near 1 MHz
       (open:budget:follower_peaking_g100), and the margins on the extracted netlist wait
       for the cells (open:cell:iamp_loop, open:cell:iamp_nmirror)
     - covered on the schematic, open for the layout
   * - R17
     - stretch rows in the open list
     - ``signoff/pending`` holds no iamp:spec: row for cmrr_g10_sigma, area or th_thd, and
       the sign-off run ends in SIGNOFF OPEN, not FAIL
     - covered
   * - R18
     - a whole-row swap keeps both centroids
     - ``hiltile::prim::pair::tests::accepts_common_centroid`` shows that the generator
       accepts ``DBAABD / DBAABD``, and the centroid case ``pair_whole_row_swap`` shows that
       the check passes it; the fault swaps one adjacent pair instead (``DBABAD``) and is
       caught in the sign-off run
     - covered
   * - R19
     - a goal cannot read a bench print
     - the cm_ripple spec row with the op bench (open:bench:op)
     - open
   * - R20
     - the input quad's pockets split the matched set
     - the centroid cases ``two_pockets_one_set`` (A and B in pockets of their own inside
       one ring form one set and are compared, so it fails) and ``quad_pockets`` (a
       cross-coupled quad of pockets passes as one set); the fault on the quad itself waits
       for the cell (open:cell:iamp_inquad)
     - covered for the check, open for the quad
   * - R21
     - the trim over mismatch was never run
     - a recorded ``signoff sim signoff/iamp.toml gain --samples 30`` run named in the
       datasheet (open:bench:gain)
     - open

Review against the primitive and tiler orders
---------------------------------------------

A second round of the design review read the plan against the orders for the mirror
engine, the pocket, the passives and the tiler. Its findings R22 to R26 are covered as
follows.

.. list-table::
   :header-rows: 1
   :widths: 6 26 48 20

   * - id
     - finding
     - covered by
     - status
   * - R22
     - a failing variant could not be listed
     - the locked open-list frame holds ``variants:`` and ``checks:`` keys. Two variants
       fail Magic's latch-up rules and stand as ``variants:drc:v_n_four_tall_rows/LU.2``
       and ``variants:drc:v_p_wide_fingers/LU.3``; ``make variants`` ends OPEN with them,
       and the lock check of the sign-off run passes. No ``checks:`` row exists yet,
       because the own layout checks are not built (open:fault:non_centroid_pair,
       open:fault:deleted_guard_ring).
     - covered for variants, open for checks
   * - R23
     - the dropped R1 unit can be trimmed back
     - the sizing code's print of one dropped unit (string opened, unit bridged) against
       the trim's reach plus 0.5 dB for each branch and corner, and the fault patched into
       prims.toml and the committed subcircuit together (open:fault:dropped_r1_unit,
       open:cell:iamp_r1)
     - open
   * - R24
     - a 1 : k : k mirror with one diode unit cannot be common-centroid
     - for pairs, ``hiltile::prim::pair::tests::single_units_never_share_a_centroid``
       shows that the grid check refuses one A and one B in every place of a one-row and a
       two-row grid. The mirror engine's check with unit counts, its variants and
       iamp_nmirror drawn as 2 : 2k : 2k are not built yet (open:cell:mirror,
       open:cell:iamp_nmirror).
     - open
   * - R25
     - mirror-image routing needs mirror-image pins
     - a library test of the mirrored pins of every cell on the axis, and the wiring-balance
       check on the block. The landed iamp_cmfbpair still counts its pins from the west
       edge (da 1.84 um from the west edge, db 1.225 um from the east edge), so both are
       open (open:cell:mirror, open:cell:iamp).
     - open
   * - R26
     - an own resistor check would judge what LVS judges
     - signoff's lvs on the resistor cells, which compares resistor widths and lengths
       within 1 %, and one comparison of a unit's extracted resistance with the hand value
       from the kit's sheet and head resistance. No own resistor check is written
       (open:cell:resistor_array).
     - open

Second review of the plan
-------------------------

A second review read the plan against the specification and filed three cases. They were
checked against the revised plan and against device runs of ``sizing/m1_vgs.sh``, which
prints M1's Vgs (nfet_01v8 400/0.5, body on source, 80 uA) and I1's Vsg (pfet_01v8 60/1,
120 uA) for tt, ss, ff, sf and fs at -40, 27 and 85 C.

.. list-table::
   :header-rows: 1
   :widths: 6 26 48 20

   * - id
     - case
     - covered by
     - status
   * - S2
     - the crossing study ran only op, and never the skewed processes. In the kit's models
       the skewed corners are not bounded by ss: M1's Vgs is 0.654 V at fs and -40 C
       against 0.642 V at ss and -40 C, and I1's Vsg is 1.372 V at sf and -40 C against
       1.342 V at ss and -40 C (``sizing/m1_vgs.sh``). So the bottom of the swing is
       tightest at fs and the pfet stacks at sf, and neither is run.
     - the crossing study runs gain, ac, noise, thd and op against the specification's
       limits at ss -40 C 1.62 V, ff 85 C 1.62 V, ss with low against ff with high
       passives, and at sf and fs, outside CI; the sizing code budgets the bottom of the
       swing at fs and the pfet headroom at sf as well (open:study:crossings)
     - open

The first case (inputs at 0.9 V common mode clipping the follower at ss and -40 C) did not
hold for the revised plan, because VICM is chosen inside the swing window (R1) and near
1.25 V. With the trough of the G=1 swing at 1.05 V, xs is 1.05 - 0.654 = 0.40 V at the
worst point found (fs, -40 C), not 0 V. The runs above match the plan's M1 figures
(0.642 V at ss and -40 C, 0.514 V at ff and 85 C), which the plan took from its own sweep.
The third case (the plain follower's output impedance drifting G=100 out of the trim) did
not hold either, because the added loop stages hold the output impedance at 2 Ohm a side
or less (R3). Even at that bound, the case's own 16 % drift of 4 Ohm in the 100 Ohm path
moves the gain by 20 log(100.64/100) = 0.055 dB, and the trim budget counts the drift at
every gain (R9).
