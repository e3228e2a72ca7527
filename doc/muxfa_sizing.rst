ul12_muxfa_1 sizing at 0.5 V
============================

The adder is three energy-restored multiplexers and two input inverters, 19
devices in all. In each multiplexer two nfet_01v8_lvt pass devices drive a
node, a pfet_01v8 keeper gated by the inverted output holds it at the rail,
and a restoring inverter reads it. Three rules set the widths, and each must
hold at tt 25 C and at ss -40 C, at 0.5 V, with the kit's combined models and
the [spice] options of ``signoff/ul12.toml`` (gmin 2e-18 S, chgtol 1e-20 C).
The benches are schematic level. Every device carries the junction areas of
its layout, but no wiring capacitance is included.

Chosen widths
-------------

Widths are in um, and every device is 0.15 um long. A width written as
4 x 1.20 is four fingers of 1.20 um. The benches simulate each finger as its
own device, as the layout draws it, because the combined models do not scale
with width: with a 0.42 um pfet, an inverter whose nfet is one 3.60 um device
switches at 212.6 mV at ss -40 C, and one whose nfet is three 1.20 um fingers
switches at 222.2 mV (``benches/muxfa/run.py --rules restore --corner ss:-40
--set w_xn4=3.6 --set m_xn4=1``, and the same with ``--set w_xn4=1.2 --set
m_xn4=3``).

.. list-table::
   :header-rows: 1

   * - device
     - role
     - width
   * - XN0, XN1
     - input inverter nfets
     - 1.10
   * - XP0, XP1
     - input inverter pfets
     - 0.42
   * - XN2, XN3
     - XOR pass devices
     - 0.84
   * - XP2
     - XOR keeper
     - 0.42
   * - XN4
     - XOR inverter nfet
     - 1 x 1.20
   * - XP3
     - XOR inverter pfet
     - 0.42
   * - XN5
     - carry pass device from A
     - 3 x 1.20
   * - XN6
     - carry pass device from CIN
     - 4 x 1.20
   * - XP4
     - carry keeper
     - 0.42
   * - XN7
     - carry inverter nfet
     - 3 x 1.20
   * - XP5
     - carry inverter pfet
     - 0.42
   * - XN8, XN9
     - sum pass devices
     - 0.84
   * - XP6
     - sum keeper
     - 0.42
   * - XN10
     - sum inverter nfet
     - 1 x 1.20
   * - XP7
     - sum inverter pfet
     - 0.42

The layout draws these widths (``doc/muxfa_layout.rst``), and
``cells/ul12_muxfa_1.spice`` states them with ``m=`` for the fingers. The
widths of the benches are in ``benches/muxfa/widths.spice``. The runner prints
every device whose width or finger count in the schematic differs from that
file.

Junction areas
--------------

Every device of the benches carries ad, as, pd and ps as Magic extracts them
from the layout (``build/extracted/ul12_muxfa_1.spice`` and the extracted
launch cells). A diffusion at the end of a strip is 0.265 um long and belongs
to its one finger. A diffusion between two gates is 0.28 um long and is split
evenly between them, so each finger takes 0.14 um of it. On a finger of
width w this gives:

.. list-table::
   :header-rows: 1

   * - diffusion
     - area (um2)
     - perimeter (um)
   * - end of a strip
     - 0.265 w
     - 2 (w + 0.265)
   * - shared by two gates
     - 0.14 w
     - w + 0.28

The rule and the count of end diffusions of every device are set once, in
``benches/muxfa/muxfa.spice``. The carry strip begins with a COUT drain of XN6
and ends with an A source of XN5, and every other diffusion in it is shared.
The chain's launch and load cells are copies of ``cells/ul12_nand2_1.spice``,
``ul12_inv_1.spice`` and ``ul12_buf_2.spice`` in ``benches/muxfa/launch.spice``
with the same rule. A few gaps in the layout are wider where a contact or a
li1 path needs room (the h_n drain of XN4 is 0.39 um long, for example), and
the rule takes them at the standard lengths, so those areas are up to 1.5
times low. The runner refuses to start while any device of the study lacks
one of the four values.

