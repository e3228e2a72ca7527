Bench settings and the half-step proof
======================================

Every bench whose figures a [[spec]] row of ``signoff/ul12.toml`` judges
integrates as the characteriser does. Each deck carries one option line of
its own, which the sign-off keeps after the line that it writes from the
[spice] section:

.. code-block:: spice

   .option method=gear reltol=1e-3 trtol=0.15 abstol=1e-16

The line is ``BENCH_OPTIONS`` in ``ulring/stimulus.py``, and
``tests/test_bench_standard.py`` checks that every deck of the configuration
carries it. The [spice] section (gmin 2e-18 S, chgtol 1e-20 C) stays as it
is. Gear holds the creep of a restored node that trapezoidal integration
steps over, trtol 0.15 makes ngspice's own step control tight enough that the
figure no longer depends on the largest step, and abstol 1e-16 A lets Newton
resolve the femtoampere currents that charge a pass node at ss -40 C. The
same line serves both corners, because the sign-off gives a deck no corner
name. In a trial on ``chain_a0`` at ss, run alone at its 65.536 ms phase,
gear and abstol 1e-16 with ngspice's default trtol read the rising carry
behind ul12_nand2_1 as 21.54 ms at the former step and 22.08 ms at half of
it, while with trtol 0.15 they read 22.498 and 22.500 ms.

Time step
---------

A deck declares ``.param step_scale=1`` and scales two things by it.

* After each input edge, a PWL source whose value is always 0 V is loaded in
  ``.control`` with breakpoints (``step_grid`` in ``ulring/stimulus.py``).
  The nearest lies two input ramps after the edge and each further one at
  most 8 % of its distance from the edge beyond the last, up to the next
  edge. ngspice cuts its step to a tenth of the next interval at every
  breakpoint, so no step near a crossing spans more than 8 % of that
  crossing's own delay, whatever the length of the window. The characteriser
  places its breakpoints in the same way.
* Elsewhere the largest step is a stated share of the window.

.. list-table::
   :header-rows: 1

   * - bench
     - input edges with breakpoints
     - largest step
   * - ``chain_a0``, ``chain_a1``
     - both launch edges
     - 1/500 of the window
   * - ``buf2_ring``
     - none, the ring runs free
     - 1/20000 of the window
   * - ``block_add4_tt``, ``block_add4_ss``
     - every phase whose inputs change
     - 1/2000 of a phase
   * - ``compare_arcs_tt``, ``compare_arcs_ss``
     - both edges of every input
     - 1/2000 of a phase
   * - ``compare_add_tt``, ``compare_add_ss``
     - every vector that changes an input
     - 1/400 of a phase
   * - ``synth_add_fast_tt``, ``synth_add_slow_tt``, ``synth_add_fast_ss``,
       ``synth_add_slow_ss``
     - the start of the supply ramp, the end of a slow one and every operand
       change
     - 1/200 of a phase
   * - ``restore``
     - DC sweep
     - 0.1 mV sweep step
   * - ``gmin_floor``
     - operating points only
     - none

The ring's window is doubled until X5 has risen five times, so it ends within
about ten periods, and a 20000th of it is at most an 80th of one stage's
delay. The restore bench is a command, which reads the scale from
``SIGNOFF_STEP_SCALE`` and halves its sweep step with it. The gmin bench has
no time step, and only the abstol of its option line bears on an operating
point. Its figures did not move with it.

The chain decks still find their window by a search, because the chain
settles about 300 times slower at ss -40 C than at tt. Each try runs at
ngspice's default trtol and abstol with no breakpoints, and makes the phases
four times longer until stage 16 of every chain settles. The same phases are
then run again with the deck's own settings and the breakpoints, and that run
gives the figures. If it has not settled, the search goes on. In a trial at
ss on a shared machine, a search at the full settings had not ended after
733 s, while one run of them at the final phases took at most 355 s.

Proof
-----

``make bench-proof`` (``python -m ulring.bench_proof``) runs every bench of
``benches/proof.toml`` through ``signoff sim`` at ``step_scale=1`` and at
``step_scale=0.5``, one call for each bench and corner, two cores a call. It
reads each listed figure from the run's own logs (``post.log``, then
``command.log``, then ``run.log``), because ``signoff sim`` shortens long
lines. It fails, naming the figure, where one moves by more than 1 % of its
value at half the step, where a 0/1 figure changes, and where a run gives no
value or one that it cannot read. ``make test`` runs it before the sign-off.
The list holds every bench that a [[spec]] row judges except
``gmin_floor``, which has no time step.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - figures
   * - ``chain_a0``, ``chain_a1``
     - tt, ss
     - stage 16 settling for both launches and edges
   * - ``buf2_ring``
     - tt, ss
     - delay and transition of X5, rise and fall, and their mismatch
   * - ``restore``
     - tt, ss
     - the three margins
   * - ``block_add4_tt``, ``block_add4_ss``
     - own corner
     - the five carry delays, and ``adds`` unchanged
   * - ``compare_arcs_tt``, ``compare_arcs_ss``
     - own corner
     - worst ratio against the kit's fa_1, A rise to SUM, B rise to COUT
   * - ``compare_add_tt``, ``compare_add_ss``
     - own corner
     - energy per addition of both cells and their ratio
   * - ``synth_add_fast_tt``, ``synth_add_slow_tt``, ``synth_add_fast_ss``,
       ``synth_add_slow_ss``
     - own corner
     - ``adds`` unchanged

