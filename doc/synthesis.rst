Synthesised adders on the extracted cells
=========================================

The ``synth_add`` benches simulate a design as ``synth/ul12_synth.ys`` maps
it, so that the script's choices are held on the extracted cells and not only
in Verilog. The design is
``add_const`` of ``tests/cases/arith.v`` (``y = a + 77`` and ``z = a + 1``,
eight bits each), whose constant operands reach the A inputs of its adders.

.. list-table::
   :header-rows: 1

   * - cells from the script
     - count
     - drives
   * - ul12_muxfa_1
     - 14
     - two carry chains, ``y[8:1]`` and ``z[7:1]``
   * - ul12_inv_1
     - 1
     - ``y[0]`` and ``z[0]``, one net
   * - ul12_conb_1
     - 14
     - one adder input each, 3 from HI and 11 from LO

``make synth-bench`` runs the script on ``add_const`` with Yosys and has
``benches/synth/add_const.py --netlist`` write ``build/synth/add_const.spice``
from Yosys's JSON netlist, with the pins of each cell in the order of its
schematic. The sign-off supplies the extracted cells. The four decks
``benches/synth/add_const_RAMP_CORNER.sp`` are written by
``benches/synth/add_const.py --write``.

Bench
-----

Each deck powers the design up from 0 V, either in 1 ns or slowly, in 1 ms
at tt and in 100 ms at ss, about the ratio by which the inverter ring slows.
Each bit of ``a`` comes from an ideal 1 ns edge through a ul12_buf_2 of its
own, as ul12_demo buffers its operands, and every output carries 2 fF. Once
the supply has ramped, ``a`` steps through the operands below, each held for
one phase.

.. list-table::
   :header-rows: 1

   * - phase
     - ``a``
     - ``y``
     - ``z``
   * - 0
     - 0x00
     - 0x04d
     - 0x01
   * - 1
     - 0xff
     - 0x14c
     - 0x00
   * - 2
     - 0x55
     - 0x0a2
     - 0x56
   * - 3
     - 0xaa
     - 0x0f7
     - 0xab
   * - 4
     - 0x4d
     - 0x09a
     - 0x4e
   * - 5
     - 0x00
     - 0x04d
     - 0x01

Every output is read at the end of each phase and must lie within 10 % of
its rail. The post script prints the count of misses as ``wrong_outputs``
and ``adds`` as 1 when there is none.

.. list-table::
   :header-rows: 1

   * - row
     - bench
     - corner
     - supply ramp
     - phase
   * - ``synth_adds_fast_tt``
     - ``synth_add_fast_tt``
     - tt, 0.5 V, 25 C
     - 1 ns
     - 200 us
   * - ``synth_adds_slow_tt``
     - ``synth_add_slow_tt``
     - tt, 0.5 V, 25 C
     - 1 ms
     - 200 us
   * - ``synth_adds_fast_ss``
     - ``synth_add_fast_ss``
     - ss, 0.5 V, -40 C
     - 1 ns
     - 100 ms
   * - ``synth_adds_slow_ss``
     - ``synth_add_slow_ss``
     - ss, 0.5 V, -40 C
     - 100 ms
     - 100 ms

Each row requires ``adds`` to be 1.

The step is bounded by breakpoints after the start of the supply ramp, after
the end of a slow one and after every change of ``a`` (``doc/benches.rst``),
and elsewhere by 1/200 of a phase. The four benches are in the half-step
proof, which requires ``adds`` to stay the same at half the step.

The planted fault ``shared_tie`` puts ``-singleton`` back on the script's
``hilomap`` line, and ``tests/test_synth.py::test_every_tied_pin_has_its_own_tie``
catches it, because no ul12_conb_1 output of the arithmetic cases may have
more than one load. Each row fails on that script too, but a fault that
simulates a row would add a run of three to four minutes to the sign-off, so
the netlist test stands in for them.

Results
-------

Every row reads ``adds`` = 1 in ``signoff sim`` runs of the four benches on
commit 8efde5f, and no output lies further than 0.03 mV from its rail at
the end of any phase (``y[4]`` at tt after the return to 0x00). Each run took
226 to 241 s with all eight of the machine's cores busy with such runs. The
clean-clone CI run on the same commit read ``adds`` = 1 for every row in
``signoff run`` and at both steps of ``make bench-proof``
(``doc/benches.rst`` gives its run times).

Limits
------

The benches cover one design, two supply ramps and two corners. They do not
start an adder with its keepers in their wrong states. Each bit of ``a``
comes from a ul12_buf_2 and feeds two adders, so a weaker gate or more
adders on one operand net are not covered.