Without areas, BSIM4 gives each source and drain a junction saturation current
of 1e-14 A at every temperature, which swamps the subthreshold currents at
ss -40 C. The figures of this study before the areas were added were taken
that way and were pessimistic at ss -40 C (review case S6,
``benches/review/s6_junction_areas.sp``). The areas also bring in the junction
capacitance, so every chain settle time at tt 25 C is now 19 % to 25 % longer than
before.

Why each width
--------------

The area of a row cell is set by its fingers, so the least area is the least
count of fingers that meets the rules. Within one finger the width costs no
area, and there it is chosen for margin. The layout adds its own limits. XN6
must have an even count of fingers, XN5 and XN7 odd counts of three or more,
and XN6 with two fingers leaves CIN with a single usable crossing, which the
layout's access check refuses (``doc/muxfa_layout.rst``).

XN6 carries a falling CIN through the chain, where stage 16 pulls down through
16 pass devices in series against one fully-on keeper. At tt 25 C four
fingers reach stage 16 from both launch cells (the chain rows below).
With three fingers the chain from ul12_buf_2, with its former output
nfets of 2 x 1.10 um, still settled, in 11.3 us, but the chain from ul12_nand2_1 stops, as it did before the junction
areas: its two series nfets add to the path that every keeper pulls against
(``benches/muxfa/run.py --rules chain --corner tt:25 --set m_xn6=3``). So
XN6 could keep three fingers only with a stronger ul12_nand2_1 pull-down,
which this study did not size, and the layout draws even counts only. At
ss -40 C the keeper is far weaker than the lvt nfet, so the fall is
easy there.

XN5 passes A when A = B. Its worst case is the loaded cascade with A = B = 1
and CIN low, where it raises COUT against XN6 and against the three adders
that COUT drives. With three fingers the margin is 147.0 mV at ss -40 C.
With two fingers it still holds with 144.2 mV
(``benches/muxfa/run.py --rules cascade --corner ss:-40 --set m_xn5=2``).
Before the junction areas were added, two fingers missed with 24.6 mV
and three held with 31.7 mV. With the areas this rule no longer sets XN5, and
three is the least odd count that the layout accepts.

XN7 sets the carry switching point. Three fingers put it at 222.2 mV at
ss -40 C. With two fingers it is 228.3 mV, and the loaded cascade from A
still holds with 140.8 mV (``benches/muxfa/run.py --rules cascade --corner
ss:-40 --set m_xn7=2``). Before the junction areas, two fingers missed with
25.4 mV. A lower switching point makes the falling carry harder,
which the chain at tt 25 C covers. As for XN5, three is the least count
that the layout accepts.

XN2, XN3, XN8 and XN9 are equal pairs, so their node rests where one on device
meets one equal off device. With junction areas that level falls as the pair
widens: at ss -40 C it is 479.5 mV for 0.42 um pairs, 430.1 mV for 0.60 um and
412.3 mV for 0.84 um (``benches/muxfa/run.py --rules restore --corner ss:-40
--set w_xn2=0.42 --set w_xn3=0.42 --set w_xn8=0.42 --set w_xn9=0.42``, and the
same with 0.6). Without areas it rose with width, and 0.42 um pairs missed
with 26.0 mV, which is why the study chose 0.84 um. Every width in this range
now holds the rising restore, so 0.84 um stays as drawn. A narrower pair
weakens the falling fight, whose ratio is 10.7 at 0.84 um at ss -40 C, and
it was not run here.

XN4 and XN10 need only one finger, because a 0.84 um pair already clears
their switching point by 173.5 mV at ss -40 C.

The keepers and the inverter pfets stay at 0.42 um, the least width that the
models allow. A wider keeper only makes the falling fight harder.

The input inverters set no rule here and were not varied.

The launch cells need no change with XN6 at four fingers. The chain completes
from ul12_nand2_1 and ul12_buf_2 at both corners. The NAND launch falls about
1.4 times slower at tt 25 C than the ul12_buf_2 launch, because its two series
nfets add to the chain's pull-down path.

Rules and benches
-----------------

Every bench is a plain ngspice deck in ``benches/muxfa``. The widths come from
``widths.spice``, the bench's copy of the adder from ``muxfa.spice`` and the
chain's launch and load cells from ``launch.spice``. The runner writes one folder per run under ``build/muxfa``, with the corner's
``.lib`` and ``.temp`` lines, the [spice] options and any width that you set,
and reads the wrdata files that the deck writes.

