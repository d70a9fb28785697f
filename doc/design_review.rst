Design review findings
======================

Each finding of the design review of the plan is listed here with the test or run that
covers it. Where the part that covers it is not built yet, the row names that part and is
open, and the part stands in ``signoff/pending``. The findings themselves, with their
failing cases and fixes, are in the design review of the plan under the same ids.

Rust tests are named by their path under ``crates/``. "The sign-off run" is
``signoff run signoff/iamp.toml``, which CI runs whole. It takes the block iamp, tiled
and routed from its cells, through drc, lvs against the block's schematic, pex and lef.
The block is extracted with its wire resistance as well as its capacitance
(parasitics = "rc"), and the benches measure every row of the specification on that rc
extraction at tt, ss_hot and ff_cold (the CMRR rows over 30 mismatch samples at tt). Its
latest run ends in SIGNOFF OPEN, because thd_g1 misses on the rc extraction and stands in
``signoff/pending`` as iamp:spec:thd_g1. The figures of the sign-off run below are from
that run unless they are said to be on the schematic. "The crossing study" is
``signoff run signoff/crossings.toml --only spec``, run outside CI, which repeats those
benches on the schematic at the three corners and adds x_ss_cold, x_ff_hot, x_ss_hot_low,
x_ff_cold_high, x_sf_cold and x_fs_cold. "The mismatch run" is
``signoff sim signoff/iamp.toml gain --samples 30 --schematic``, the gain bench over 30
mismatch samples at tt on the schematic. The bench figures below come from these three
runs. The crossing study and the mismatch run were made on the schematic, with the earlier
capacitors and the switch netlists before they took the finger counts of the drawn
switches, and were not run again. The datasheet, "iamp: current-conveyor instrumentation
amplifier", gives the figures on the schematic in full under Results on the schematic, the
sign-off run's earlier run on the schematic among them. "The sizing run" is one run of
``python3 sizing/iamp.py --jobs 7 --write`` after ``make tables``, which simulates the whole
block (its own bias block, CMFB, VCM divider, R1 arrays with switches and trim, and
inverters, from an ideal 10 uA iref) at the 3 corners tt, ss_hot and ff_cold and the 4
crossings x_ss_cold, x_ff_hot, x_ss_hot_low and x_ff_cold_high. Its lines are named as the
sizing code prints them, and ``make sizing`` prints the same lines. "The extracted-cap run" is one
run of ``python3 sizing/iamp.py --jobs 7 --pockets`` after ``signoff extract
signoff/iamp.toml iamp_inquad iamp_shiftquad iamp_tee_a iamp_tee_b iamp_gcap iamp_cmcap``,
at the same 7 points and on the cells as now drawn. It prints every line of the sizing run,
and then adds every port-to-port capacitance of the two extracted quads and the four
extracted MiM arrays, the bottom-plate parasitics included, to the loop benches and prints
the loops' margins again as "extracted-cap loop" lines. "The later sizing run" is
one run of ``python3 sizing/iamp.py --jobs 5`` at the same 7 points, after the switch
netlists took their finger counts. These runs, like every ngspice run of the project, read
the kit's ngspice start-up file.

