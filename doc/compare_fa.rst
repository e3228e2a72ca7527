Comparison with sky130_fd_sc_hd__fa_1
=====================================

Every ul12 adder is compared with the kit's own full adder,
sky130_fd_sc_hd__fa_1, at the same 0.5 V supply, in the same ngspice decks,
at tt 25 C and ss -40 C, with the ``[spice]`` options of
``signoff/ul12.toml`` (gmin 2e-18 S, chgtol 1e-20 C). The ul12 adder is the
netlist that ``signoff extract`` writes from its layout. The kit's cell runs
twice:

* extracted by ``signoff extract`` from the kit's layout, which is the
  like-for-like reference and the objective's pass mark;
* as the kit's own SPICE netlist, shown as context. It carries no junction
  areas and is about twice as fast as the extracted cell at tt.

The kit's cell is built from nfet_01v8 and pfet_01v8_hvt, and ul12_muxfa_1
from nfet_01v8_lvt and pfet_01v8. At ss and -40 C the hvt pfet carries about
200 times less current than pfet_01v8 (design review R9), which shows in the
ms-long rising edges of the kit's inverters in the tables below. The comparison with ul12_fa_1, the same
mirror topology on ul12's devices, waits for that cell (release 0.2).

Running the bench
-----------------

``make compare`` extracts the kit's fa_1, inv_1, nand2_1 and buf_2 into
``build/compare/extracted`` with ``signoff extract``, copies their netlists
from the kit's ``sky130_fd_sc_hd.spice`` into ``build/compare/netlist``, and
runs every part below for each adder that ``benches/compare/compare.py run
--adders`` names (ul12_muxfa_1 when none is named) beside both forms of the
kit's cell. Each ngspice run has its own folder under ``build/compare/runs``
and one thread. The run writes ``benches/compare/results.txt``, with every
figure, the command and the commit, and the tables of this page
(``doc/compare_fa_tables.rst``).

.. list-table::
   :header-rows: 1

   * - part
     - circuit
     - figures
   * - arcs
     - each input driven by a cell of the adder's own library, from an ideal
       ramp, at each of the four states of the other two inputs, rising and
       then falling, 5 fF on SUM and on COUT; every SUM case again with COUT
       open
     - 50 % delay and 20 to 80 % transition of every arc at its slowest side
       state, and the transition at each input pin
   * - chain
     - 16 adders, COUT to CIN, with A = 0 and B = 1 and then A = 1 and B = 0,
       each SUM into an inverter of the same library, launched by an
       inverter, a nand2 and a buf_2 of that library
     - arrival at stages 1, 2, 4, 8, 12 and 16 from the launch input's 50 %
       point for a rising and a falling carry, and the adders' supply energy
       per stage per carry edge
   * - addition
     - 64 random vectors (Python ``random``, seed 15) through the input
       drivers, adder and drivers on supplies of their own, 5 fF on SUM and
       COUT
     - the adder's supply energy per vector and, apart, the drivers'
   * - leakage
     - the adder alone with its inputs on the rails, one run per input state
     - supply leakage at the operating point

The input driver of each pin is the smallest cell of the library whose
largest characterised load covers the pin's largest capacitance at both
corners. ul12_inv_1 reaches 45 fF and the largest pin of ul12_muxfa_1 is A
at 32.1 fF (tt Liberty, falling), so ul12_inv_1 drives all three pins.
sky130_fd_sc_hd__inv_1 drives the kit's pins (at most 6.9 fF against its
181 fF, from the kit's typical 1.8 V Liberty file, as the kit has none at
0.5 V). The ideal ramp into each driver lasts 0.5 ns at tt and 10 ns at ss,
and every run checks that it is at most a tenth of the driver's own delay in
that case. The shortest driver delays were 9.99 ns at tt and 474 ns at ss.

Each phase of a run has a fixed length: 200 us for arcs and additions and
500 us for chains at tt, 100 ms and 2 s at ss. Every output and every chain
node must sit within 2 % of its rail at the end of each phase, including the
first, so each edge starts from a settled state. A run that misses this
fails. No phase is stretched.

Energies are taken from each supply's current by the trapezoid rule on
ngspice's own time points, less the static draw, which is the mean current
over the last fifth of the window. Trapezoidal integration leaves the supply
current flipping sign from step to step by up to 0.56 nA on a quiet node, so
a current read between time points is never used. A leakage whose operating
point comes from ngspice's transient search is shown as not settled.

