Design review
=============

The adders of ul12 are built from energy-restored multiplexers, in which two
nfet pass devices drive a node that a pfet keeper and a restoring inverter hold
at the rail. At 0.5 V that node is weak, and most findings below describe it
from one side or another. Delays from schematic-level runs are lower bounds for
the extracted cells.

You can rerun every case of the second review with ``benches/review/run.sh``.
It runs each deck in its own folder and writes the figures to
``benches/review/results.txt``.

First review
------------

These findings were worked with short ngspice runs on the kit's combined
models at 0.5 V. A row is covered only where the named part exists in this
repository. The others name the part that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - In a ripple chain of ul12_muxfa_1 with A != B, the keeper of stage k
       fights k pass devices in series. With 0.42 um pass devices a falling
       carry stops at stage 2 or 3 at tt, and a minimum ul12_nand2_1 cannot
       pull stage 1 down.
     - high
     - The carry multiplexer and the launch cells are sized on a 16-stage
       chain launched from ul12_nand2_1 and from ul12_buf_2, both edges, tt
       and ss. A [[spec]] row for each edge and corner requires stage 16 to
       settle within 10 % of its rail.
     - The study's chain bench, ``benches/muxfa/chain_nand2.sp`` and
       ``chain_buf2.sp`` (``make muxfa``, see ``doc/muxfa_sizing.rst``), and on
       the extracted cells the [[bench]] entries ``chain_a0`` and ``chain_a1``
       (``benches/chain``) with a [[spec]] row for each launch cell, edge, A
       and corner (``doc/muxfa_chain.rst``). XN6 is four fingers of 1.20 um
       and the launch cells are unchanged.
   * - R2
     - A rising data input of a minimum multiplexer at ss and -40 C leaves the
       pass node near 0.2 V, below the restoring inverter's switching point,
       for milliseconds.
     - high
     - In the loaded cascade at ss and -40 C the delivered level must clear the
       switching point by 30 mV, with the inverter skewed towards its nfet.
       Pass width and skew are chosen together with R1.
     - The study's rising-restore, loaded-cascade and chain benches in
       ``benches/muxfa`` (``make muxfa``, see ``doc/muxfa_sizing.rst``), and on
       the extracted cells the rise rows of ``chain_a0`` and ``chain_a1`` and
       the restoring-margin rows of S5 (``doc/muxfa_chain.rst``).
   * - R3
     - The default gmin of 1e-12 S holds a slow pass node near 0.2 V at ss and
       -40 C, and its current (2.8 pA against 3.6 fA) outweighs the switching
       energy over a long window. Even 1e-15 S sets the leakage of the
       extracted ul12_inv_1 at ss and -40 C.
     - high
     - gmin is 2e-18 S, stated once in the [spice] options of
       ``signoff/ul12.toml``. It is the largest value of ``make gmin`` at which
       the leakage of ul12_inv_1 lies within 1 % of its value at 1e-21 S, for
       A low and A high at tt and ss. The sizing and review benches and the
       characteriser read it from there.
     - The [[bench]] ``gmin_floor`` (``benches/gmin/floor.sp``) with the
       [[spec]] rows ``gmin_floor_a_low`` and ``gmin_floor_a_high``, at most
       1 % at tt and ss, and the planted fault ``gmin_raised``, which puts
       gmin back to 1e-15 S and fails both rows. ``make gmin`` gives, at ss
       and -40 C, 390.3 aW (A low) and 304.7 aW (A high) at 1e-15 S,
       140.8 aW and 55.2 aW at 2e-18 S, and 140.3 aW and 54.7 aW at 1e-21 S.
       ``tests/test_char.py::test_decks_take_configured_gmin`` changes gmin in
       a copy of the configuration and finds it in both characterisation
       decks, and the characterisation at ss with gmin at 1e-15 S is recorded
       in ``doc/characterisation.rst``.
   * - R4
     - Windows scaled from the inverter ring (106 times slower at ss and
       -40 C) end before pass-gate outputs cross 50 %, which slow by 630 to
       760 times.
     - medium
     - Every arc takes its window from its own run, doubled until the output
       settles, up to a fixed count, after which the arc fails.
     - ``tests/test_char.py``: an RC cell that settles 3 % past the last
       allowed window stops the session with the node named, and one that
       settles at 97 % of it is characterised. Windows are doubled for each
       step of the shared timeline, not for each arc (``doc/characterisation.rst``).
   * - R5
     - A 7 x 7 grid at two corners needs 17,248 measurements, and one
       transient of the 434-device probe at ss costs about 45 minutes against
       10 minutes for all characterisation.
     - high
     - One shared vector timeline, adaptive steps between breakpoints, a grid
       chosen per corner, and a benchmark of the time per corner with its
       count of transients and time points.
     - ``make bench-char``, whose counts and times are in
       ``doc/characterisation.rst``.
   * - R6
     - The planted faults patch generator code, but without a rebuild LVS
       reads the old GDS and passes. Only ``make`` rebuilt views, at about
       50 minutes a fault.
     - medium
     - ``make views`` runs the generators alone and is the build of each
       fault.
     - ``make views``, the build of the [[fault]] ``muxfa_cut_h_n``, which
       lvs of ul12_muxfa_1 catches. Not built yet: the fault of the ERMUX
       issue.
   * - R7
     - In ul12_fa10_1 CIN reaches COUT through one unrestored nfet. COUT never
       reaches 80 % at tt, and at ss and -40 C it stays below 0.25 V.
     - high (release 0.2)
     - ul12_fa10_1 gets its own Liberty file and sign-off configuration with
       thresholds inside its stated swing. Its ss rise arc stays pending until
       met, and in the ring and chain every such adder is followed by a
       restoring stage.
     - Not built yet: the release 0.2 issue of ul12_fa10_1 and the release 0.3
       ring and chain.
   * - R8
     - In a ring of bare pass-gate carries each stage pulls through every
       device before it, so the OpenSTA sum of per-stage delays misses about
       tenfold.
     - medium
     - Every adder in the ring is followed by a ul12_inv_1, with an even
       number of stages and the NAND giving the odd inversion.
     - Not built yet: the release 0.3 ring and its per-stage miss list.
   * - R9
     - The kit's fa_1 uses pfet_01v8_hvt, which carries about 200 times less
       current than pfet_01v8 at ss and -40 C, so a comparison with fa_1 alone
       mostly measures the device type.
     - medium
     - Every adder is compared first with ul12_fa_1, and every kit figure
       states the kit's device types.
     - Not built yet: the release 0.2 comparison bench.
   * - R10
     - The stage budgets on 8 cores add up to 52 of the 60 CI minutes, so a
       two-core machine leaves little room for a slower sign-off.
     - medium (not yet shown)
     - The first build times every stage on this machine, and the plan is
       revised where a stage is over its budget.
     - Stage times measured by ``CI=true bash .ci/run`` on a clean clone on
       this machine, with every stage under its budget. At commit f567965 on
       2 cores (``taskset -c 0,1``): set-up 16 s, views 13 s, extraction 5 s,
       pytest 71 s, sign-off 163 s (spec 65 s with the buffer ring, faults
       96 s), 269 s in all. At commit cc19252 on 8 cores the same stages took
       16 s, 11 s, 2 s, 79 s and 165 s, 274 s in all. The two are alike,
       so these stages gain nothing from more cores on this machine. Characterisation and the block are not built yet.