.. list-table::
   :header-rows: 1
   :widths: 6 26 48 20

   * - id
     - finding
     - covered by
     - status
   * - R1
     - bottom of the input swing; VICM chosen inside the window
     - the sizing run prints the VICM window (1.135 to 1.240 V, both ends at ss_hot) and the
       lines "bottom of swing: VICM window" and "switch drops in the bottom stack" at every
       point. VICM = 1.19 V keeps 55 mV at ss_hot. Its line "THD G=1, 1 MHz, 0.8 Vpp" gives
       -62.5 dB or better at every point, the worst at x_ff_hot. With the inputs at 1.19 V,
       the crossing study reads -69.46 to -62.45 dB on the schematic at its six crossings,
       against -50 dB. On the rc extraction the thd bench of the sign-off run reads -50.04,
       -47.23 and -55.87 dB at tt, ss_hot and ff_cold, so the row misses at ss_hot.
       The loss comes from R1's tap and switch wiring, whose two halves differ, and from the
       sense and force lines, not from the swing, and the row stands in ``signoff/pending``
       as iamp:spec:thd_g1 (R35)
     - covered on the schematic, open for the layout on rc (iamp:spec:thd_g1), mended by
       the R1 order, "R1 in rows with mirrored taps and equal sense lines"
   * - R2
     - body effect in the follower; M1 in an isolated p-well with its body on its source
     - iamp_inquad in ``design/iamp/prims.toml`` has M1 with its body on its source, and the
       line "gain at code 4 against R2/R1" of the sizing run gives 0.129 to 0.138 dB at tt,
       within 0.15 dB at every gain. The gain bench of the sign-off run reads 0.0210,
       19.9938 and 39.9917 dB after trim on the rc extraction at tt (codes 4, 4 and 6).
       iamp_inquad is drawn as four pockets in one deep n-well, each closed by a p+ ring
       that is its body and carries its source, and passes drc, lvs, pex and lef in the
       sign-off run with xsa and xsb each a body net of their own in LVS.
       ``checks/guardring.py`` passes it, and requires every pocket's p+ ring to lie inside
       the closed n+ ring of its n-well (cases ``pocket_without_well_ring``,
       ``pocket_well_ring_open`` and ``pocket_without_p_ring`` fail). The pocket variants
       p_small, p_min, p_inquad and p_shiftquad pass drc, lvs and lef in ``make variants``.
       The block, with iamp_inquad centred on its axis, passes drc, lvs, pex and lef too,
       and the gain rows are met on its rc extraction at the three corners (R9)
     - covered on the schematic, in the cell and on the rc extraction
   * - R3
     - follower output impedance and gain drift at G=100
     - the line "follower output impedance 100 kHz" of the sizing run gives 0.092 to 0.590
       Ohm per side (worst at x_ss_cold, limit 2 Ohm), and "trim: step/2 + drift + mismatch
       G=100" counts the drift that follows from it (-0.139 dB at x_ss_cold, 0.192 of 0.5 dB
       in all). ``tests/scripts/test_sizing.py`` holds the hand model to ngspice on the
       whole block at tt. The gain_g100 row after trim reads 40.0228, 39.9133 and
       39.9863 dB on the rc extraction at tt, ss_hot and ff_cold in the sign-off run,
       39.794 and 39.732 dB on it at x_ss_cold and x_ss_cold_high, and 39.840 to
       39.981 dB on the schematic at the six crossings of the crossing study (39.901 dB at
       x_ss_cold, the lowest at x_fs_cold)
     - covered on the schematic and on the rc extraction
   * - R4
     - shared diffusion across different nets
     - LVS in the sign-off run covers all 27 cells. Of these, the four pairs and
       the mirrors iamp_nmirror, iamp_cascode, iamp_pmirror, iamp_nbias, iamp_pbias and
       iamp_vcas, drawn by the matched-set engine, the quads iamp_inquad and iamp_shiftquad,
       and the five switches and two inverters all sit on the one finger strip. The library
       tests ``hiltile::device::mos::tests::breaks_between_unshared_neighbours``,
       ``dummy_shares_only_with_tie_net`` and ``every_shared_junction_is_one_net`` cover the
       strip. In ``make variants``, LVS of the fifteen cells of ``tests/cases/variants``
       covers eleven more pairs and four more mirrors, and that of ``tests/cases/switches``
       fifteen switches and inverters. A mirror's ``dummies`` must equal the D count of its
       pattern, so the netlisted dummies are the drawn ones (CLI test
       ``mirror_patterns_that_cannot_be_drawn``, case ``mirror_pattern_dummies``).
       ``hiltile build`` prints each group's fingers beside a diffusion break or a row end.
       Five cells have a group whose share differs from A's and stand as listed cases
       (checks:edges:iamp_m5pair, iamp_nmirror, iamp_pmirror, iamp_nbias and iamp_vcas). In
       iamp_nmirror, for one, 4 of the 6 M4b fingers stand there against both M9a fingers
     - covered, unequal edge shares listed
   * - R5
     - a planted non-centroid fault crashes the build instead of failing the check
     - the generator has no override. Every pair and every mirror with a pattern goes
       through the matched-set engine's pattern check before it is drawn, and a mirror
       without a pattern is not drawn at all.
       ``hiltile::prim::pair::tests::refuses_moved_centroid``,
       ``hiltile::prim::mirror::tests::a_mirror_with_a_pattern_draws_one_centroid_for_every_group``
       and the CLI tests ``pattern_not_common_centroid`` and
       ``mirror_patterns_that_cannot_be_drawn`` show non-centroid patterns refused, as well
       as a group short of one unit, a row without end dummies and a dummy count unlike
       the pattern's. The fault non_centroid_pair patches the engine after the pattern
       check. In the sign-off run the copy builds and ``make check-centroid`` fails with
       ``iamp_cmfbpair: centroid miss`` (groups 0.945 um apart in x), with misses on every
       other matched cell but iamp_vcas
     - covered
   * - R6
     - a pfet Vgs pins p too low at 1.62 V
     - p sits at Vgs(M6) + Vgs(M5). The sizing run prints "top of swing: vdd - p -
       Vdsat(I1)" at every point (8.9 mV to spare at x_ss_cold, the thin one) and "top of
       swing: M1 saturated" with the input 0.2 V high. The thd bench reads -67.57 dB at
       x_ss_cold and -62.61 dB at x_sf_cold, where the pfet stacks are tightest, on the
       schematic in the crossing study. Every other row is met at both crossings too. M6
       sits in iamp_shiftquad, with its body on l and both drains on vdd, and the cell
       passes drc, lvs, pex and lef in the sign-off run, ``checks/centroid.py`` (both groups
       at (9.2000, 22.7400) um), ``checks/guardring.py`` and the wiring balance of
       ``make check-balance`` (worst la-pb 0.921 fF against lb-pa 0.848 fF). Its pockets add
       about 45 fF from each l to vdd, which the extracted-cap run counts (R16). In the
       block iamp_shiftquad is centred on the axis. On the rc extraction the thd bench
       reads -47.23 dB at ss_hot and misses -50 dB, because of R1's wiring (R1, R35)
     - covered on the schematic and in the cell, thd_g1 open for the layout on rc
       (iamp:spec:thd_g1, the R1 order)
   * - R7
     - M2 and M4 at different drain voltages
     - M8 and M7 share vcas in iamp_cascode. The line "THD G=1, 1 MHz, 0.8 Vpp" of the
       sizing run gives -69.5 dB to -62.5 dB over its 7 points against the -56 dB target.
       The crossing study reads -69.46 to -62.45 dB on the schematic at its six crossings,
       against the -50 dB limit. The thd bench of the sign-off run reads -50.04, -47.23 and
       -55.87 dB on the rc extraction at tt, ss_hot and ff_cold and misses at ss_hot,
       because of R1's wiring (R1, R35). In the layout, M8 and M7 of both sides are four
       groups of 6 units in iamp_cascode, and M9, M2 and M4 of both sides are 2 : 6 : 6
       groups in iamp_nmirror, each cell one row whose groups mirror about the middle. Both
       pass drc, lvs, pex and lef in the sign-off run. The clean copies of its faults check
       pass ``make check-centroid`` on the 19 cells with MOS devices and the 4 MiM arrays
       and ``make check-guardring`` on the 23 cells outside the MiM arrays, with every group
       of iamp_nmirror at (31.28, 10.055) um and of iamp_cascode at (27.60, 8.795) um. Both
       miss the wiring balance of ``make check-balance`` and are listed
       (checks:balance:iamp_nmirror, d2a-d4b 2.172 fF against d2b-d4a 9.273 fF, and
       checks:balance:iamp_cascode, d2a-vss 9.476 fF against d2b-vss 2.882 fF), as is
       iamp_nmirror's edge share (checks:edges:iamp_nmirror). In the block both cells are
       centred on its axis, and d2a and d2b, and d4a and d4b, are routed as mirror images
       (R25)
     - covered on the schematic, cells drawn with listed balance misses, thd_g1 open for
       the layout on rc (iamp:spec:thd_g1, the R1 order)
   * - R8
     - the CMFB loop oscillates
     - the lines "CMFB loop: phase margin" and "CMFB loop: gain margin" of
       ``sizing/iamp.py``, with the break at the I5 gate line on the whole block with its
       own CMFB and bias, and the lines "extracted-cap loop CMFB: phase margin" and
       "extracted-cap loop CMFB: gain margin", which add the extracted capacitances of the
       quads and of the four MiM arrays, the bottom-plate parasitics included. The CMFB
       capacitor is 6 units in iamp_cmcap, top plate on the I5 gate line and bottom plate on
       the centre tap. The extracted-cap run gives 77.7 degrees (ff_cold) and 13.2 dB
       (x_ff_cold_high) at worst on the schematic and 77.6 degrees and 13.2 dB at the same
       points with the extracted capacitances. Its lines "power-up: output common-mode
       ripple" and "power-up: settled common mode error" at tt, ss_hot and ff_cold give 0 mV
       as printed and 0.96 mV at worst. The op bench of the sign-off run ramps the supply in
       1 us at G=10 and reads the cm_ripple row (at most 1 mV, our own bound) as 0 mV on the
       rc extraction at tt, ss_hot and ff_cold. The crossing study, made on the schematic
       with the earlier capacitors, read 0 mV at its six crossings. The loop margins were
       not run again on the whole extracted block (R16)
     - covered on the schematic and with the extracted cells, power-up covered on the rc
       extraction
   * - R9
     - a raise-only trim cannot reach the target
     - each R1 is a branch with three binary-weighted bits across it, with the nominal gain
       at the middle code 4 (``sizing/trimplan.py``), drawn from the block's simulated gain
       at tt in two passes. The lines "trim step", "trim reach below code 4", "trim reach
       above code 4", "trim: step/2 + drift + mismatch" and "gain after trim" of
       ``sizing/iamp.py`` trim at 27 C and 1.8 V with each point's process and passives and
       read the gain at the point's own temperature and supply. The sizing run picks code 4
       at every point except G=100 at ss_hot and x_ff_cold_high (code 3). Its largest step
       is 0.169 dB, its reach is at least 0.345 dB below and 0.251 dB above code 4 against 3
       sigma (0.200 to 0.210 dB) plus offset, and step/2 + drift + mismatch is 0.192 dB at
       worst (G=100, x_ss_cold) against 0.5 dB. The TrimPlan tests of
       ``tests/scripts/test_sizing.py`` cover the plan and the lines. In the layout each bit
       is a branch of its own in iamp_r1, one string from the branch's a end to a pin of its
       own (``t0_g1`` to ``t2_g100``). The trim gates are the cells iamp_trimsw_g1,
       iamp_trimsw_g10 and iamp_trimsw_g100, whose netlists carry the drawn finger counts
       (10 and 20 fingers at G=100). All four pass drc, lvs, pex and lef in the sign-off
       run, iamp_r1 with 478 units matched one by one. An ngspice op at tt of the committed
       iamp_r1 subcircuit reads the G=1, G=10 and G=100 branches at code 4 as 9845.5, 983.2
       and 98.00 Ohm against 9849.8, 983.6 and 98.04 Ohm designed. In the block iamp_r1 is
       one row of its own, centred on the axis, and its end nets are Kelvin-routed (R13).
       The gain bench of the sign-off run (``benches/trim.py``) trims the same way on the
       rc extraction, at 27 C and 1.8 V, and then reads each code at the corner from the
       schematic's operating point there (R34). It reads 0.0246, -0.0369 and 0.0531 dB at
       G=1, 20.0015, 19.9396 and 20.0242 dB at G=10 and 40.0228, 39.9133 and 39.9863 dB at
       G=100, at tt, ss_hot and ff_cold, with code 4 at G=1 and G=10 and codes 6, 5 and 6
       at G=100. Its earlier run on the schematic picked code 3 at G=100 at every corner
       (open:budget:nominal_code4_g100). The crossing study reads -0.065 to 0.019, 19.937 to
       20.023 and 39.840 to 39.981 dB on the schematic at its six crossings, with code 4
       everywhere except G=100 at x_ff_cold_high (code 3). ``tests/scripts/test_benches.py``
       holds the bench's gains to the sizing code's own sweep within 0.01 dB, with the same
       codes, at tt. The mismatch run trims 30 samples on the schematic and uses codes 2 to
       5 only (R21)
     - covered on the schematic, in the cells and on the rc extraction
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
     - the fault deleted_guard_ring removes only the ring's tap, implant, licons and mcons,
       in the pockets' rings too. In the sign-off run the copy builds and
       ``make check-guardring`` fails with
       ``iamp_cmfbpair: guard ring miss`` (every diffusion inside no closed tap ring). The
       guard-ring case ``metal_ring_only`` draws such a ring and fails too
     - covered
   * - R12
     - the worst headroom point is run with a bench that cannot see headroom
     - the crossing study, written as ``signoff/crossings.toml``, runs every bench of the
       specification at x_ss_cold, x_ff_hot, x_ss_hot_low and x_ff_cold_high and at sf and
       fs at -40 C and 1.62 V. Every row is met on the schematic at all six crossings. At
       x_ss_cold, the point with the least room above p (8.9 mV), the thd bench reads
       -67.57 dB. The worst THD of the study is -62.45 dB at x_ff_hot against -50 dB, the
       narrowest bandwidth 8.14 MHz at x_ff_cold_high, the largest noise 0.520 mVrms at
       x_ff_hot and the lowest G=100 gain after trim 39.840 dB at x_fs_cold. On the rc
       extraction the sign-off run has its worst THD (-47.23 dB), narrowest bandwidth
       (6.162 MHz), largest noise (0.559 mVrms) and lowest G=100 gain after trim
       (39.9133 dB) all at ss_hot. Every row is met there and at tt and ff_cold but thd_g1,
       which misses at ss_hot because of R1's wiring (R35). On the extracted block the gain
       and ac benches ran at x_ss_cold and x_ss_cold_high too, where the G=100 gain after
       trim reads 39.794 and 39.732 dB and the bandwidth 7.99 and 6.49 MHz. The other
       benches and crossings were not run on it (R30)
     - covered on the schematic, and at the three corners on the rc extraction but for
       thd_g1 (iamp:spec:thd_g1, the R1 order)
   * - R13
     - switch drops in the bottom stack
     - ``make sizing`` sizes the sense and force switches (95 and 11 um at 0.15 um) at the
       worst point and prints their drop at every point. The later sizing run gives 21.9 mV
       at x_ss_cold (ss, -40 C, 1.62 V) and 28.6 mV at worst (ss_hot) against 30 mV. The
       switches are drawn as iamp_sense, 8 fingers of 11.875 um in an isolated p-well
       pocket with its body on xs, and iamp_force, one finger, and both pass drc, lvs, pex
       and lef in the sign-off run. In the block R1's six end nets are Kelvin-routed, so
       each sense switch reaches R1's sense tap on a wire of its own and each force switch
       the force pin. The six force nets and the supplies are drawn three tracks wide where
       the neighbouring tracks are free. The netlists carry the drawn finger counts. The
       block is extracted with its wire resistance (71,315 resistors and 7,818 fF of
       wiring), so the gain bench of the sign-off run simulates the switches together with
       the sense and force lines as drawn, at its three corners, where the gain rows are
       met after trim (R9). The drops are printed by the sizing code on the schematic
       only, and on the rc extraction they are judged through the gain rows. The
       switch-drop line does not yet take the wiring resistance from the extraction (R29).
       The crossing study ran on the schematic before the finger counts
     - covered on the schematic, in the cells and on the rc extraction, the wiring in the
       switch-drop line open (R29)
   * - R14
     - the noise budget misses half the current-source terms
     - the line "output noise G=10, 1 Hz-10 MHz" of the sizing run integrates the output
       noise from 1 Hz with every device of the whole block (0.418 to 0.539 mVrms) and
       prints the share of each device group at tt, the bias lines and the CMFB included.
       The noise bench of the sign-off run reads 0.509, 0.559 and 0.449 mVrms on the rc
       extraction at tt, ss_hot and ff_cold, and the crossing study 0.435 to 0.520 mVrms on
       the schematic at its six crossings, against 1 mVrms. Both read ngspice's noise of
       the whole block. The bench now takes 5 points a decade, and at tt on the rc
       extraction it reads 0.50009 mVrms against 0.50291 mVrms with 20 points a decade,
       0.56 % apart. The bench's earlier run on the schematic agreed with the
       extracted-cap run's line (0.421 to 0.543 mVrms over its 7 points) to the printed
       digits. The hand cross-check is a budget that
       the sizing code prints at tt, with each device's drain noise from an ngspice noise
       run of that device alone, combined by this finding's formula. In a run of
       ``python3 sizing/iamp.py --quick`` it gives 0.4665 mVrms against the block's 0.4815
       mVrms, a ratio of 0.969, with the M2 and M4 pairs the largest parts at 0.264 mVrms
       each. ``tests/scripts/test_sizing.py`` holds the ratio within 0.7 to 1.3. The
       datasheet gives every part under Budget
     - covered on the schematic and on the rc extraction
   * - R15
     - one resistor row sets the block's width
     - the arrays are split into iamp_r1, iamp_r2, iamp_rloop and iamp_vcm in
       ``design/iamp/prims.toml``, and the resistor-array generator draws each as one row
       of units in a p+ ring. All four pass drc, lvs, pex and lef in the sign-off run, and
       the eight cases of ``tests/cases/resarray``, copies of the four among them, pass drc,
       lvs and lef in ``make variants``. In the LEF iamp_r2 is 20.24 by 12.345 um,
       iamp_rloop 12.88 by 12.345 um and iamp_vcm 5.52 by 81.28 um, but iamp_r1 is one row
       of 478 bodies, 441.6 by 13.625 um, because the generator draws one row only. The
       compensation capacitors are drawn as four MiM arrays, iamp_tee_a and iamp_tee_b
       (151.81 by 138.53 um each), iamp_gcap (144.61 by 115.85 um) and iamp_cmcap (127.13
       by 94.37 um), 70,811 um2 together against the 47,524 um2 that ``sizing/iamp.py``
       estimates for one array of their 50 units. The block is tiled in 14 rows after the
       floorplan ``design/iamp/floorplan.toml``. The datasheet gives that floorplan under
       Layout, with the cells, the size and the area of every row and the routing channels
       between them. R1's 441.6 um row still sets the block's width, together with the
       459.08 um row of iamp_tee_a, iamp_gcap and iamp_tee_b, and the build report gives
       the block as 465.52 by 695.64 um. So the finding still holds for R1. The sign-off
       run prints the area row as 319,354 um2 of bounding box against the 30,000 um2
       stretch area, a miss that is printed only (R17)
     - split and drawn, block tiled with R1 and the T-network row setting its width,
       stretch area missed
   * - R16
     - a third high-impedance node in the follower loop
     - the "follower loop" lines of ``sizing/iamp.py`` give the margins with the break at
       the gates of M2 and M4 at G=1, G=100 and in common mode at every point, measured by
       double injection and checked against a loop of known gain in
       ``tests/scripts/test_sizing.py``. The "extracted-cap loop" lines repeat them with
       every port-to-port capacitance of the extracted quads (about 149 fF from each xs and
       45 fF from each l to vdd) and of the four extracted MiM arrays, the bottom-plate
       parasitics included. Six MiM units at M9's node (iamp_gcap) hold the gain margin.
       The worst figures of the extracted-cap run are:

       * schematic: 64.2 degrees / 15.0 dB at G=1, 62.1 / 32.6 at G=100, 60.9 / 15.2 in
         common mode and 77.7 / 13.2 in the CMFB loop
       * with the extracted capacitances: 61.8 / 11.2 at G=1, 62.7 / 28.7 at G=100, 58.5
         degrees (x_ss_hot_low) / 11.3 dB in common mode and 77.6 / 13.2 in the CMFB loop

       The common-mode phase margin misses 60 degrees by 1.5 degrees with the extracted
       capacitances (open:budget:cm_phase_margin_extracted). With one array for all the
       capacitors, the extracted routing coupled M9's node to the T-network's middle (gda to
       teea 61 fF) and the two sides to each other (teeb to tpa 72 fF), and the extracted
       gain margins fell to 5.5 dB. One array per function, with both T-network bottom
       plates on tee (15 kOhm to vss) instead of one on tp (5 kOhm to p, which made a pole
       with the plate's 130 fF), brought them to 8.7 dB, and 6 roll-off units in place of 4
       to 11.2 dB. The G=100 follower still peaks by 1.02 to 1.92 dB and misses our own
       1 dB bound at every point (open:budget:follower_peaking_g100). The resistor arrays
       and the sense switches are laid out and extracted, but the run does not add them.
       Each sense switch's deep n-well sits on xs, three a side, so its junction to the
       substrate loads xs on top of the quad's pockets. The whole block is now laid out and
       extracted with its wire resistance. The datasheet gives under Layout the rows that
       hold l and q in the order of the loop, the eight pairs routed as mirror images with
       their wire lengths, and the loop nodes' total capacitances, each within 4 % of its
       counterpart's. qa and qb are 449.14 um each and la and lb 132.52 um each in the
       build report, while pa and pb are not mirrored (351.02 and 364.36 um). On the rc
       extraction, with each net's pieces folded (R33), qa has 217.7 fF in all against qb's
       209.6 fF, pa 226.9 against 232.5 fF, la 102.6 against 100.2 fF and gda 256.2 against
       252.0 fF. The bandwidth row is met on the rc extraction in the sign-off run, bw_g10
       at 7.807, 6.162 and 10.062 MHz at tt, ss_hot and ff_cold. thd_g1 reads -50.04,
       -47.23 and -55.87 dB there and misses at ss_hot, because of R1's wiring
       (R35). The loop margins were not run again with the whole extracted block, because
       the sizing code still adds only the extracted capacitances of the quads and the MiM
       arrays. The common-mode phase margin stays open as above
     - covered on the schematic, with the extracted cells and by the bandwidth row on the
       rc extraction, common-mode phase margin open, thd_g1 open for the layout on rc
       (iamp:spec:thd_g1, the R1 order)
   * - R17
     - stretch rows in the open list
     - ``signoff/pending`` holds no iamp:spec: row for cmrr_g10_sigma, area or th_thd. The
       sign-off run prints the stretch rows it measures on the rc extraction without
       judging them, cmrr_g10_sigma as 6.29 dB at tt and area as 319,354 um2 against the
       30,000 um2 stretch limit. With iamp:spec:thd_g1 listed it ends in SIGNOFF OPEN, and
       the area miss does not make it FAIL. th_thd has no bench yet (open:bench:th)
     - covered, stretch rows printed
   * - R18
     - a whole-row swap keeps both centroids
     - ``hiltile::prim::pair::tests::accepts_common_centroid`` shows that the generator
       accepts ``DBAABD / DBAABD``, and the centroid case ``pair_whole_row_swap`` shows that
       the check passes it. The fault swaps one adjacent pair instead (``DBABAD``). It sits
       in the matched-set engine, so it moves every set that the engine draws, and in the
       sign-off run ``make check-centroid`` catches it in nine of those ten cells.
       iamp_vcas has both halves on the same nets, so the check sees one group and the swap
       changes nothing. The two quads, the switches and the inverters are not drawn by the
       engine, and the check passes each switch or inverter device as one device with
       nothing to match
     - covered
   * - R19
     - a goal cannot read a bench print
     - the cm_ripple row of ``signoff/iamp.toml`` (at most 1 mV, our own bound) reads the op
       bench's print op.cm_ripple_mv as a row of the specification, not as a goal. The
       sign-off run judges it on the rc extraction at tt, ss_hot and ff_cold (0 mV at
       each) and reports it as met. The one goal, that the CMRR mean less its sigma be at
       least 60 dB, reads two rows of the specification. Over the 30 samples at tt the
       mean is 99.85 dB and the sigma 6.29 dB, so the goal reads 93.56 dB and is met
     - covered on the rc extraction
   * - R20
     - the input quad's pockets split the matched set
     - the centroid cases ``two_pockets_one_set`` (A and B in pockets of their own inside
       one ring form one set and are compared, so it fails) and ``quad_pockets`` (a
       cross-coupled quad of pockets passes as one set). On the drawn quads
       ``checks/centroid.py`` finds one set in the outer ring with both groups at one
       centroid, 24 nfets with both at (16.1000, 46.7400) um in iamp_inquad and 12 with
       both at (9.2000, 22.7400) um in iamp_shiftquad. Each pocket holds its own dummies on
       its own source, and the subcircuit has one dummy device per pocket
       (``xdummy_a_0`` to ``xdummy_b_1``), so LVS matches them. No planted fault moves the
       quads, because non_centroid_pair patches the matched-set engine and the quad draws
       its rows without it
     - covered, no fault on the quad
   * - R21
     - the trim over mismatch was never run
     - the gain bench (``benches/trim.py``) takes each sample's mismatch into its code
       search. The mismatch run trims 30 samples of the kit's mismatch at tt with fixed
       seeds. The codes picked are 3 to 5 at G=1 and G=10 and 2 to 5 at G=100, so no sample
       reaches code 0 or 7, and the gains after trim lie within -0.068 to 0.077, 19.924 to
       20.067 and 39.960 to 40.040 dB (sigma 0.039, 0.044 and 0.024 dB). The code sigma,
       0.414 at G=1 and 0.809 at G=100, agrees with the 0.42 and 0.80 that the hand
       mismatch model under Trim budget in the datasheet predicts. The run is at tt only
       and on the schematic. It was not repeated on the rc extraction, where the gain rows
       are met at the three corners without mismatch (R9)
     - covered on the schematic, not run on the extracted block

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
       and ``variants:drc:v_p_wide_fingers/LU.3``, and the drc check of ``make variants``
       is open with them. The four-row pocket, which the quad cannot draw, stands as
       ``open:cell:v_pocket_four_rows``. The eleven misses of ``make check-balance`` stand
       as ``checks:balance:`` rows, which the check reads as listed, and the five cells with
       unequal edge shares stand as ``checks:edges:`` rows (iamp_m5pair, iamp_nmirror,
       iamp_pmirror, iamp_nbias and iamp_vcas). The lock check of the sign-off run passes
     - covered
   * - R23
     - the dropped R1 unit can be trimmed back
     - ``sizing/iamp.py`` prints, for each gain and point, the gain change at code 4 of one
       dropped unit, as its string opened and as the unit bridged, and the error that the
       trim's best code leaves. In the later sizing run one of the 8 G=1 strings opened
       moves the gain by -1.070 dB at code 4 and leaves 0.538 to 0.553 dB after the best
       code, so it is caught. An opened string at G=10 or G=100 is trimmed back, with 0.001
       to 0.041 dB left, and a bridged unit in G=100's one-unit strings shorts the branch.
       The fault itself is not built, because ``prims.toml`` does not yet describe branches
       string by string, so no patch can drop one unit. The gain rows that it would break
       are met on the rc extraction (R9). The fault stands in ``signoff/pending`` with
       these figures (open:fault:dropped_r1_unit)
     - printed by the sizing code, fault open
   * - R24
     - a 1 : k : k mirror with one diode unit cannot be common-centroid
     - for pairs, ``hiltile::prim::pair::tests::single_units_never_share_a_centroid``
       shows that the grid check refuses one A and one B in every place of a one-row and a
       two-row grid. The matched-set engine checks a mirror's pattern with unit counts
       (``hiltile::prim::mirror::tests::a_mirror_with_a_pattern_draws_one_centroid_for_every_group``
       and the CLI test ``mirror_patterns_that_cannot_be_drawn``). The variants
       v_m_n_2to8_row and v_m_n_2to8_two_rows draw a 1 : 4 mirror as 2 : 8 units and pass
       drc, lvs and lef in ``make variants``. iamp_nmirror holds M9, M2 and M4 of both sides
       as 2 : 6 : 6, passes drc, lvs, pex and lef in the sign-off run and has all six groups
       at one centroid
     - covered
   * - R25
     - mirror-image routing needs mirror-image pins
     - ``hiltile::design::tests::matched_cells_have_mirrored_pins`` draws every matched
       cell of ``design/iamp/prims.toml`` with an even number of groups, nine of the ten,
       and requires counterpart pins at mirrored places, a pin on each side for a net of
       both halves, the ring's pin on the centre line and a width of an even number of met2
       pitches. In the LEF that ``hiltile build design/iamp`` writes, iamp_cmfbpair has cmd
       and cmo 1.84 um from the west and east edges of its 15.64 um width. iamp_nbias, with
       five groups, is left out. The quads' pins are held to the same rules by
       ``hiltile::prim::quad::tests::pins_leave_at_the_edges_mirrored`` on a small quad, and
       iamp_inquad has pa and pb 2.76 um from the west and east edges of its 32.2 um width.
       In the block iamp_r1, iamp_r2, iamp_nmirror, iamp_cascode, iamp_nbias, iamp_m5pair,
       iamp_m3pair, iamp_shiftquad, iamp_inquad, iamp_pbias and iamp_pmirror are each
       centred on the block's vertical axis, a met2 track at x = 232.76 um, and iamp_tee_a
       and iamp_tee_b are mirror images about it with iamp_gcap between them. The router
       draws vinp and vinn, xsa and xsb, xfa and xfb, voutn and voutp, d2a and d2b, d4a and
       d4b, la and lb, and qa and qb as mirror images, so each pair has equal wire length
       by construction (449.14 um each for qa and qb, 132.52 um each for la and lb). pa and
       pb, gda and gdb, s3a and s3b, teea and teeb, and tpa and tpb are not mirrored,
       because the pins of iamp_rloop and of iamp_gcap are not images of each other and
       iamp_rloop is not centred. ``make check-balance`` now runs ``checks/balance.py`` on
       the block's rc extraction as well, with each net's pieces folded into it (R33) and
       the block's a and b nets as counterparts. The
       block misses and is listed (checks:balance:iamp), at worst r1a_g10-xsa 26.702 fF
       against r1a_g10-xsb 0.129 fF, because the R1 array and its nets serve one side. Of
       the loop nodes, la has 102.6 fF in all against lb's 100.2 fF and gda 256.2 against
       gdb's 252.0 fF, and R16 gives q and p
     - covered for the cells and for eight mirrored pairs in the block, block balance a
       listed miss
   * - R26
     - an own resistor check would judge what LVS judges
     - signoff's lvs on the resistor cells, which compares resistor widths and lengths
       within 1 %. It passes the four arrays in the sign-off run (iamp_r1 with 478 devices
       and 16 ports) and the eight cases of ``tests/cases/resarray`` in ``make variants``.
       signoff's extraction of the one-unit case ra_unit gives l = 4.055 um, which ngspice
       reads as 5004.37 Ohm at tt and 30 C, the model's reference, equal to the hand value
       from the kit's sheet and head resistance (4286.8 Ohm of body and 717.6 Ohm of
       heads). No own resistor check is written
     - covered