.. list-table::
   :header-rows: 1

   * - rule
     - deck
     - case
     - figure
     - limit
   * - falling fight
     - ``fight.sp``
     - one multiplexer for each pass device, its data at 0 V, the other pass
       device off with its data high, the keeper's gate at 0 V
     - the level that the free node reaches, its margin below the switching
       point, and the pass to keeper current at the switching point
     - margin above 0 mV
   * - rising restore
     - ``restore.sp``
     - one multiplexer for each pass device, its data high, the other pass
       device off with its data at 0 V, the keeper off
     - the level that the free node reaches and its margin above the
       switching point
     - at least 30 mV
   * - loaded cascade
     - ``cascade.sp``
     - COUT of one adder, its keeper off, driving three more adders with
       A = 0 and B = 1 whose carry keepers are off, for CIN rising (XN6) and
       for A = B = 1 with CIN low (XN5). A third case drives the fifteen
       adders of a whole chain
     - as for the rising restore
     - at least 30 mV
   * - chain
     - ``chain_nand2.sp``, ``chain_buf2.sp``
     - 16 adders with A != B (A = 0 and A = 1), COUT to CIN, launched from the
       copy of ul12_nand2_1 or ul12_buf_2, each SUM loaded by a ul12_inv_1
     - the time from the launch input's 50 % crossing until stage 16 stays
       within 10 % of its rail, and each stage's 50 % delay
     - settles within the corner's window

Each multiplexer bench forces its node with one swept source (0 V to 0.5 V in
0.1 mV steps, 0.5 mV for the cascade) and measures the current of each device
on its own ammeter. The free level is where the forcing current rises through
zero. A load that changes state during the sweep can add crossings, so a
rising node takes the lowest and a falling node the highest. The switching
point is where the inverter's output equals its input. The keepers of the
downstream adders are off in the cascade, because a stage that has not yet
restored only draws current from the node.

The chain launches CIN high first, because the operating point can leave any
keeper node high or low. The fall is measured after every CIN is high, and
the rise after the fall. Each phase has a fixed length for each corner
(200 us at tt 25 C, 100 ms at ss -40 C), with the step limited to a ten
thousandth of it. A chain that has not settled when its phase ends fails, and
no phase is ever lengthened. The runner stops an ngspice that is still
running after an hour, and that run fails.

Margins at tt and ss
--------------------

These figures are from ``make muxfa`` (``benches/muxfa/results.txt``), run
with four ngspice runs at a time. Each margin is the least over the cases of
its rule, and every rule holds at both corners.

.. list-table::
   :header-rows: 1

   * - rule
     - case
     - tt 25 C
     - ss -40 C
     - verdict
   * - falling fight
     - XN5 against XP4 (the least)
     - 232.4 mV, ratio 23.5
     - 221.3 mV, ratio 55.7
     - holds
   * - falling fight
     - XN2, XN3, XN8, XN9
     - 246.0 mV, ratio 5.23
     - 233.8 mV, ratio 10.7
     - holds
   * - rising restore
     - H and SUM (XN2 against XN3, XN8 against XN9)
     - 231.4 mV
     - 173.5 mV
     - holds
   * - rising restore
     - COUT (XN5 against XN6)
     - 187.6 mV
     - 173.0 mV
     - holds
   * - loaded cascade
     - COUT from A (XN5)
     - 148.5 mV (see below)
     - 147.0 mV
     - holds
   * - loaded cascade
     - COUT from CIN (XN6)
     - 148.5 mV (see below)
     - 155.7 mV
     - holds
   * - loaded cascade
     - COUT from CIN, fifteen adders
     - 148.5 mV (see below)
     - 125.5 mV
     - holds

At ss -40 C the loaded COUT from CIN rests at 377.8 mV against a switching
point of 222.2 mV, and H and SUM rest at 412.3 mV against 238.8 mV. The
fifteen-adder case, which missed with 3.1 mV before the junction areas were
added, now holds with 125.5 mV. That miss came from the 1e-14 A junction
currents of the fifteen loads and not from the widths.