The ``gmin_floor`` bench and ``make gmin`` hold VPWR at 0 V and VGND at
-0.5 V. With VPWR at 0.5 V the supply current of ul12_inv_1 was seen to move
in steps of about 5e-18 A (2.6 aW) from one gmin to the next, which is 5 % of
the A-high leakage at ss. The cause of these steps was not traced. With the
supply shifted down, the current at the ground pins agrees with the supply
current to eight digits.

Second review
-------------

These cases were raised by reading the plan, with nothing simulated, except
S6, which was raised when the extracted ul12_muxfa_1 rested far above its
schematic at ss -40 C. Each one was then run as the shortest deck that decides it: one block, one corner,
schematic level, hand-written netlists in ``benches/review``. Every deck runs
with the [spice] options of ``signoff/ul12.toml`` (gmin = 2e-18 S and
chgtol = 1e-20 C), which
``run.sh`` writes into each run folder as ``options.spice``. The multiplexer
in S1, S2 and S5 has the review's minimum sizes: 0.42 um pass devices, a
0.42 um keeper and a 0.42/0.84 um restoring inverter. Drivers and loads are
ul12_inv_1 at the widths of its schematic. Its select H is held high
(A != B), so CIN passes to COUT.

.. list-table::
   :header-rows: 1
   :widths: 5 20 35 8 32

   * - id
     - case
     - run and result
     - verdict
     - rule taken, and where it is covered
   * - S1
     - Liberty tables for CIN come from an ideal ramp, but in a block CIN is
       driven by a cell.
     - ``s1_cin_driver.sp``, tt, 25 C, A high, CIN falling. Driven by a
       ul12_inv_1 (1.10/0.42 um), the CIN pin falls in 2.1 ns (80 % to
       20 %) and COUT crosses 50 % 37.6 ns after the pin. From an ideal ramp
       of the same slew COUT takes 17.0 ns, 2.2 times less. COUT_N takes
       95.9 ns against 60.4 ns.
     - holds
     - Every channel input is characterised behind its own ul12_inv_1, delays
       are measured from the pin, and the datasheet states the permitted
       drivers. Bare carry chains are timed by ngspice on the whole chain.
       Bare chains are timed by the chain benches (``doc/muxfa_chain.rst``).
       Not built yet: the driven CIN figures and permitted drivers of the
       release 0.2 datasheet. The Liberty tables stay on an ideal ramp,
       because the sign-off arcs check re-simulates them from one.
   * - S2
     - The study counts supply energy only, but a channel input charges the
       pass node itself.
     - ``s2_input_energy.sp``, tt, 25 C, A low, CIN rising in 10 ns into
       10 fF on COUT, 50 us window. The CIN source delivers 1.58 fJ, 63 % of
       the load's C V\ :sup:`2` of 2.5 fJ. The multiplexer's VPWR delivers
       4.60 fJ after leakage, most of it while the node creeps past the
       inverter's switching point (COUT 50 % at 13 us, COUT_N 50 % at 43 us).
       VPWR alone misses 26 % of the edge's energy.
     - holds
     - The study adds the energy of the input sources to the supply energy
       for every adder alike. Not built yet: the energy figures of the
       release 0.2 datasheets and comparison bench.
   * - S3
     - The 0.5 V outputs of the shuttle macro cannot be read by 1.8 V logic.
     - ``s3_level_read.sp``, tt, 25 C. The kit's sky130_fd_sc_hd__inv_1 at
       1.8 V with A swinging from 0 V to 0.5 V keeps Y at 1.7997 V (lowest
       1.7994 V). A DC sweep puts Y at 0.9 V for A = 0.79 V.
     - holds
     - Every macro output has a 0.5 V to 1.8 V level shifter on its own
       second supply, and the macro's inputs are buffered, with their levels
       stated. Not built yet: the release 0.3 shuttle macro.
   * - S4
     - The LEF has no antenna data, and the library has no antenna diode.
     - ``s4_antenna.sp``, arithmetic only. The kit's ``sky130A.tech`` gives
       met1 a sidewall ratio of 400 without a diode, a thickness of 0.36 um
       and a partial model, so each layer is checked alone. The ul12_inv_1
       input (1.10/0.42 um) has 0.228 um\ :sup:`2` of gate, which allows
       91.2 um\ :sup:`2` of sidewall, or 127 um of minimum-width met1 (85 um
       of li1 at ratio 75). A single 0.42 um gate allows 35 um of met1.
     - holds
     - The LEF writer writes ANTENNAGATEAREA and ANTENNADIFFAREA for every
       signal pin from the drawn devices, in ``ulring/lef.py`` with its
       antenna tests in ``tests/test_lef.py``. The ul12_diode_1 cell (LEF
       class CORE ANTENNACELL, 0.4032 um\ :sup:`2` of n+ diffusion on pin
       DIODE) is drawn and signed off with the first row. Its Liberty view
       comes with the characteriser.
   * - S5
     - The chain's rows (stage 16 settles within 10 % of its rail) can pass
       with little of the 30 mV restoring margin.
     - ``s5_restore_margin.sp``, ss, -40 C, CIN rising, 20 ms. At minimum
       sizes the inverter switches at 0.282 V. With the keeper tied off the
       node reaches 0.263 V at 10 ms and 0.265 V at DC, a margin of -17 mV,
       and with the keeper working it is still at 0.265 V after 20 ms. With
       the inverter skewed to 1.0/0.84 um the switching point is 0.257 V and
       the DC margin 8 mV (-3 mV at 10 ms), yet the working cell settles
       within 10 % of the rail 7.5 ms after the edge.
     - holds
     - A [[spec]] row requires the delivered level with the keeper disabled
       to exceed the switching point by at least 30 mV, at tt and ss. The
       rising-restore bench is ``benches/muxfa/restore.sp`` (``make muxfa``).
       On the extracted cell the rows ``restore_carry``, ``restore_xor`` and
       ``restore_sum`` of the [[bench]] ``restore``
       (``benches/restore/margin.py``) require at least 30 mV at tt and ss.
   * - S6
     - Schematic netlists carry no junction areas, so BSIM4 gives every
       source and drain its default saturation current of 1e-14 A.
     - ``s6_junction_areas.sp``, ss, -40 C. A 1.2 um nfet with drain and
       source reverse-biased at 0.3 V leaks 2.0e-14 A without ad, as, pd and
       ps, and 1.7e-18 A with the areas that Magic extracts. A pass node
       (0.84 um on, 0.84 um off to ground, keeper off, 1.2/0.42 um inverter)
       rests at 0.300 V without areas and at 0.412 V with them.
     - holds
     - Pass nodes at ss -40 C are judged on the extracted cells (the chain
       and restoring-margin rows) or on study netlists that carry the drawn
       areas (``benches/muxfa``). The schematic figures of R2, S1 and S5 were
       taken without areas, so their ss levels and times are pessimistic.