The last run of ``make compare`` took 567 s on 8 cores
(``benches/compare/compare.py run --jobs 8`` on commit 8cc0811, the run of
the tables below). Summed over runs, ngspice took 1366 s at tt and 2144 s at
ss, most of it in the chains (988 s and 1776 s). The ul12_muxfa_1 chains at
ss were the longest runs, 406 s each.

Results
-------

The tables come from the run named above. Ratios are the ul12 cell over the
kit's extracted cell, so a ratio above 1 is slower or larger. Each arc names
its output edge and the side state at which it is slowest.

.. include:: compare_fa_tables.rst

At tt, ul12_muxfa_1 misses the objective. Its A and B arcs to SUM are 2.1 to
2.9 times the kit's extracted cell, and B to COUT 2.2 and 3.3 times, while
its CIN arcs and A to COUT are faster (0.016 to 0.81 times). Its slowest arc
is A rising to SUM rising (21.4 us), whose output takes about 10 us from 20
to 80 %. Each addition draws 4.6 times the kit's
energy from the adder's own supply and 2.2 times from its drivers, and the
cell leaks about 370 times as much (mean of the eight states), in 2.34 times
the area. A 16-stage carry
arrives at the same time as the kit's when it rises (0.975 times) and 7.5
times sooner when it falls.

At ss, every arc of ul12_muxfa_1 is faster than the kit's extracted cell
(0.0003 to 0.68 times), while the energy per addition stays at 4.5 times.

The kit's extracted cell leaks 0.028 to 0.035 fW at ss, and three of its
eight states reach their operating point only through the transient search.
0.03 fW at 0.5 V is 60 aA, the current of 60 gmin conductances of 2e-18 S at
0.5 V, and a run at 2e-21 S finds no operating point at all, so these figures
are not resolved. The kit's netlist leaks 43
to 50 fW at ss and 65 to 77 fW at tt, far more than the extracted cell and
almost independent of temperature; this is not explained yet.

Chains
------

A chain of pass-gate carries behaves as one RC line from its launch cell, so
no per-stage figure is a property of the cell. The falling carry of
ul12_muxfa_1 grows about with the square of the stage count from stage 4 on
(0.93 us at stage 4, 3.0 us at stage 8 and 13.1 us at stage 16 at tt,
inverter launch), and its
arrival at stage 16 moves with the launch cell from 13.1 us (inverter) to
18 us (buf_2) and 25 us (nand2). The kit's static carry grows linearly, about
6.2 us a stage falling at tt.

The ss chain rows of the tables were taken with the former deck settings
and do not hold. With them the rising carry of ul12_muxfa_1 seemed not to
ripple (behind ul12_nand2_1 with A = 0, stage 8 crossed 50 % at 6.86 ms and
stage 4 at 7.21 ms), and its arrival at stage 16 ranged from 6.9 to 18 ms. The
same deck at the bench settings of ``doc/benches.rst`` ripples in order
(5.46 ms at stage 1, 15.5 ms at stage 8 and 22.2 ms at stage 16 behind
ul12_nand2_1), and all three launches reach stage 16 at 22.1 to 22.2 ms
(``benches/compare/reconcile.py run cmp_three`` on commit a452550). ``make
compare`` has not been run again with these settings, so the tables still
hold the former ss chain figures, and the STA ratios at ss below rest on them.

Effects that no per-stage table shows
-------------------------------------