At tt 25 C the three cascade cases all report 383.5 mV. That level is a single
sweep point (0.384 V) where ngspice settled on another solution and the
forcing current jumped to about +0.1 nA, while its neighbours lie near -4 pA.
The runner takes the lowest rising crossing, so it reports that point. The
rest of the sweep puts the levels between 0.392 V and 0.413 V, so 148.5 mV is
a lower bound on the tt 25 C cascade margins. A run of the same deck with
reltol 1e-5 did not remove such points. It gave nanoampere noise between
0.3925 V and 0.3995 V instead, so the deck keeps the sign-off options.

The chain's settle time is the worse of A = 0 and A = 1, which differ by less
than 2 %. The slowest stage of every fall is stage 16 and of every rise is
stage 1.

.. list-table::
   :header-rows: 1

   * - launch
     - edge
     - tt 25 C settle
     - tt 25 C slowest stage
     - ss -40 C settle
     - ss -40 C slowest stage
   * - ul12_nand2_1
     - fall
     - 19.0 us
     - 2.85 us
     - 681 us
     - 71.5 us
   * - ul12_nand2_1
     - rise
     - 47.5 us
     - 11.7 us
     - 16.8 ms
     - 3.91 ms
   * - ul12_buf_2
     - fall
     - 13.7 us
     - 1.79 us
     - 1.01 ms
     - 101 us
   * - ul12_buf_2
     - rise
     - 47.1 us
     - 12.2 us
     - 16.8 ms
     - 3.95 ms

``benches/muxfa/results.txt`` lists each stage's delay for every run. Without
junction areas the ss -40 C rise took 24.6 ms, and with them it takes 16.8 ms,
because the junction currents no longer pull the rising nodes down.

Against the extracted cell
--------------------------

The sign-off's restoring-margin bench (``benches/restore/margin.py``, run by
``signoff sim signoff/ul12.toml restore``) measures the loaded COUT again, on
the extracted cell, with COUT driven from CIN into three more adders whose
carry keepers are off. Its figures below are from that command, run on the
extraction of the layout that this study describes.

.. list-table::
   :header-rows: 1

   * - node
     - figure
     - this study, ss -40 C
     - restore bench, ss -40 C
     - restore bench, tt 25 C
   * - COUT from CIN, three adders
     - level
     - 377.8 mV
     - 376.5 mV
     - 412.0 mV
   * - COUT from CIN, three adders
     - switching point
     - 222.2 mV
     - 222.2 mV
     - 235.2 mV
   * - H
     - level
     - 412.3 mV
     - 412.1 mV
     - 491.0 mV
   * - H and SUM
     - switching point
     - 238.8 mV
     - 238.8 mV
     - 259.6 mV

At ss -40 C the loaded COUT agrees within 1.3 mV, and H within 0.2 mV. The
two benches differ in several ways that could account for the 1.3 mV. The
study takes every diffusion at one of two lengths, where the extraction gives
the wider gaps their own areas and adds the wiring. The restore bench holds H
and H_N at the rails and solves one operating point with the node free, while
the study leaves H to the cell's own XOR multiplexer and sweeps a source on
the node. Which of these sets the difference was not examined. At tt 25 C the
restore bench gives 412.0 mV, where the study's sweep reports 383.5 mV from
its one stray point. The clean part of that sweep crosses zero at about
412 mV for COUT from CIN, which agrees with the restore bench.

The chains agree less well. The extracted chains (``signoff sim
signoff/ul12.toml chain_a0`` and ``chain_a1``, figures in
``doc/muxfa_chain.rst``) rise at ss -40 C in 14.7 ms to 19.6 ms against the
study's 16.8 ms, and fall in 0.48 ms to 0.98 ms against 354 us to 681 us
here. The extracted cells carry wiring capacitance that the study lacks, and
their decks have no load on SUM and launch from a pulse of their own, so the
two benches do not measure exactly the same edge. An earlier form of the
extracted decks, which timed the fall from ngspice's operating point without
first setting the chain high, gave 3.8 ms with A high. Its start was not a
settled high state.

Hand check
----------