Review against the layout-quality orders
----------------------------------------

A third round read the plan against the orders for the second repairs (R1 in rows, the
compensation, the floorplan, the crossings on the layout and the track-and-hold). Most of
what it found is taken up by those orders, so four of its five rows are still open.

.. list-table::
   :header-rows: 1
   :widths: 6 26 48 20

   * - id
     - finding
     - covered by
     - status
   * - R27
     - no figure in CI sees a differential oscillation
     - the op bench reads the output common mode at G=10 (cm_ripple) and the supply
       current at each gain setting, and the gain, ac, noise and cmrr benches are AC or
       noise analyses at fixed points. A loop that oscillates differentially at G=10 or
       G=100 leaves the R2 centre tap still, so every row would still pass. The dm_ripple
       row, which steps the input slightly after each gain change and reads the
       peak-to-peak of voutp - voutn, is not written yet. It comes with the compensation
       order, because that order cuts the capacitance that keeps the loop stable
     - open, the compensation order
   * - R28
     - the compensation cannot all sit over the device rows
     - the four MiM arrays sit in rows of their own, iamp_cmcap beside iamp_inquad and
       iamp_tee_a, iamp_gcap and iamp_tee_b in the 459.08 um top row, and take 70,811 um2
       together (R15). The sign-off run prints the area row as 319,354 um2, and the
       datasheet gives every row's area under Layout. Where the capacitance that does not
       fit over the device rows goes, and the area bound that follows from the
       compensation's result, are left to the floorplan order
     - open, the floorplan order
   * - R29
     - the offset row is blind on a capacitance extraction
     - the block is now extracted with parasitics = "rc", and the comment beside it in
       ``signoff/iamp.toml`` says so. A bench on the extraction therefore sees the sense
       and force lines' resistance, and with it the input offset that their unequal
       lengths give. No offset_g100 row is written yet, and the sizing code's switch-drop
       line still counts the switches alone (R13). Both come with the R1 order, "R1 in rows
       with mirrored taps and equal sense lines", which redraws R1's taps and the sense
       and force lines
     - covered in part, offset_g100 and the wiring in the switch-drop line open for the
       R1 order
   * - R30
     - a miss found only at a crossing had no row to stand in
     - the locked open-list frame holds the key crossing:* for a row that misses only at
       a crossing of the study, listed with its figure, and the lock check of the sign-off
       run reads that frame. The crossing study has run on the schematic only, where every
       row is met at all six crossings (R12), so no crossing: row is listed. Running the
       crossings on the extracted block, and keeping a miss there as a corner of
       ``signoff/iamp.toml`` or as a crossing: row, is left to the crossing order
     - open, the crossing order
   * - R31
     - the track-and-hold had two gate ratings
     - the track-and-hold is not built (open:cell:iamp_th) and has no bench
       (open:bench:th). Its one rating on every terminal pair of every device, with the
       outputs at the nominal signal and held near each rail, and the bench's
       device-voltage print come with the track-and-hold order
     - open, the track-and-hold order