OpenSTA on the project's Liberty files times the same chain, built as a
netlist of the same cells (``benches/compare/sta.py``: ul12_inv_1 launch,
16 ul12_muxfa_1 and a ul12_inv_1 on each SUM, with A and B set by case
analysis and the bench's ramp as the input transition). Its stage 16 arrival
is 0.55 and 0.56 times the bench's for a rising carry and 0.17 times for a
falling one at tt, and 1.2 to 2.1 times and 0.29 times at ss. Liberty times
each adder alone from an ideal ramp, and a chain of pass devices behaves as
one RC line, so you must time such chains with the chain benches and not
with STA alone (``python3 -m ulring.chains`` lists them).

SUM of ul12_muxfa_1 is slowed by the load on COUT. A rising to SUM takes
15.9 us with COUT open and 21.4 us with 5 fF on COUT at tt (1.34 times), and
8.8 and 9.8 ms at ss (1.11 times). The kit's SUM moves by 2.1 % at most.
The characteriser loads only the output that it times, so a design that loads
COUT of ul12_muxfa_1 sees SUM slower than its Liberty tables.

Sign-off
--------

The sign-off runs the arcs and the additions of ul12_muxfa_1 and the kit's
extracted cell as four benches of ``signoff/ul12.toml``
(``compare_arcs_tt``, ``compare_add_tt``, ``compare_arcs_ss`` and
``compare_add_ss``), with decks that ``benches/compare/compare.py write``
generates and a post script that prints each arc's ratio and the energy
ratio. The rows ``muxfa_arcs_against_kit`` (largest arc ratio at most 1) and
``muxfa_energy_against_kit`` (energy ratio at most 1) hold the objective at
tt, and both stand in ``signoff/pending`` with their measured figures. The
ss rows are stretch rows, printed and gating nothing, because the objective
names tt alone. The chains and the leakage run only in ``make compare``,
because an ss chain deck runs three 2 s phases.

The four decks integrate with the bench settings of ``doc/benches.rst``, with
breakpoints after every input edge. The figures below come from the
full-step runs of ``make bench-proof`` on commit 83061a8, where each moved
by 0.06 % or less at half the step, and the former ones from ``signoff run``
on commit c31db3c, when the decks integrated trapezoidally with ngspice's
default abstol.

.. list-table::
   :header-rows: 1

   * - figure
     - now
     - former
   * - worst arc ratio, tt (B rise to COUT)
     - 3.333 (14.81 us)
     - 3.311 (14.8 us)
   * - energy per addition, tt
     - 7.779 against 1.477 fJ, 5.268
     - 6.93 against 1.48 fJ, 4.687
   * - worst arc ratio, ss (B rise to COUT)
     - 0.689 (6.420 ms)
     - 0.683
   * - energy per addition, ss
     - 6.902 against 1.539 fJ, 4.486
     - 4.432
   * - A rise to SUM, the slowest arc, tt and ss
     - 21.42 us and 10.16 ms
     -

The energy of ul12_muxfa_1 per addition at tt rose by 12 %, to near the
7.90 fJ of the review's bench, while the kit's did not move. The tables of
the Results section and ``benches/compare/results.txt`` come from ``make
compare`` on commit 8cc0811 with the former settings and have not been run
again, so their energies are the former ones.

Checks of the bench
-------------------

``tests/test_compare_sim.py`` checks the bench against a second simulation
and a hand calculation. A rising to SUM of ul12_muxfa_1 with COUT open,
behind ul12_inv_1, takes 15.9 us with a 235 ns transition at A, and the tt
Liberty table gives 20.0 us at that slew and 5 fF (within the test's 30 %).
The table is not monotonic in slew (21.5 us at 100 ns and 17.2 us at 700 ns
at 6 fF), so its linear interpolation is coarse there. The output transition
tells the edges apart: 9.95 us in the bench against 9.91 us for the rising
table and 0.14 us for the falling one. ul12_inv_1 charging 1 pF draws
250.5 fJ from its supply on a rising output against C V^2 = 250 fJ, and
0.02 fJ on a falling one. The leakage of ul12_muxfa_1 with A, B and CIN at
1, 1 and 0 is 9434 fW in the bench and in the characteriser's
``leakage_power`` for that state. ``tests/test_compare.py`` covers the
measurements and the deck writer without a simulator.

The chains were compared with the sign-off bench ``chain_a0`` (A = 0, SUM
open) on commit a452550, both decks at the bench settings and read from the
same stage 16 waveform (``benches/compare/reconcile.py``, which writes
variants of both decks from their writers into ``build/reconcile`` and runs
each alone). Behind ul12_nand2_1 at ss, the rising carry of this page's chain
crosses 50 % at 22.20 ms and 90 % at 22.51 ms, against 22.21 and 22.52 ms in
``chain_a0``. The falling carry reaches 10 % at 961 us against 954 us, and the
inverter on every SUM accounts for that difference (953 us with SUM open,
961 us with an inverter on every SUM of ``chain_a0``). Neither the SUM load,
nor whether CIN starts high or low, nor a 1 ns launch edge, nor a 65.5 ms
phase moves the rising carry by more than 0.05 %. The former 6.9 against
19.4 ms came from the former integration (trapezoidal, trtol 7, abstol
1e-12, no breakpoints), which still gives exactly those figures from the same
decks. Of that error, trtol 7 alone costs 6.9 % and abstol 1e-12 alone 4.4 %
from the present settings, and the error grew with what shared the time
steps: the nand2 chain alone read 17.0 ms and beside two other chains 6.9 ms.

Limitations
-----------

* The kit's drivers are chosen from its 1.8 V Liberty file, as the kit has
  none at 0.5 V.
* The objective rows compare with the kit's extracted cell alone. The
  comparison with ul12_fa_1, which would separate topology from device type,
  waits for that cell.
* Supplies are ideal, and no wiring joins the cells of a chain.
* Only tt 25 C and ss -40 C at 0.5 V are run.
