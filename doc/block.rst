The routed block ul12_demo
==========================

ul12_demo places and routes every row cell of ul12 on ul12site with
OpenROAD, so that you can see the library abut, tap, fill and route in a real
block before you use it in your own. Its structural Verilog,
``block/ul12_demo.v``, is written by hand.

.. list-table::
   :header-rows: 1

   * - part
     - cells
     - ports
   * - 4-bit ripple-carry adder, COUT to CIN
     - 4 ul12_muxfa_1
     - ``a[3:0]``, ``b[3:0]``, ``cin`` in, ``sum[3:0]``, ``cout`` out
   * - operand and carry-in buffers
     - 9 ul12_buf_2
     - ahead of every A, B and the first CIN
   * - enabled inverter chain, ``dout = ~(en & din)``
     - ul12_nand2_1, 4 ul12_inv_1, ul12_diode_1 on ``en``
     - ``en``, ``din`` in, ``dout`` out
   * - ties
     - ul12_conb_1
     - ``hi``, ``lo`` out
   * - well taps and fill
     - 9 ul12_tap_1, 121 ul12_fill_1 and ul12_fill_2
     - none

Flow
----

``make block`` runs the flow in about 10 seconds on 8 cores (8 to 9 s in
``make block`` runs on this page's commit, 25 s while other simulations shared
the cores) against a budget of 5 minutes. It takes these steps:

1. ``python -m ulring.block settings`` writes ``build/block/settings.tcl``
   with the site, the tap distance and the rail width from
   ``tech/ul12_template.toml``, and the paths of the kit's technology LEF
   (``sky130_fd_sc_hd__nom.tlef``), ``lef/``, the typical Liberty file and
   the kit's typical OpenRCX rules. It stops if any of them, or the GDS of any
   library cell, is missing.
2. ``block/flow.tcl`` (``openroad -exit -no_init``) checks that every cell
   has its GDS and a LEF macro, and stops naming the first one that does
   not. It then builds four rows of 100 sites (core 46.0 x 16.32 um, die 55.2
   x 24.48 um, 41 % of the core in logic cells), places ul12_tap_1 every
   14 um in alternating rows (the template's ``tapcell_distance``, so that
   every diffusion lies within the 15 um of LU.2 and LU.3), puts the pins on
   met2 and met3, and joins VPB to VPWR and VNB to VGND. The supply grid is
   the met1 rails along the rows, 0.48 um as in the cells, and 1.6 um met4
   straps every 13.8 um, which are also the block's supply pins. Global
   placement at a density of 0.5, detailed placement and
   ``filler_placement`` with ul12_fill_2 and ul12_fill_1 follow, then global
   and detailed routing on met1 to met4. The flow stops unless the detailed
   router ends with no violation and ``check_antennas`` finds none, with the
   antenna rules of the kit's technology LEF and the cells' antenna figures. It writes ``ul12_demo.odb``, ``.def``,
   ``.nl.v`` and ``.spef`` into ``build/block``.
3. ``block/merge_gds.py`` reads the DEF with KLayout, maps each LEF layer to
   the kit's GDS numbers from ``tech/sky130_layers.toml``, puts each cell's
   own structure from ``build/gds`` in place of its macro, and writes
   ``build/block/ul12_demo.gds``. KLayout puts a pin's label at the centre of
   the pin, which lies on an odd nanometre for the met2 pins on the die's
   top edge, off the kit's 5 nm grid, and Magic then rescaled its units on
   reading the GDS. The script therefore moves each label onto the 5 nm grid
   inside its pin.
4. ``block/extract.tcl`` (Magic) writes the flat transistor netlist
   ``build/block/ul12_demo.spice`` with wiring capacitance, with Magic's
   default extraction steps. With ``extract no all`` followed by ``extract
   do capacitance`` and ``extract do coupling``, the capacitance between h
   and h_n of one adder came out 46.7 fF against 0.60 fF in the cell's own
   extraction. ``python -m ulring.block netlist`` then writes
   ``ul12_demo_routed.spice`` from
   the SPEF: the library's cells by name, in the port order of their
   schematics, with the wiring's resistors and capacitors. Each coupling
   capacitor is written once, although both of its nets list it.

On commit 44d2e9e the detailed router used met1 (146 um) and met2 (236 um)
with 109 vias. The DEF was the same with one thread and with eight (compared
on commit 3b61c93).

Sign-off
--------