The falling-fight ratio of XN5 against XP4 at tt 25 C is checked against the
currents of single 1 um devices from ``hand.sp``: an nfet_01v8_lvt with its gate
at 0.5 V and its source at 0 V, and a pfet_01v8 with its gate at 0 V and its
source at 0.5 V, each with its drain at the switching point of XN7 and XP5
alone (235.0 mV). The 1 um devices carry the junctions of one finger of XN5
and of XP4. The nfet gives 95.0 nA per um and the pfet 30.3 nA per um,
so 3.60 um against 0.42 um gives 342.1 nA against 12.73 nA, a ratio of 26.9.
The fight bench gives 23.5. The hand figure is 14 % high because the
0.42 um keeper carries more current per um than a 1 um pfet, which outweighs
the smaller gain of the 1.20 um nfet fingers over a 1 um nfet. ``tests/test_muxfa_sizing.py``
requires the two to agree within 25 %, which catches a factor of 2 in either
direction. The figures are in ``benches/muxfa/results.txt``, which
``make muxfa`` writes.

Note that the hand check holds only for the keeper length of this choice. With
the keeper 0.25 um long, a 1 um pfet carries far less current per um than the
0.42 um keeper does, and the two ratios differ by 2.6 times.

Longer keepers
--------------

A longer carry keeper weakens the fight far more than any width does, so two
such choices were run through the same benches. These runs were made before
the junction areas were added and were not repeated. Both hold every rule at
tt 25 C, and at ss -40 C both leave the chain stuck during its first rise, so
neither edge can be measured. In the 0.18 um run stage 1 stays at 0.225 V,
3 mV above its switching point, for the whole 100 ms phase.

.. list-table::
   :header-rows: 1

   * - XP4 length
     - XN5, XN6
     - tt 25 C chain rise (nand2)
     - ss -40 C chain
     - command
   * - 0.25 um
     - 1 x 1.20 each
     - 128 us
     - fails
     - ``run.py --set l_xp4=0.25 --set m_xn5=1 --set m_xn6=1``
   * - 0.18 um
     - 3 x 1.20 each
     - 57.8 us
     - fails
     - ``run.py --set l_xp4=0.18 --set m_xn5=3 --set m_xn6=3``

The keeper was kept at 0.15 um because it finished the rise of a node that a
long chain held just above its switching point. With junction areas that node
rests 125.5 mV above it at ss -40 C, so this reason may no longer hold, and a
longer keeper should be run again before it is ruled out.

Process corners
---------------

These figures are from ``make corners`` (``benches/muxfa/corners.txt``), on the
chosen widths. Each entry names the least margin of the rule at that corner,
or the cases that fail. The loaded-cascade rows give the least of the two
three-adder cases, and the fifteen-adder case has a row of its own.

.. list-table::
   :header-rows: 1

   * - rule
     - temperature
     - tt
     - ss
     - ff
     - sf
     - fs
   * - falling fight
     - -40 C
     - 228.8 mV
     - 221.3 mV
     - 226.3 mV
     - 123.5 mV
     - fails, -144.9 mV
   * - falling fight
     - 25 C
     - 232.4 mV
     - 230.6 mV
     - 225.9 mV
     - 134.9 mV
     - fails, -136.2 mV
   * - falling fight
     - 100 C
     - 203.1 mV
     - 194.5 mV
     - 204.8 mV
     - 144.2 mV
     - fails, -121.9 mV
   * - rising restore
     - -40 C
     - 172.2 mV
     - 173.0 mV
     - 181.3 mV
     - 267.7 mV
     - 149.6 mV
   * - rising restore
     - 25 C
     - 187.6 mV
     - 170.3 mV
     - 209.4 mV
     - 250.9 mV
     - 142.5 mV
   * - rising restore
     - 100 C
     - 222.9 mV
     - 193.1 mV
     - 229.6 mV
     - 237.2 mV
     - 132.6 mV
   * - loaded cascade
     - -40 C
     - 145.4 mV
     - 147.0 mV
     - 141.0 mV
     - 246.2 mV
     - fails from A (H is wrong)
   * - loaded cascade
     - 25 C
     - 148.5 mV
     - 142.2 mV
     - 45.2 mV
     - 226.1 mV
     - fails from A (H is wrong)
   * - loaded cascade
     - 100 C
     - 215.5 mV
     - 180.1 mV
     - 167.6 mV
     - 206.2 mV
     - fails from A (H is wrong)
   * - fifteen adders
     - -40 C
     - 128.9 mV
     - 125.5 mV
     - 141.0 mV
     - 223.0 mV
     - 169.0 mV
   * - fifteen adders
     - 25 C
     - 148.5 mV
     - 121.0 mV
     - 124.5 mV
     - 196.8 mV
     - 168.1 mV
   * - fifteen adders
     - 100 C
     - 175.5 mV
     - 194.0 mV
     - 167.7 mV
     - 171.1 mV
     - 164.5 mV
   * - chain
     - -40 C
     - holds
     - holds
     - holds, 2 of 4 runs missing
     - not run
     - not run
   * - chain
     - 25 C
     - holds
     - fails from the NAND
     - not run
     - not run
     - not run
   * - chain
     - 100 C
     - fails from the NAND and the buffer
     - fails from the NAND and the buffer
     - not run
     - not run
     - not run

