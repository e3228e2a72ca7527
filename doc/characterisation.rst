Characterisation
================

The Liberty files of ul12 are written by ``ulring/char.py`` from ngspice runs
on the netlists that ``signoff extract`` writes (``build/extracted``), with
the kit's combined models. Each corner is one ngspice session, run
single-threaded in its own folder ``build/char/CORNER``.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - Liberty file
   * - tt
     - tt
     - 0.50 V
     - 25 C
     - ``lib/ul12__tt_025C_0v50.lib``
   * - ss
     - ss
     - 0.50 V
     - -40 C
     - ``lib/ul12__ss_n40C_0v50.lib``

Run ``make char`` to build both into ``build/lib`` and ``make lib`` to copy
them over the committed files. The sign-off's rebuilt check compares the two.

Session
-------

Every cell with inputs is driven on one shared timeline of steps. In each
step one input of each cell switches, and the inputs of a cell walk from all
low back to all low so that every input rises and falls once from every
state of the other inputs (24 steps for ul12_muxfa_1, 8 for ul12_nand2_1 and
2 for the single-input cells, which then hold still). All copies of a cell
share one straight-ramp source per input, whose full swing takes the 20 % to
80 % slew divided by 0.6. Each cell appears once for each load value, and a
cell with two outputs once for each load on each output, the other output
being left open. Every copy has its own supply source and a 0 V source in
each input, so that its supply charge and input charge are measured alone.