``[routed]`` in ``signoff/ul12.toml`` names ``build/block/ul12_demo.odb``
and ``ul12_demo.gds``. The ``routed`` check finds every row cell placed as it
is now drawn, and the GDS clean in Magic's and KLayout's DRC and equal to the
database in LVS (145 devices after parallel fingers are merged, in
``signoff run signoff/ul12.toml`` on commit 44d2e9e). It does
not check the block's timing, antennas or density. The flow's own
``check_antennas`` found no violation, and the block's timing and density
are not checked.

Addition after routing
----------------------

Bench ``block_add4`` shows that the routed block adds, not only that it is
clean. It applies four phases to the block's ports from ideal sources, each
held long enough for every output to settle, and loads every output with
5 fF.

.. list-table::
   :header-rows: 1

   * - phase
     - a
     - b
     - cin
     - din
     - sum, cout
     - what it shows
   * - 0
     - 1111
     - 0000
     - 0
     - 0
     - 1111, 0
     - the starting state
   * - 1
     - 1111
     - 0000
     - 1
     - 1
     - 0000, 1
     - a rising carry from CIN through all four adders
   * - 2
     - 1111
     - 0000
     - 0
     - 0
     - 1111, 0
     - a falling carry through all four
   * - 3
     - 1111
     - 0001
     - 0
     - 1
     - 0000, 1
     - a carry generated by B of the first adder

``en`` is held high, so ``dout`` follows ``~din``, and ``hi`` and ``lo``
are checked in every phase. The bench's figure ``adds`` is 1 when every
output lies within 10 % of the supply of its rail at the end of every phase,
and rows ``block_adds_tt`` and ``block_adds_ss`` hold it at 1. The phases
are 200 us at tt and 60 ms at ss, so each corner has its own deck,
``benches/block/add4_tt.sp`` and ``add4_ss.sp``. Both are generated by
``benches/block/add4.py --write``, which is also the post script that judges
each run from its log.

The decks include ``build/block/ul12_demo_routed.spice``, so the sign-off
supplies the cells as ``signoff extract`` extracts them, and the wiring is
OpenRCX's with the kit's typical rules at both corners. The supply grid is
ideal. At both corners ngspice finds the first operating point only by its
transient fallback, which is why phase 0 is judged as well.

The carry delays are 50 % of the input port to 50 % of the output. They
include the ul12_buf_2 on ``cin`` or ``b[0]``.

.. list-table::
   :header-rows: 1

   * - delay
     - tt 25 C
     - ss -40 C
     - tt, former
     - ss, former
   * - ``cin`` rise to ``cout`` rise
     - 12.60 us
     - 4.824 ms
     - 12.60 us
     - 4.81 ms
   * - ``cin`` rise to ``sum[3]`` fall
     - 14.49 us
     - 5.285 ms
     - 14.48 us
     - 5.27 ms
   * - ``cin`` fall to ``cout`` fall
     - 1.745 us
     - 177.5 us
     - 1.741 us
     - 178 us
   * - ``cin`` fall to ``sum[3]`` rise
     - 8.435 us
     - 4.025 ms
     - 8.42 us
     - 4.00 ms
   * - ``b[0]`` rise to ``cout`` rise
     - 13.99 us
     - 5.120 ms
     - 13.99 us
     - 5.10 ms

The decks integrate with the bench settings of ``doc/benches.rst``, with
breakpoints after the three phases whose inputs change and a largest step of
1/2000 of a phase elsewhere (100 ns at tt, 30 us at ss). The first two
columns come from the full-step runs of ``make bench-proof`` on commit
83061a8, where no delay moved by more than 0.041 % at half the step. The
former columns are from ``signoff run signoff/ul12.toml`` on commit 44d2e9e,
when the decks integrated trapezoidally at the same largest step with no
breakpoints. The falling carry is about 7 times (tt) and 27 times (ss)
faster than the rising one, because the pass devices are nfets and a rising
carry is restored only by the keepers.

``tests/test_block_extraction.py`` runs the tt deck on Magic's flat
extraction of the same GDS as a second netlist. Its delays are 4 to 8 %
longer than those of the bench's netlist (13.58, 15.55, 1.857, 8.79 and
14.94 us in the order of the table), and the test fails beyond 10 %.

Running it
----------

``make block`` builds the block after ``make views``, and ``make test`` and
``make signoff`` run it before the sign-off. To change the block, edit
``block/ul12_demo.v``, and if its ports change, the port list in
``benches/block/add4.py`` and the decks (``python3 benches/block/add4.py
--write``). ``make block`` checks that the routed netlist's ports are the
decks'.