Review against the rc repair
----------------------------

A fourth round read the order that moves the block to its rc extraction, with the orders
that follow it. Its findings R32 to R35 are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 26 48 20

   * - id
     - finding
     - covered by
     - status
   * - R32
     - the op bench alone would fill the CI budget on rc
     - the op bench's power-up transient now starts with ``uic``, every node and source at
       0 V, because the operating point at vdd = 0 had needed gmin stepping. It runs at a
       maximum step of 20 ns instead of 2 ns, with the same 30 us, the same gain steps and
       the same measures. The thd bench runs 5 us at a 10 ns step instead of 6 us at 2 ns,
       and the noise bench takes 5 points a decade instead of 20. Each change was compared
       once at tt on the rc extraction. The op bench at 20 ns reads idd as 0.7113232,
       0.7113301 and 0.7114786 mA and the ripple as 0, the thd bench -48.896 dB against
       -48.915 dB at 2 ns (0.019 dB apart), and the noise bench 0.56 % from the run at 20
       points (R14). Every bench runs with ngspice's KLU solver (``options = "klu"`` under
       [spice] in ``signoff/iamp.toml``) but noise, whose deck sets ``.option sparse``
       because ngspice has no noise analysis under KLU. Each bench's minutes are set about
       three times above one run on one core. The datasheet gives the CI time measured on
       2 cores on the rc extraction under CI time
     - covered
   * - R33
     - the wiring balance would compare fragments of nets on rc
     - ``checks/balance.py`` folds every node NET__* into NET before it sums, so the rc
       extraction is judged on whole nets. The class Pieces of
       ``tests/scripts/test_balance.py`` runs it on small rc netlists
       (``tests/cases/balance/rc_*.spice``), with pieces that match their counterparts and
       pieces just past the bound on either side. On the block's rc extraction
       ``make check-balance`` finds its worst pair at r1a_g10-xsa 26.702 fF against
       r1a_g10-xsb 0.129 fF (bound 2.670 fF), with 115 misses of 6032 comparisons, and the
       block's row checks:balance:iamp stands with these figures (R25)
     - covered, block balance a listed miss
   * - R34
     - a nodeset that stops working shows only as lost time
     - ``benches/nodeset.py`` writes ``benches/iamp.nodeset``, whose 62 .nodeset lines come
       from the schematic's operating points. Every deck sets its gain and code with one
       .param line and includes the file. ``benches/convergence.py`` runs after every deck
       bench and fails a run whose ngspice log shows gmin stepping, source stepping, a
       transient operating point or a nodeset on a node that the netlist lacks, and
       ``benches/corner.py`` and ``benches/trim.py`` check their logs with it. trim.py takes
       its 24 gains at 27 C and 1.8 V in one session from the nodeset. The ac, noise, thd
       and cmrr decks, run by corner.py, and each picked code of the trim at the corner
       take their guesses from the schematic's operating point at the run's own corner,
       sample and setting instead, because at ss, -40 C and 1.62 V the extraction went
       through gmin stepping from the nodeset and from operating points at 27, -6.5 and
       -33 C on the way. The classes Nodeset, ConvergenceLog and CornerRunner of
       ``tests/scripts/test_benches.py`` test them, Nodeset regenerates the nodeset and
       compares it byte for byte, and AgainstPlainRuns runs the ac deck through corner.py
       and plainly at tt. Where the plan asked for the analog nets only, the nodeset also
       holds the 15 logic nets as expressions of the deck parameters select_g1,
       select_g10, select_g100, bit0, bit1 and bit2, and the 15 R1 taps as expressions
       between their selected and floating levels, and each analog net moves with its
       slope against the supply. With the analog nets alone every bench at ff_cold went
       through gmin stepping. With the logic nets at their levels ac, noise and thd
       converged by Newton, and the taps were added when the op bench's operating point
       after a reset into G=1 still failed. The generator checks every logic net against
       its term within 10 mV at three settings, and at the first of them at 1.62 and 1.98 V. Newton on the extraction still depends on
       small changes of the guess, and convergence.py is what catches it when it slips
     - covered, nodeset wider than the plan (logic nets, R1 taps, slopes), guesses at the
       corner from the schematic
   * - R35
     - the THD diagnosis could not say which issue closes the row
     - thd_g1 stands in ``signoff/pending`` as iamp:spec:thd_g1 with its figures on the rc
       extraction, -47.23 dB at ss_hot against at most -50 dB, while tt (-50.04 dB) and
       ff_cold (-55.87 dB) meet it. The row names its mend, the R1 order, "R1 in rows with mirrored taps
       and equal sense lines", because the loss comes from R1's tap and switch wiring,
       whose halves differ, and from the sense and force lines. The plan gives the
       diagnosis with groups of wires shorted under Verification, and it lets the row close
       without supply straps
     - open, listed as iamp:spec:thd_g1 for the R1 order