Note that in S1 the driven pin is still at 12 mV when COUT crosses 50 %,
because the driver's nfet is in series with the pass device against the
keeper. At 0.5 V this slows the edge more than twofold, and no table made
from an ideal ramp contains it.

In S2 the CIN source supplies 1.58 fJ of the 6.17 fJ that the edge draws in
total. The node takes 5 fC, and CIN supplies at least 3.16 fC of it, so the
keeper accounts for at most 0.92 fJ of the VPWR share. The rest is
short-circuit current in the restoring inverter during the slow approach.

The kit's own LEF (``sky130_fd_sc_hd__nom.tlef``) agrees with the S4 figure.
Its met1 sidewall ratio starts at 400, with a thickness of 0.35 um.

In S5 the switching point is taken where the inverter's input equals its
output, which gives 0.282 V for the minimum inverter at ss and -40 C. R2
quotes 0.267 V for the same inverter. The DC level of the node rises by
0.7 mV when gmin goes from 1e-15 S to 2e-18 S, by less than 2 uV more at
1e-21 S, and moves by less than 0.1 mV when A is high instead of low.

Review of the first row
-----------------------

This review read the views of the first row as they landed and found faults
that the drawn checks do not see. Each fault was reproduced on the old code
before the repair, by a run (F1, F2, F4, F6, F7) or by reading the file (F3,
F5, F8), and each is now held by what the last column names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - fault
     - repair
     - covered by
   * - F1
     - The A pin of ul12_buf_2 had no track crossing that a met1 router could
       use, because the a_n met1 lay over it. The A pins of ul12_inv_1 and
       ul12_nand2_1 and the B pin of ul12_nand2_1 offered one crossing each.
     - ``ulring/access.py`` counts, for every signal pin, the track crossings
       where an mcon lies on the pin's li1, clear of other mcons by ct.2, and
       where one of its two met1 pads (m1.4 on one axis, its end value on the
       other) lies clear of every other net's met1 by m1.2. The build refuses a
       cell with a pin of fewer than two, naming the pin. ul12_buf_2 is redrawn
       on five sites (see F7): A has track column 0 to itself, and a_n runs on
       met1 from the first stage's drains, one column to the right, below the
       contact row to the output gates' contact. The inputs of ul12_inv_1,
       ul12_nand2_1 and ul12_conb_1 carry li1 along their track column. Every
       signal pin now offers three crossings or more.
     - ``tests/test_access.py``: every cell, met1 at m1.2 accepted and 5 nm
       closer refused, ct.2 likewise, a cell with one usable crossing refused,
       and ``tests/cases/met1_over_pin.py`` (a met1 sheet of a_n over A)
       refused by the build. ``tests/test_lef.py`` applies the same rule to the
       committed abstracts, reading only their pins and obstructions.
   * - F2
     - Magic's ``gds write`` of a .mag view lost the template's implant, lvtn,
       npc and areaid.standardc bands (ul12_inv_1: 1.26 um\ :sup:`2` of nsdm
       against 2.82 um\ :sup:`2` drawn).
     - Every .mag carries GDS_FILE (an absolute path into ``build/gds``),
       GDS_START (the byte after STRNAME) and GDS_END (the byte after ENDSTR)
       beside FIXED_BBOX and the LEF properties. Magic then writes
       2.8152 um\ :sup:`2` of nsdm and psdm, 2.4012 um\ :sup:`2` of lvtn and
       5.6304 um\ :sup:`2` of areaid.standardc, as drawn.
     - ``tests/test_mag.py``: each built view through Magic, from the
       repository root and from another folder, with an XOR of zero area on
       every layer of the layer table, pins and labels; the paint alone with
       GDS_FILE removed on the eight painted layers; a row assembled in Magic;
       offsets one byte off and a missing GDS file, which fail.
   * - F3
     - The LEF tests compared the writer with itself, and the KLayout reading
       test skipped when PDK_ROOT was unset.
     - The sample cell of ``tests/cases`` has a hand-written abstract,
       ``tests/cases/sample_cell.lef``. A missing kit raises an error from
       ``ulring.tech.pdk_root``, which every test and bench uses with the
       default ``/opt/pdk``.
     - ``tests/test_lef.py``: the written abstract equals the hand-written one
       line by line, one changed figure is seen, the sample's pins lie on their
       own nets' shapes and its obstructions cover the shapes of no pin. Across
       the library these two properties are the ``lef`` check of sign-off.
   * - F4
     - The generators repeated rule values and placed pads at literal
       coordinates. With the gate length at 0.18 um four cells failed with
       "the li1 of Y does not cover its pin box", and with contact_y at
       1.91 um four cells broke licon.15.
     - ``ulring.cells.sizes`` takes every drawn size from the rule table, pads
       and straps are placed from the track grid, and the template checks
       itself when it is read: the pin grid against the site, contact_y on a
       track and inside the npc band by licon.15, and the device rows against
       the implant edge (nsd.5a, psd.5a), the n-well (difftap.8, difftap.9)
       and lvtn (lvtn.4b, lvtn.3a). The generators also refuse a shape within
       half its spacing of a cell side and two nets that touch on one layer.
     - ``tests/test_template.py`` (each limit, just past it and at it),
       ``tests/test_generators.py::test_longer_gate_builds_clean_or_names_the_cell``.
       At 0.18 um ul12_inv_1, the tap, fill and diode cells build clean, and
       ul12_nand2_1, ul12_buf_2 and ul12_conb_1 are refused because their
       diffusion comes within 0.135 um of a cell side.
   * - F5
     - The ul12_buf_2 sizing decks measured the fall delay with a 10 ns ramp,
       while the documents stated 1 ns.
     - Both decks ramp in 1 ns and step at 10 ns at most. The 10 us step
       limit of the old decks had made the tt fall delay 6 % long in both, so
       the second estimate agreed with the wrong figure. The figures quoted in
       ``doc/row_cell_sizing.rst`` and ``cells/ul12_buf_2.spice`` are from
       the new decks.
     - ``make sizing``, whose second estimate (``ul12_buf_2_stages.cir``)
       lies within 2 % (tt) and 8 % (ss) of the whole cell.
   * - F6
     - gmin at 1e-15 S set the leakage at ss and -40 C (ul12_inv_1: 393 aW
       and 306 aW against 143 aW and 57.5 aW at 1e-21 S).
     - gmin is 2e-18 S, the largest value of ``make gmin`` within 1 % of the
       floor (see R3).
     - The spec rows ``gmin_floor_a_low`` and ``gmin_floor_a_high`` and the
       fault ``gmin_raised``, which fails both rows.
   * - F7
     - In a ring of extracted cells the fall delay of ul12_buf_2 was 177 ns
       against a rise of 97 ns at tt, and 20.2 us against 10.0 us at ss,
       because its 0.42 um first-stage pfet drives both output fingers.
     - The first-stage pfet is 1.10 um, one finger. The delays in the ring
       then differ by 0.8 % (tt) and 5.0 % (ss) after extraction. The wider
       pfet needs a step in the pfet diffusion, and the cell grows from four
       sites to five.
     - The [[bench]] ``buf2_ring`` with the [[spec]] row
       ``buf2_delay_balance`` (at most 25 %), and the planted fault
       ``buf2_narrow_first_pfet``, which it failed at 77.8 % and 96.7 %. The
       row ``buf2_transition_balance`` was not met with that sizing (106 % and
       148 %). The present sizing (first stage 0.42/1.55 um, output 2 x 0.42 um
       nfet and 2 x 1.20 um pfet) meets both rows, 0.8 % and 10.7 % at tt and
       11.5 % and 11.3 % at ss, and the fault fails the delay row at 83.9 % and
       104.6 % (``doc/row_cell_sizing.rst``).
   * - F8
     - ``.ci/run`` checked ``python3`` for venv while the Makefile could pick
       ``python3.11``, and pytest ran with ``-q``.
     - Both use ``python3`` unless PYTHON names another, and pytest runs with
       ``-v -s``, after the views and extraction that its tests read.
     - ``.ci/run`` and the Makefile.