Each input slew is a session of its own, run single-threaded in
``build/char/CORNER/tN``, and ``make char`` runs ``JOBS`` sessions at a time
(the number of cores by default), the slowest slews first. After the
transient, the output of every copy must lie within 1 % (tt) or 2 % (ss) of
the supply of its rail at the end of every step (a node beyond its rail
counts as settled). The window of each step that missed is doubled and the
transient is run again, up to six times, after which the session stops with
the step, node and level that missed. Each slew starts from a window of its
own, given in ``tech/ul12_char.toml``. A session whose transient stops short
of its end (ngspice's "timestep too small") fails at once. Delays,
transitions and charges are then taken by ``meas`` and parsed by
``char.parse``, which refuses a missing, repeated or unreadable line. The
same session then loads a second circuit, one copy of every cell in every
input state with VGND at -0.5 V, so that the measured supply sits at 0 V,
and takes the leakage from its operating point. Every session of a corner
must give the same leakage, and a session in which any operating point fell
back to ngspice's transient search fails.

Integration
-----------

The simulator options come from the [spice] section of
``signoff/ul12.toml`` (gmin 2e-18 S and chgtol 1e-20 C, see design review
R3), followed by ``method=gear reltol=1e-3 trtol=0.15`` from
``tech/ul12_char.toml`` and, at ss, ``abstol=1e-16``. The abstol matters
most. Newton's iteration stops once every current is within abstol, and
ngspice's default of 1 pA is far above the femtoamperes that charge a pass
node of ul12_muxfa_1 at ss -40 C, so the slow A to SUM rise came out at a
time that moved with the step. At tt the default serves, and a tighter
abstol stopped sessions with a time step too small at the 2 ns edges
(1e-17 A at 15 ns, 1e-16 A at 2 ns).

Breakpoints bound the time step. For each step of the timeline they lie on
both sides of the inputs' 50 % point, the nearest 1e-5 of the window from
it and each at most 8 % further from it than the last, from the start of the
ramp to the end of the window. A time step near an output's crossing then
spans no more than 8 % of that arc's own delay, however long the window. The
largest step is 1 us at tt and 2 ms at ss.

``benches/arcs/settings_study.py`` simulates eight arcs alone at the
characteriser's settings with the step share and the largest step divided by
1, 2 and 8, and prints how far each delay and transition moves. The table
gives the largest move of the two slow ss arcs of ul12_muxfa_1 (A rising, B
and CIN low, into SUM) under three settings, the first two run with
``--options "trtol=1 reltol=1e-4" --share 0`` and
``--options "method=gear reltol=1e-3 trtol=0.15"``.

.. list-table::
   :header-rows: 1

   * - settings
     - 0.5 us, 5 fF: delay, transition
     - 10 us, 2 fF: delay, transition
   * - ``trtol=1 reltol=1e-4``, no breakpoints (the former options)
     - 19.8 %, 60.0 %
     - 43.9 %, 91.3 %
   * - gear, default abstol, breakpoints
     - 3.6 %, 1.3 %
     - 3.9 %, 5.8 %
   * - gear, abstol 1e-16, breakpoints (the present ss settings)
     - 0.2 %, 0.4 %
     - 0.3 %, 0.6 %

Under the former settings a 32 ms ramp into ul12_buf_2 at ss moved too
(delay 35 %, transition 138 %), while with the present ones no delay or
transition of the eight arcs moves by more than 0.6 %. The tt plateau of a
SUM rise from CIN and the 61 ns COUT fall from A, which once set
``reltol=1e-4`` and ``trtol=1``, move by 0.15 % and 0.20 %.
``tests/test_proof.py`` holds both cases within 1 % of a converged run
(breakpoints 0.5 % apart, reltol 1e-5).

Proof
-----

``make proof`` (``python3 -m ulring.proof tt ss``) runs after
``make char`` in ``make test``. It simulates a sample of arcs alone with
``ulring.arc`` at the characteriser's settings and again at half the step
share and half the largest step, and fails naming every arc whose delay or
transition moves by more than 1 %. The sample holds the arcs listed in
``tech/ul12_char.toml`` (the two slow ss arcs above, the tt plateau and the
COUT fall) and, at each corner, the four table entries with the smallest
ratio of delay to window and the four with the smallest ratio of transition
to delay, taken from ``build/char/CORNER/tables.json``.

Grids
-----

The grids are chosen for each corner in ``tech/ul12_char.toml``. Slews are
20 % to 80 % and loads are the total output capacitance. Every cell has the
same slews, so that one set of breakpoints serves each step.

.. list-table::
   :header-rows: 1

   * - corner
     - slews
     - loads
     - starting windows
   * - tt
     - 2, 15, 100, 700, 6000, 100000 ns
     - 0.5, 2, 6, 18, 45 fF (buf_2: 1, 4, 12, 30, 60 fF)
     - 64 us, 128 us at 6 us, 512 us at 100 us
   * - ss
     - 0.2, 1.5, 10, 70, 600, 32000 us
     - as at tt
     - 32 ms, 64 ms at 600 us, 256 ms at 32 ms

The grids let the library drive itself. Each input's top slew reaches the
slowest output transition of any cell at its max_capacitance, and each
output's top load reaches the largest input capacitance of the library plus
10 fF. Both limits are written into the Liberty files at the edges of the
grids, so that OpenSTA flags a slew or load beyond them rather than
extrapolating. ``python3 -m ulring.limits`` checks both against the file's
own tables and pins, and ``tests/test_limits.py`` runs it on the committed
files.

.. list-table::
   :header-rows: 1

   * - corner
     - largest input capacitance
     - slowest transition at max_capacitance
   * - tt
     - 32.1 fF (A of ul12_muxfa_1, falling)
     - 88.8 us
   * - ss
     - 29.1 fF
     - 28.9 ms

The slowest transition is that of SUM of ul12_muxfa_1 rising from CIN, which
passes the input's edge through a channel, so it grows with the input slew
(at 45 fF and tt, 36.6 us from a 1.6 us slew, 57 us from 40 us and 83 us from
90 us). It stays below the slew from about 80 us at tt and 27 ms at ss, which
sets the top slews.

Liberty contents
----------------

Delays are taken at 50 % of the supply and transitions from 20 % to 80 %.
The arcs of an output against an input are grouped by their sense. A group
that holds every side state in which the input moves the output has no
``when`` (the COUT arcs of ul12_muxfa_1, and every arc of the single-output
cells). Otherwise the group carries the ``when`` of its side states (the
positive and negative SUM arcs). Where a group holds more than one side
state, each table entry is that of the side state with the longest delay at
that slew and load, and its transition is taken from the same side state.

.. list-table::
   :header-rows: 1

   * - figure
     - taken as
   * - pin capacitance
     - input charge over the supply voltage, on the copy with the smallest load,
       at the fastest slew, averaged over every switching of that pin (rise
       and fall apart, and their mean)
   * - leakage
     - supply current times the supply, for every input state, and their
       mean as ``cell_leakage_power``
   * - internal energy
     - supply energy over the step, less the leakage of the new state over
       the window, less C V^2 of the load where the output rises, split
       equally between the outputs that switch in that step, and averaged
       over the side states of the group

CIN of ul12_muxfa_1 passes to COUT and SUM through the pass devices, so its
charge grows with the load on those outputs. The Liberty capacitance is the
one at the smallest load.

Figures
-------

The entry at the fourth slew and third load of each table, from the
committed files, which is also the entry of the ``specify`` delays.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - tt rise / fall (700 ns)
     - ss rise / fall (70 us)
   * - ul12_inv_1
     - A to Y
     - 522 / 400 ns
     - 60.1 / 41.7 us
   * - ul12_buf_2
     - A to X (12 fF)
     - 593 / 503 ns
     - 63.6 / 60.2 us
   * - ul12_nand2_1
     - A to Y
     - 526 / 416 ns
     - 60.5 / 42.7 us
   * - ul12_muxfa_1
     - CIN to COUT
     - 1.63 / 0.446 us
     - 0.992 / 0.0456 ms
   * - ul12_muxfa_1
     - A to COUT
     - 3.33 / 0.875 us
     - 1.34 / 0.0944 ms
   * - ul12_muxfa_1
     - B to COUT
     - 14.8 / 14.0 us
     - 6.45 / 5.59 ms
   * - ul12_muxfa_1
     - A to SUM, slowest sense
     - 20.2 / 16.7 us
     - 10.3 / 6.71 ms

The pin capacitance of ul12_muxfa_1 is 24.4 fF on A, 9.5 fF on B and
15.4 fF on CIN at tt, against 2.2 fF for ul12_inv_1. Its leakage is 6.7 to
9.4 pW at tt and 0.5 to 1.4 fW at ss.

A falling A, B or CIN of ul12_muxfa_1 at a slow slew sinks the current of the
pass devices' fight for as long as the ramp lasts. In the sessions of the
committed tables, the lightest copy's A drew the charge of 466 fF at tt
(100 us) and of 1004 fF at ss (32 ms) in its worst side state, against
62 fF and 54 fF at the fastest slew. The pin capacitance is therefore taken
at the fastest slew, and a slow driver of such an input sees the difference
as extra load.

Time
----

Before this change each corner was one session of five transients. The
table gives the run of ``python3 -m ulring.char tt`` and ``ss`` at commit
1c36c23 on this machine, the two corners side by side, against ``make char``
in the CI run of commit 584c7bf on a clean clone, whose twelve sessions ran
eight at a time and wrote files equal to the committed ones. The wall time of
a corner runs from the start of all sessions to the end of its last one, and
the stage took 417 s against its budget of 10 minutes on eight cores.

.. list-table::
   :header-rows: 1

   * - corner
     - transients
     - time points
     - ngspice time
     - wall time
   * - tt, before
     - 5
     - 47,957
     - 230 s
     - 230 s
   * - ss, before
     - 5
     - 71,550
     - 234 s
     - 234 s
   * - tt, now
     - 6
     - 262,537
     - 1025 s
     - 331 s
   * - ss, now
     - 6
     - 344,859
     - 1369 s
     - 417 s

Checks
------

``signoff run signoff/ul12.toml --only liberty,logic,arcs,rebuilt`` on
these files passes liberty (86 items), logic (29 items) and rebuilt (4
items), and 341 of the 347 arcs items. Every item of ul12_muxfa_1 passes at
both corners. The six that miss are the 32 ms slew into ul12_buf_2 (A to X,
rise and fall, 1 fF) and into B of ul12_nand2_1 (Y fall, 2 fF) at ss, delay
and transition each, all at the check's third bend. Two settings of the
check cause them. It writes its own ``.option`` line after the project's,
with an abstol of 1.74e-14 A for ul12_buf_2 and 1.19e-14 A for
ul12_nand2_1, so the [spice] section cannot reach it, and it simulates those
ramps with a largest step of 5.34 ms, a tenth of the ramp, which steps over
the output's edge. ``benches/arcs/step_study.py`` reruns one case of the
check's own deck with its largest step cut tenfold, a hundredfold and a
thousandfold, and with ``--abstol 1e-16`` it also reruns each step with only
that abstol changed in the check's option line.

.. list-table::
   :header-rows: 1

   * - item
     - check
     - abstol 1e-16 at 5.34 ms
     - own abstol at 534 us
     - own abstol at 53.4 us
     - table
   * - ul12_buf_2 A fall, delay
     - -793.9 us
     - 637.6 us
     - 615.4 us
     - 637.5 us
     - 636.1 us
   * - ul12_buf_2 A fall, transition
     - 2233 us
     - 658.2 us
     - 719.6 us
     - 655.0 us
     - 656.0 us
   * - ul12_buf_2 A rise, delay
     - 4533 us
     - 5961 us
     - 5949 us
     - 5965 us
     - 5965 us
   * - ul12_buf_2 A rise, transition
     - 2222 us
     - 695.8 us
     - 746.4 us
     - 692.7 us
     - 693.4 us
   * - ul12_nand2_1 B fall, delay
     - 769.5 us
     - 1300.7 us
     - 1281.5 us
     - 1309.4 us
     - 1309 us
   * - ul12_nand2_1 B fall, transition
     - 3624 us
     - 2226.2 us
     - 2279.5 us
     - 2208.9 us
     - 2211 us

The figures come from ``signoff run signoff/ul12.toml --only arcs`` on
commit c31db3c and ``step_study.py`` on its decks ``arcs1-0.sp`` (cases 9
and 13 of ul12_buf_2, case 23 of ul12_nand2_1). The abstol alone brings
every item within 0.7 % of its table at the check's own step, while the
tenfold finer step alone still leaves the ul12_buf_2 transitions 7.6 % and
9.7 % off. The check reports the ul12_nand2_1 item from the side state of its
``arcs3-0.sp`` deck (B toggled before the ramp), which gives 769.5 us and,
with abstol 1e-16, 1300.6 us. Note that ``step_study.py`` keeps only each
case's own ``alter`` lines, while ngspice carries the alters of earlier
cases over, so on case 23 it starts from A as the netlist drives it rather
than held high. The six items stand in ``signoff/pending`` as 'tool:' rows
keyed to their arcs with the bend open (``bend*``), because a rebuilt table
can move the bend, and ``tests/test_char_check.py`` simulates the same
entries in a deck of its own.

The sign-off never samples the top slew row against its max_capacitance, so
``tests/test_char_check.py`` also runs the top entry (top slew, top load) of
every cell at both corners in the deck of ``ulring/arc.py``. Each of the ten
lies within 0.1 % of its table, against a bar of 5 %. The same file runs
ul12_inv_1 at the 100 ns slew and 6 fF of the tt grid and compares delay,
transition and energy.

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty
     - own deck
   * - Y rise delay
     - 176.1 ns
     - 176.1 ns
   * - Y rise transition
     - 143.7 ns
     - 143.7 ns
   * - Y rise energy
     - 0.496 fJ
     - 0.497 fJ
   * - Y fall delay
     - 84.33 ns
     - 84.33 ns
   * - Y fall energy
     - -0.034 fJ
     - -0.035 fJ

The fall energy is negative because the rising input returns charge to the
supply through the gate to drain capacitance.

gmin
----

At commit 1c36c23, with the former integration settings, the ss corner was
characterised a second time with gmin at 1e-15 S in a copy of the
configuration (``python3 -m ulring.char ss --config COPY --out /tmp/g15``,
578 s) and compared with the tables of that commit.

.. list-table::
   :header-rows: 1

   * - cell
     - mean leakage at 2e-18 S
     - at 1e-15 S
     - largest delay change
   * - ul12_inv_1
     - 98 aW
     - 348 aW
     - 0.1 %
   * - ul12_buf_2
     - 346 aW
     - 1095 aW
     - 0.0 %
   * - ul12_nand2_1
     - 103 aW
     - 509 aW
     - 0.3 %
   * - ul12_muxfa_1
     - 1031 aW
     - 4524 aW
     - 71 %

The restoring cells kept their delays, but gmin at 1e-15 S set their
leakage. The delays of ul12_muxfa_1 moved as far as they did because its
slow ss arcs were then the unconverged ones of the section on integration.
The comparison has not been repeated with the present settings.

Limits
------

The proof runs twenty arcs at half the step, and no other arc is run that
way. The present settings need about 40 minutes (2394 s) of ngspice time for both
corners, so a machine with two cores spends about 20 minutes on ``make char``
alone.

The sign-off's benches integrate with the characteriser's settings and an
abstol of 1e-16 A from an option line of their own, and a listed set of their
figures is proved at half the step (``doc/benches.rst``).

Windows are doubled for each step of the shared timeline, so one slow arc
lengthens that step for every cell, and the leakage subtracted from its
energy grows with it. A step starts from outputs within 1 % (tt) or 2 % (ss)
of their rails, which can move the next delay by a few percent at most for
a first-order output.

The hidden energy of an input that moves no output (A of ul12_nand2_1 with
B low) is not tabulated. It depends on the time between edges, because the
node between the two nfets charges over tens of microseconds at tt: the
supply gave 0.047 fJ in the first 1 us after the pair of edges and 0.24 fJ
over 64 us.
