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
     - Not built yet: the chain [[bench]] and its [[spec]] rows of the MUXFA
       issue.
   * - R2
     - A rising data input of a minimum multiplexer at ss and -40 C leaves the
       pass node near 0.2 V, below the restoring inverter's switching point,
       for milliseconds.
     - high
     - In the loaded cascade at ss and -40 C the delivered level must clear the
       switching point by 30 mV, with the inverter skewed towards its nfet.
       Pass width and skew are chosen together with R1.
     - Not built yet: the rising-restore and chain benches of the MUXFA issue,
       tt and ss (see S5 for the margin row).
   * - R3
     - The default gmin of 1e-12 S holds a slow pass node near 0.2 V at ss and
       -40 C, and its current (2.8 pA against 3.6 fA) outweighs the switching
       energy over a long window. Even 1e-15 S sets the leakage of the
       extracted ul12_inv_1 at ss and -40 C.
     - high
     - gmin is 2e-18 S, stated once in the [spice] options of
       ``signoff/ul12.toml``. It is the largest value of ``make gmin`` at which
       the leakage of ul12_inv_1 lies within 1 % of its value at 1e-21 S, for
       A low and A high at tt and ss. The sizing and review benches read it
       from there, and so will the characteriser.
     - The [[bench]] ``gmin_floor`` (``benches/gmin/floor.sp``) with the
       [[spec]] rows ``gmin_floor_a_low`` and ``gmin_floor_a_high``, at most
       1 % at tt and ss, and the planted fault ``gmin_raised``, which puts
       gmin back to 1e-15 S and fails both rows. ``make gmin`` gives, at ss
       and -40 C, 390.3 aW (A low) and 304.7 aW (A high) at 1e-15 S,
       140.8 aW and 55.2 aW at 2e-18 S, and 140.3 aW and 54.7 aW at 1e-21 S.
       Not built yet: the characteriser's test that it uses those options.
   * - R4
     - Windows scaled from the inverter ring (106 times slower at ss and
       -40 C) end before pass-gate outputs cross 50 %, which slow by 630 to
       760 times.
     - medium
     - Every arc takes its window from its own run, doubled until the output
       settles, up to a fixed count, after which the arc fails.
     - Not built yet: a characteriser test with a case just past the window.
   * - R5
     - A 7 x 7 grid at two corners needs 17,248 measurements, and one
       transient of the 434-device probe at ss costs about 45 minutes against
       10 minutes for all characterisation.
     - high
     - One shared vector timeline, adaptive steps between breakpoints, a grid
       chosen per corner, and a benchmark of the time per corner with its
       count of transients and time points.
     - Not built yet: the characterisation benchmark.
   * - R6
     - The planted faults patch generator code, but without a rebuild LVS
       reads the old GDS and passes. Only ``make`` rebuilt views, at about
       50 minutes a fault.
     - medium
     - ``make views`` runs the generators alone and is the build of each
       fault.
     - ``make views``. Not built yet: the [[fault]] entries of
       the MUXFA and ERMUX issues.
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
     - Stage times measured by ``CI=true bash .ci/run`` on this machine, with
       every stage under its budget (set-up 17 s, pytest 21 s, views 11 s,
       extraction 2 s, sign-off 25 s on 8 cores; 77 s in all on 2 cores).
       Characterisation and the block are not built yet.

The ``gmin_floor`` bench and ``make gmin`` hold VPWR at 0 V and VGND at
-0.5 V. With VPWR at 0.5 V the supply current of ul12_inv_1 was seen to move
in steps of about 5e-18 A (2.6 aW) from one gmin to the next, which is 5 % of
the A-high leakage at ss. The cause of these steps was not traced. With the
supply shifted down, the current at the ground pins agrees with the supply
current to eight digits.

Second review
-------------

These cases were raised by reading the plan, with nothing simulated. Each one
was then run as the shortest deck that decides it: one block, one corner,
schematic level, hand-written netlists in ``benches/review``. Every deck runs
with the [spice] options of ``signoff/ul12.toml`` (gmin = 2e-18 S), which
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
       Not built yet: the driven channel inputs of the characterisation issue
       and the chain [[bench]] of the MUXFA issue.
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
       to exceed the switching point by at least 30 mV, at tt and ss. Not
       built yet: the rising-restore bench of the MUXFA issue and that row.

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