The table gives the largest move of each bench and corner in ``make
bench-proof`` of the clean-clone CI run on commit 5945fb9
(``build/bench_proof/moves.csv``). Every listed figure moved by 0.24 % or less
except one. The delay mismatch of ul12_buf_2 in its ring at tt moved 3.4 % of
itself (0.775 against 0.749 %), because it is the difference of two delays
0.8 % apart, of which the rise moved 0.026 % and the fall 0.0001 %. It stands
in ``signoff/pending`` as ``proof:buf2_ring:tt:td_mismatch_pct``, and the
proof reports such listed misses without failing, and fails where a listed
figure no longer misses.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - largest move
     - figure, full step / half step
   * - ``compare_arcs_tt``
     - tt
     - 0.011 %
     - worst ratio, 3.3331 / 3.3335
   * - ``compare_arcs_ss``
     - ss
     - 0.057 %
     - B rise to COUT, 6420.4 / 6424.1 us
   * - ``chain_a0``
     - tt
     - 0.007 %
     - nand fall, 25.217 / 25.219 us
   * - ``chain_a0``
     - ss
     - 0.011 %
     - buf fall, 1419.0 / 1419.1 us
   * - ``chain_a1``
     - tt
     - 0.002 %
     - buf rise, 61.006 / 61.007 us
   * - ``chain_a1``
     - ss
     - 0.012 %
     - buf rise, 22390 / 22393 us
   * - ``buf2_ring``
     - tt
     - 0.12 % (3.4 %, listed)
     - transition mismatch, 10.687 / 10.674 %
   * - ``buf2_ring``
     - ss
     - 0.23 %
     - transition mismatch, 11.300 / 11.327 %
   * - ``compare_add_tt``
     - tt
     - 0.010 %
     - ul12_muxfa_1 energy, 7.7794 / 7.7802 fJ
   * - ``compare_add_ss``
     - ss
     - 0.042 %
     - energy ratio, 4.4856 / 4.4875
   * - ``block_add4_tt``
     - tt
     - 0 %
     - every delay, to four digits
   * - ``block_add4_ss``
     - ss
     - 0.041 %
     - ``cin`` rise to ``cout``, 4824 / 4826 us
   * - ``restore``
     - tt, ss
     - 0 %
     - every margin, to four digits

The four ``synth_add`` benches read ``adds`` = 1 at both steps in ``make
bench-proof`` of the clean-clone CI run on commit 8efde5f.

Before these settings
---------------------

The benches used to integrate trapezoidally with the [spice] options alone,
that is with ngspice's default abstol of 1 pA, at a largest step that was a
share of the window. The sign-off's 16-stage chain then read a rising carry
of 19.42 ms at ss where the converged figure is 22.5 ms, and the window search
could land the tt figures on a step four times coarser. The figures of each
bench before and after the change are in the page of that bench.

.. list-table::
   :header-rows: 1

   * - bench
     - before
     - now
   * - chain, tt and ss
     - ``doc/muxfa_chain.rst``
     - ``doc/muxfa_chain.rst``
   * - restore
     - ``doc/muxfa_chain.rst``
     - ``doc/muxfa_chain.rst``
   * - ring
     - ``doc/row_cell_sizing.rst``
     - ``doc/row_cell_sizing.rst``
   * - block
     - ``doc/block.rst``
     - ``doc/block.rst``
   * - comparison
     - ``doc/compare_fa.rst``
     - ``doc/compare_fa.rst``

Cost
----

The settings cost time, most of it at tt, where the former runs were
short. The table gives each run's wall time in the clean-clone CI run on
commit 5945fb9 (``make bench-proof``, eight cores, two runs a call), beside
the same bench in ``signoff run --only spec`` on commit c31db3c, which ran
on the same machine with the former settings.

.. list-table::
   :header-rows: 1

   * - bench
     - corner
     - former
     - full step
     - half step
   * - ``chain_a0``
     - tt
     - 42 s
     - 387 s
     - 411 s
   * - ``chain_a0``
     - ss
     - 205 s
     - 610 s
     - 665 s
   * - ``chain_a1``
     - tt
     - 45 s
     - 272 s
     - 285 s
   * - ``chain_a1``
     - ss
     - 287 s
     - 569 s
     - 508 s
   * - ``compare_arcs_tt``
     - tt
     - 113 s
     - 693 s
     - 811 s
   * - ``compare_arcs_ss``
     - ss
     - 207 s
     - 674 s
     - 805 s
   * - ``buf2_ring``
     - tt, ss
     - 7 s, 40 s
     - 11 s, 38 s
     - 13 s, 76 s
   * - ``compare_add_tt``, ``compare_add_ss``
     - tt, ss
     - 11 s, 13 s
     - 53 s, 75 s
     - 87 s, 105 s
   * - ``block_add4_tt``, ``block_add4_ss``
     - tt, ss
     - 11 s, 9 s
     - 31 s, 29 s
     - 43 s, 41 s

In the same CI run ``make bench-proof`` took 1032 s, pytest 237 s and
``signoff run`` 759 s (its spec group 662 s), and ``make test`` took 2500 s
against 1040 to 1307 s for the last runs with the former settings. The
proof's stage is bounded by its longest calls, the two ``compare_arcs``
decks and the ss chains. At tt an abstol of 1e-16 A about doubles the chain's
time (about 330 s against 161 s for one run of ``chain_a0``, in a trial on a
shared machine) for a move of at most 0.32 % in its figures, but the
extracted runs complete with it, so it stays at both corners. A machine with two cores does not fit these stages within 60 minutes;
the summed ngspice time of the proof alone is about 7,700 s.

In the clean-clone CI run on commit 8efde5f the runs of the four
``synth_add`` benches took 175 to 208 s at the full step and 194 to
223 s at the half step, about 1,560 s of ngspice in the proof, and in
``signoff run`` 159 to 220 s. In that run ``make bench-proof`` took 1295 s,
the spec group 803 s and ``make test`` 2996 s.