Second review of the plan
-------------------------

A second review read the plan against the specification and filed three cases. They were
checked against the revised plan and against device runs of ``sizing/m1_vgs.sh`` under the
kit's start-up file. The script prints M1's Vgs (nfet_01v8 400/0.5, body on source, 80 uA)
and I1's Vsg (pfet_01v8 60/1, 120 uA) for tt, ss, ff, sf and fs at -40, 27 and 85 C.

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
       against 0.641 V at ss and -40 C, and I1's Vsg is 1.372 V at sf and -40 C against
       1.342 V at ss and -40 C (``sizing/m1_vgs.sh``). So the bottom of the swing is
       tightest at fs and the pfet stacks at sf, and neither is run.
     - the crossing study (``signoff/crossings.toml``) runs every bench of the
       specification against its limits at ss -40 C 1.62 V, ff 85 C 1.62 V, ss with low
       against ff with high passives, and at sf and fs at -40 C and 1.62 V, outside CI.
       Every row is met on the schematic at x_sf_cold and x_fs_cold. THD reads -62.61 and
       -68.82 dB there, and the G=100 gain after trim 39.972 and 39.840 dB. The sizing code
       does not budget the bottom of the swing at fs or the pfet headroom at sf
     - covered on the schematic, not in the sizing budget

The first case (inputs at 0.9 V common mode clipping the follower at ss and -40 C) did not
hold for the revised plan, because VICM is chosen inside the swing window (R1), at 1.19 V.
With the trough of the G=1 swing at 0.99 V, xs is 0.99 - 0.654 = 0.34 V at the worst point
found (fs, -40 C), not 0 V. The runs above give M1's Vgs as 0.641 V at ss and -40 C and
0.515 V at ff and 85 C, within 1 mV of the plan's figures (0.642 and 0.514 V), which the
plan took from its own sweep.
The third case (the plain follower's output impedance drifting G=100 out of the trim) did
not hold either, because the added loop stages hold the output impedance at 2 Ohm a side
or less (R3). Even at that bound, the case's own 16 % drift of 4 Ohm in the 100 Ohm path
moves the gain by 20 log(100.64/100) = 0.055 dB, and the trim budget counts the drift at
every gain (R9).

Faults found after sign-off
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 48 20

   * - id
     - fault
     - covered by
     - status
   * - F1
     - vdd wiring took I1's headroom at ss, -40 C, 1.62 V; G=100 and bw_g10 missed
     - met5 supply straps, G=100 sense lines alike; gain and ac at x_ss_cold and
       x_ss_cold_high in the crossing study
     - covered
