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
name.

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

PROOF_RESULTS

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

COST_RESULTS