The three survivors of the mutant draw that lay in the rule checker are now
caught by ``tests/test_rules.py`` (two cuts that meet at one corner point, and
a group whose least and greatest x1 differ) and ``tests/test_geometry.py``
(an intersection given no layer). Taking the least x1 in ``_exact`` never
changes a verdict, because a group of unequal rectangles is refused anyway, so
the test checks the size and box in the report. ``tests/test_antenna.py``
traces the diffusion of every output pin in the built GDS, from its label
through li1 and licon1, and compares it with ANTENNADIFFAREA. The output Y of
ul12_inv_1 is worked by hand: (0.055 + 0.17 + 0.04) um x (1.10 + 0.42) um =
0.4028 um\ :sup:`2`. The wrong-order mutant of ``Row.draw`` that reverses the
list of pieces leaves every written file unchanged, and only
``test_contacted_diffusion_carries_its_contacts_net`` sees it.

Review of the landed library
----------------------------

This review used the library as landed with Yosys and OpenSTA, simulated the
slow ss arcs of ul12_muxfa_1 in decks of their own, and drew 40 mutants of
``ulring`` (seed 20261221). Each fault was reproduced before its repair, and
each is now held by what the last column names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - fault
     - repair
     - covered by
   * - L1
     - The ss tables of ul12_muxfa_1 skipped a real creep. An A to SUM rise
       (0.5 us, B and CIN low, 5 fF) converges to 10.1 ms with a transition
       of 3.9 ms, and the committed table read 6.62 ms and 62 us at 10 us
       and 2 fF, where the sign-off's re-simulation gave 9.33 ms and
       3.16 ms. 35 ss items missed, under one pending row that covered every
       ss item of the cell.
     - The characteriser integrates with gear at abstol 1e-16, whose default
       of 1 pA let Newton stop on femtoampere currents, and breakpoints about
       each input's 50 % point bound the step by 8 % of each arc's delay
       (``doc/characterisation.rst``). The wildcard row is gone.
     - ``make proof`` in ``make test``, which fails naming an arc that moves
       by more than 1 % at half the step, with its tests in
       ``tests/test_proof.py``. ``benches/arcs/settings_study.py`` for the
       settings. The arcs check of ``signoff run`` passes every item of
       ul12_muxfa_1 at both corners.
   * - L2
     - No input had a max_transition, and the grids stopped below the
       library's own pins: COUT's max_capacitance of 20 fF against 23.9 fF
       on CIN, A of ul12_muxfa_1 at 33.7 fF against 20 fF on ul12_inv_1, and
       SUM rising in up to 20.6 us against a top slew of 1.6 us at tt.
       OpenSTA flagged every COUT to CIN connection and extrapolated the
       rising COUT slew to 7951 ns without a message.
     - Every cell has the same six slews and five loads a corner, reaching
       100 us and 45 fF at tt and 32 ms and 45 fF at ss. Every input carries
       max_transition and every output max_capacitance at the grid edges.
       Pin capacitance is taken at the fastest slew, because a slow falling
       input of ul12_muxfa_1 sinks its pass devices' fight current.
       ``python3 -m ulring.chains`` lists every COUT to CIN run longer than
       the 16 stages of the chain benches.
     - ``tests/test_limits.py`` (each limit just past its edge, the largest
       and slowest figure in either cell, the committed files),
       ``tests/test_char_check.py`` (the top entry of every cell's tables at
       both corners in a deck of its own, within 5 %),
       ``tests/test_chains.py`` (runs of 16 and 17, fan-out, loops, a buffer,
       positional and aliased nets, refused netlists) and
       ``tests/test_synth.py`` (mapped 16- and 17-bit adders, and OpenSTA on
       the 16-bit one, which flags no limit at tt and ss and flags a load or
       slew past either).
   * - L3
     - ``verilog/ul12.v`` had no supply ports, while the Liberty has pg_pins
       and the LEF supply pins.
     - Every model has VPWR, VGND, VPB and VNB after its signal pins under
       ``USE_POWER_PINS``, as the kit's models do, and an output is x unless
       VPWR is 1 and VGND is 0.
     - ``tests/test_verilog.py`` simulates every cell in both forms and
       checks the port order against the schematics.
   * - L4
     - A behavioural 16-bit adder mapped to scattered gates, because abc
       never picks a multi-output cell and Yosys's carry unit builds a
       Brent-Kung tree: 109 cells and 1563 um\ :sup:`2` in the review, and
       195 ul12_inv_1 and ul12_nand2_1 (1098 um\ :sup:`2`) with
       ``synth/ul12_synth.ys`` less its map line. A carry on B is about ten
       times slower than one on CIN.
     - ``synth/ul12_fa_map.v`` ripples each addition through $fa cells and
       maps them to ul12_muxfa_1 with the carry on CIN, run by
       ``synth/ul12_synth.ys`` before Yosys's own techmap.
     - ``tests/test_synth.py``: the adder maps to exactly 16 ul12_muxfa_1
       (750.72 um\ :sup:`2`) chained COUT to CIN and equals its source on 205
       vectors; subtraction, signed and constant operands and a 3-bit $fa
       equal theirs.
   * - L5
     - ``tests/test_specify.py`` skipped when iverilog or yosys was missing.
     - The tests that need a tool fail with its name, and ``.ci/run`` checks
       for yosys with the other tools.
     - ``tests/test_specify.py``, ``tests/test_verilog.py``,
       ``tests/test_synth.py``.
   * - L6
     - Six mutants of ``ulring`` changed behaviour and passed pytest: the
       tap's lower nsdm starting at -5 nm, a strap that touches its track
       refused, ``mag.text`` without a layer table, ``Cell.bounds`` (called
       by nothing), the internal energy adding the leakage, and
       ``liberty.areas`` reading the wrong group.
     - ``Cell.bounds`` is removed. The others are caught as the last column
       says, each case run on a copy with its mutant, where it fails.
     - ``tests/test_template.py`` (no implant or lvtn shape outside any
       cell's box, and every n-well the template's rectangle),
       ``tests/test_generators.py`` (a strap at its track's edge and 5 nm
       short on either side), ``tests/test_mag.py``,
       ``tests/test_char.py::test_energy_takes_leakage_off_by_hand`` and
       ``tests/test_liberty_read.py``.
   * - L7
     - One ul12_conb_1 from ``synth/ul12_synth.ys`` fed eleven adder inputs
       of ``add_const``, whose keepers held it near a third of VDD, giving
       wrong sums at tt and ss.
     - Every tied pin gets its own tie.
     - ``synth_adds_fast_tt``, ``synth_adds_slow_tt``, ``synth_adds_fast_ss``,
       ``synth_adds_slow_ss``, fault ``shared_tie``.

