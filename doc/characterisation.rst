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

One transient runs for each input slew. After it, the output of every copy
must lie within 1 % of the supply of its rail at the end of every step (a
node beyond its rail counts as settled). The window of each step that missed
is doubled and the transient is run again, up to six times, after which the
session stops with the step, node and level that missed. The windows carry
over from one slew to the next. Delays, transitions and charges are then
taken by ``meas`` and parsed by ``char.parse``, which refuses a missing,
repeated or unreadable line. The same session then loads a second circuit,
one copy of every cell in every input state with VGND at -0.5 V, so that the
measured supply sits at 0 V, and takes the leakage from its operating point.
A session in which any operating point fell back to ngspice's transient
search fails.

The simulator options come from the [spice] section of ``signoff/ul12.toml``
(gmin 2e-18 S and chgtol 1e-20 C, see design review R3), followed by
``trtol=1 reltol=1e-4`` from ``tech/ul12_char.toml``. Those two are needed
because the 80 % point of a SUM rise from CIN lies on the plateau that the
nfet pass device delivers before the keeper lifts the node, where a step
error moves the crossing by microseconds at tt. At ss the step control still
lets a step jump across an inverter's edge (a 9 us transition came out at
36 us under a 500 us step limit), so the ss deck lays breakpoints after the
edge of every step, the first at 1e-4 of the window and each 8 % further on
than the last.

Grids
-----

The grids are chosen for each corner and cell in ``tech/ul12_char.toml``.
Slews are 20 % to 80 % and loads are the total output capacitance.

.. list-table::
   :header-rows: 1

   * - corner
     - cells
     - slews
     - loads
   * - tt
     - inv_1, buf_2, nand2_1
     - 2, 10, 40, 150, 600 ns
     - 0.5, 2, 5, 10, 20 fF (buf_2: 1, 4, 10, 20, 40 fF)
   * - tt
     - muxfa_1
     - 5, 25, 100, 400, 1600 ns
     - 0.5, 2, 5, 10, 20 fF
   * - ss
     - inv_1, buf_2, nand2_1
     - 0.2, 1, 4, 15, 60 us
     - as at tt
   * - ss
     - muxfa_1
     - 0.5, 2.5, 10, 40, 160 us
     - as at tt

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
       averaged over every switching of that pin at every slew (rise and fall
       apart, and their mean)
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

The middle entry of each grid (the third slew and the third load), from the
committed files.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - tt rise / fall
     - ss rise / fall
   * - ul12_inv_1
     - A to Y
     - 126.9 / 41.0 ns
     - 14.9 / 3.56 us
   * - ul12_buf_2
     - A to X
     - 149.1 / 129.4 ns
     - 15.7 / 13.9 us
   * - ul12_nand2_1
     - A to Y
     - 130.5 / 59.9 ns
     - 15.4 / 4.56 us
   * - ul12_muxfa_1
     - CIN to COUT
     - 1.59 / 0.090 us
     - 0.97 / 0.0085 ms
   * - ul12_muxfa_1
     - A to COUT
     - 2.77 / 0.53 us
     - 1.26 / 0.055 ms
   * - ul12_muxfa_1
     - B to COUT
     - 14.6 / 13.4 us
     - 5.56 / 5.54 ms
   * - ul12_muxfa_1
     - A to SUM, slowest sense
     - 20.8 / 16.2 us
     - 9.21 / 6.32 ms

The pin capacitance of ul12_muxfa_1 is 24.3 fF on A, 10.1 fF on B and
16.7 fF on CIN at tt, against 2.1 fF for ul12_inv_1. Its leakage is 6.7 to
9.4 pW at tt and about 1 fW at ss.

``make bench-char`` runs the two corners one after the other on one core.
Its run on commit b90fd65 printed the following, and the files it wrote
equal the committed ones. In four CI runs of ``make char``, with the two
corners on separate cores and the same counts of time points, each corner
took between 444 s and 632 s. The last run (commit d9021d5) was over the
budget of 10 minutes a corner at both corners, which stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - corner
     - transients
     - time points
     - wall time
   * - tt
     - 5
     - 47,957
     - 592 s
   * - ss
     - 5
     - 71,550
     - 545 s

Checks
------

``signoff run signoff/ul12.toml --only liberty,logic,arcs`` on these files
passes liberty (86 items) and logic (29 items), and 276 of the 311 arcs
items. Every tt item passes, and so does every item of ul12_inv_1,
ul12_buf_2 and ul12_nand2_1 at ss. The 35 that miss are ss items of
ul12_muxfa_1, all but one on arcs from A or B, and they stand in
``signoff/pending``. Those arcs end in a fight between a pass device and a
keeper that resolves so slowly at ss -40 C that its outcome moves with the
step control. The deck of ``python3 -m ulring.arc`` gave 6.5 ms and 10.1 ms
for the same A to SUM rise (B and CIN low, 0.5 us slew, 5 fF) with
breakpoints 10 % and 2 % apart.

``tests/test_char_check.py`` runs ul12_inv_1 alone in the deck of
``ulring/arc.py`` at the middle of the tt grid (40 ns, 5 fF) and compares it
with the committed table.

.. list-table::
   :header-rows: 1

   * - figure
     - Liberty
     - own deck
   * - Y rise delay
     - 126.9 ns
     - 127.4 ns
   * - Y rise transition
     - 124.4 ns
     - 124.5 ns
   * - Y rise energy
     - 0.504 fJ
     - 0.503 fJ
   * - Y fall delay
     - 40.95 ns
     - 40.93 ns
   * - Y fall energy
     - -0.027 fJ
     - -0.028 fJ

The fall energy is negative because the rising input returns charge to the
supply through the gate to drain capacitance.

gmin
----

The ss corner was characterised a second time with gmin at 1e-15 S in a copy
of the configuration (``python3 -m ulring.char ss --config COPY --out
/tmp/g15``, 578 s) and compared with the committed tables.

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

The restoring cells keep their delays, but gmin at 1e-15 S sets their
leakage. The delays of ul12_muxfa_1 move as far as they do because its slow
arcs at ss are the ill-conditioned ones of the previous section.

Limits
------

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