The run of ``make corners`` for this change was stopped after 72 of its 106
runs, and ``corners.txt`` says so at its top. Every fight, restore and cascade
run finished. The chain runs are missing at ff -40 C (2 of 4), ff 25 C,
ff 100 C, sf -40 C, sf 25 C, sf 100 C, fs -40 C, fs 25 C and fs 100 C, so
those entries say not run.

The chain fails at 100 C in tt and ss from both launch cells, and at
ss 25 C from the NAND, as it did before the junction areas. At least one stage
never crosses 0.25 V during the fall, and the rise then starts from a chain
that never fell, so it fails too. The NAND launch fails sooner than the
buffer, because its series nfets add to the path that every stage's keeper
pulls against. The chain was sized at tt 25 C and ss -40 C, so these corners
are outside its rule. Before the areas, one more finger in each carry pass
device (XN5 4 x 1.20, XN6 5 x 1.20) cured ss 25 C but not tt 100 C or
ff 100 C, and that run was not repeated with the areas.

Some cascade figures are set by the same solver effect as at tt 25 C. At
ff -40 C, ff 25 C, ff 100 C, tt 25 C and in the fifteen-adder case at
tt 100 C, the lowest rising crossing of the forcing current is one sweep point
whose current jumped far from both of its neighbours. The runner reports that
point, so those levels are low and their margins are lower bounds. The 45.2 mV
at ff 25 C is such a point (273.8 mV from A, where the neighbouring sweep
puts the level near 353 mV). No case that holds is affected in its verdict.

The fs section defeats the falling fight at every temperature. There the
pfet_01v8 carries far more current than the nfet_01v8_lvt, so no pass device
of this cell pulls its node below the switching point against a fully-on
0.42 um keeper. The pass to keeper current at the switching point is between
0.11 and 0.93, and the node stays between 0.35 V and 0.50 V. The XOR node H
then cannot fall, so the adder computes the wrong H, which is why the loaded
cascade from A fails at every fs temperature (its COUT stays near 0 V). Its
rising rules still hold, because the inverters switch above 0.33 V there and
the pass devices deliver more than 0.49 V. No width within this topology fixes
fs, because the keeper is already at the least width. A weaker keeper would
need a longer device (see Longer keepers).

Running the study
-----------------

``make muxfa`` runs every rule at tt 25 C and ss -40 C on the widths in
``widths.spice``, prints each case's margin and verdict, and rewrites
``benches/muxfa/results.txt``. It runs five ngspice runs at a time, and with
``-j 4`` it took 8.4 minutes on this machine. ``make corners`` runs the same
benches at tt, ss, ff, sf and fs, each at -40 C, 25 C and 100 C, prints the
map above and rewrites ``benches/muxfa/corners.txt``. It rewrites that file
as each run finishes, and the file says at its top how many runs are missing
until all have finished, so a stopped run leaves what it has done. It took
about 45 minutes before the junction areas were added and is not part of CI.
The short sweeps run ahead of the chains. Both targets exit with an error
while any case fails, and ``make corners`` always does on these widths,
because of fs.

To try other widths, run the runner with ``--set``, for example::

    .venv/bin/python benches/muxfa/run.py --rules cascade,chain --corner ss:-40 --set m_xn6=3

``--set`` takes w_ (finger width), m_ (fingers) and, for the three keepers,
l_ (length). Every figure printed is from that run alone, and a run with
``--set`` never rewrites the results files. Each run keeps its deck, its log
and its wrdata file in its folder under ``build/muxfa``, or under the folder
that you give with ``--build``.