The energy case compares with ``abs=0``, because pytest.approx keeps an
absolute tolerance of 1e-12 unless told otherwise, which no femtojoule or
attowatt figure can fail. Three older tests had the same blind spot
(``tests/test_gmin.py``, ``tests/test_sizing.py``, ``tests/test_gds.py``)
and now compare in the same way.

Review of the bench standard
----------------------------

This review reran the sign-off's chain deck alone with only its step or its
options changed, ran the chain and ring decks on the schematics, and reran
the arcs check's decks with only the abstol changed. Each row is now held by
what the last column names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - fault
     - repair
     - covered by
   * - U1
     - With gear at ss alone, the tt chain figures failed a 1 % half-step
       proof: on the schematics a ul12_buf_2 fall read 10.59, 10.54 and
       10.78 us at 384, 192 and 96 ns (trapezoidal, default abstol), and the
       extracted deck moved 1.6 % from 384 to 154 ns. A deck serves both
       corners and cannot carry an option line for ss alone.
     - Every judged deck integrates with gear, reltol 1e-3, trtol 0.15 and
       abstol 1e-16 at both corners from one option line of its own
       (``BENCH_OPTIONS`` in ``ulring/stimulus.py``).
     - ``tests/test_bench_standard.py`` (the line in every deck) and
       ``make bench-proof``, which ``make test`` runs before the sign-off
       (``doc/benches.rst``).
   * - U2
     - A step tied to the fastest figure of the ss comparison arcs (5.97 us
       to 9.76 ms in one 0.3 s window) would need about 500,000 time points.
     - The step is bounded near each input edge by breakpoints that grow by
       8 % of their distance from the edge, as the characteriser places
       them, and elsewhere by a stated share of the window. The bench proof
       has its own line in the stage times.
     - ``tests/test_stimulus.py`` (the grid's points and their spacing at
       both scales, and its refusals) and ``make bench-proof``.
   * - B1
     - The sign-off's chain bench was not converged at ss. chain_a0 rerun at
       its own 65.536 ms phase read a rising carry of 19.42 ms behind
       ul12_nand2_1 as signed off, 22.50 ms at a tenth of the step and
       21.54 ms with gear and abstol 1e-16 at the signed-off step. The window
       search quadrupled the window, and with it the step, until stage 16
       settled.
     - The chain decks find the window at loose settings and then run it at
       the deck's own settings with breakpoints after both launch edges, so
       the step near an edge no longer grows with the window. The rising
       carry now reads 22.52 ms behind ul12_nand2_1 with A low and moves
       0.005 % at half the step (make bench-proof on 83061a8). The
       comparison bench's chain, whose rising carry read 6.9 ms against
       19.4 ms, now agrees with chain_a0 within 0.05 % when both are read at
       the same level, and the former gap is reproduced by the former
       settings alone.
     - ``make bench-proof`` (chain_a0 and chain_a1 at tt and ss),
       ``tests/test_chain.py`` (the committed decks equal their generator)
       and ``benches/compare/reconcile.py`` with
       ``tests/test_reconcile.py`` (``doc/compare_fa.rst``).
   * - B2
     - The six 'tool:' rows of the arcs check named the step as the cause.
       The check writes its own option line after the project's, with an
       abstol near 1e-14 A, and on its own decks at its own 5.34 ms step that
       abstol alone set to 1e-16 brings each item within 0.7 % of its table.
     - The rows name both causes with ``benches/arcs/step_study.py
       --abstol 1e-16`` reruns of the check's decks, and are keyed to their
       arcs with the bend open (``bend*``).
     - ``signoff/pending``, ``doc/characterisation.rst`` (Checks),
       ``tests/test_step_study_abstol.py`` (the deck rewriting) and
       ``tests/test_char_check.py::test_entry_the_arcs_check_steps_over``.
