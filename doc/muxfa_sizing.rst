ul12_muxfa_1 sizing at 0.5 V
============================

The adder is three energy-restored multiplexers and two input inverters, 19
devices in all. In each multiplexer two nfet_01v8_lvt pass devices drive a
node, a pfet_01v8 keeper gated by the inverted output holds it at the rail,
and a restoring inverter reads it. Three rules set the widths, and each must
hold at tt 25 C and at ss -40 C, at 0.5 V, with the kit's combined models and
the [spice] options of ``signoff/ul12.toml`` (gmin 2e-18 S). The benches are
schematic level, so every delay here is a lower bound for the extracted cell.

Chosen widths
-------------

Widths are in um, and every device is 0.15 um long. A width written as
4 x 1.20 is four fingers of 1.20 um. The benches simulate each finger as its
own device, as the layout draws it, because the combined models do not scale
with width: with a 0.42 um pfet, an inverter whose nfet is one 3.60 um device
switches at 212.6 mV at ss -40 C, and one whose nfet is three 1.20 um fingers
switches at 221.8 mV (``benches/muxfa/run.py --rules restore --set w_xn4=3.6
--set m_xn4=1``, and the same with ``--set w_xn4=1.2 --set m_xn4=3``).

.. list-table::
   :header-rows: 1

   * - device
     - role
     - chosen
     - committed schematic
     - layout room
   * - XN0, XN1
     - input inverter nfets
     - 1.10
     - 1.10
     - 1 x 1.22
   * - XP0, XP1
     - input inverter pfets
     - 0.42
     - 0.42
     - 1 x 1.55
   * - XN2, XN3
     - XOR pass devices
     - 0.84
     - 0.84
     - 1 x 1.22
   * - XP2
     - XOR keeper
     - 0.42
     - 0.42
     - 1 x 1.55
   * - XN4
     - XOR inverter nfet
     - 1 x 1.20
     - 3.60
     - 3 x 1.22
   * - XP3
     - XOR inverter pfet
     - 0.42
     - 0.42
     - 1 x 1.55
   * - XN5
     - carry pass device from A
     - 3 x 1.20
     - 0.42
     - 1 x 1.22
   * - XN6
     - carry pass device from CIN
     - 4 x 1.20
     - 3.60
     - 3 x 1.22
   * - XP4
     - carry keeper
     - 0.42
     - 0.42
     - 1 x 1.55
   * - XN7
     - carry inverter nfet
     - 3 x 1.20
     - 2.40
     - 2 x 1.22
   * - XP5
     - carry inverter pfet
     - 0.42
     - 0.42
     - 1 x 1.55
   * - XN8, XN9
     - sum pass devices
     - 0.84
     - 0.84
     - 1 x 1.22
   * - XP6
     - sum keeper
     - 0.42
     - 0.42
     - 1 x 1.55
   * - XN10
     - sum inverter nfet
     - 1 x 1.20
     - 2.40
     - 2 x 1.22
   * - XP7
     - sum inverter pfet
     - 0.42
     - 0.42
     - 1 x 1.55

The study needs a layout change. The carry multiplexer needs ten nfet fingers
(XN5 3, XN6 4, XN7 3) where the layout has six (1, 3, 2). The XOR and sum
inverters need one finger each where the layout has three and two, which
frees three. The carry gains four fingers, three of them taken from those
inverters, so the cell needs 18 nfet fingers against the 17 of the layout.
Every pfet stays within its room.

The widths are in ``benches/muxfa/widths.spice``. The runner prints every
device whose width in ``cells/ul12_muxfa_1.spice`` differs from that file,
so you can see when the schematic has caught up.

Why each width
--------------

The area of a row cell is set by its fingers, so the least area is the least
count of fingers that meets the rules. Within one finger the width costs no
area, and there it is chosen for margin.

XN6 carries a falling CIN through the chain, where stage 16 pulls down through
16 pass devices in series against one fully-on keeper. At tt 25 C four
fingers reach stage 16 from both launch cells (the chain rows below). With
three fingers, which the layout already has, the chain from ul12_buf_2 still
settles in 9.57 us, but the chain from ul12_nand2_1 stops: its two series
nfets add to the path that every keeper pulls against
(``benches/muxfa/run.py --rules chain --corner tt:25 --set m_xn6=3``). So you
can keep XN6 at three fingers only with a stronger ul12_nand2_1 pull-down,
which this study did not size. At ss -40 C the keeper is far weaker than the
lvt nfet, so the fall is easy there.

XN5 passes A when A = B. Its worst case is the loaded cascade with A = B = 1
and CIN low, where it raises COUT against XN6 and against the three adders
that COUT drives. The level depends on XN5 against XN6 and the loads, not on
either width alone, so XN5 grows with XN6. With three fingers the margin is
31.7 mV at ss -40 C, and with two it misses with 24.6 mV
(``benches/muxfa/run.py --rules cascade --corner ss:-40 --set m_xn5=2``).

XN7 sets the carry switching point. Three fingers put it at 221.8 mV at
ss -40 C. With two fingers it is 228.1 mV, and the loaded cascade from A
misses with 25.4 mV (``benches/muxfa/run.py --rules cascade --corner ss:-40
--set m_xn7=2``). A lower switching point makes the falling carry harder,
which the chain at tt 25 C covers.

XN2, XN3, XN8 and XN9 are equal pairs, so their node rests where one on device
meets one equal off device. That level rises with width in these models: at
ss -40 C it is 264.8 mV for 0.42 um pairs, 284.9 mV for 0.60 um and
300.2 mV for 0.84 um (``benches/muxfa/run.py --rules restore --set
w_xn2=0.42 --set w_xn3=0.42 --set w_xn8=0.42 --set w_xn9=0.42``, and the same
with 0.6). With one 1.20 um finger in XN4 and XN10, 0.42 um pairs miss with
26.0 mV, 0.60 um pairs hold with 46.0 mV, and the committed 0.84 um hold with
61.4 mV, so they stay at 0.84 um in the same finger.

XN4 and XN10 need only one finger, because a 0.84 um pair already clears
their switching point by 61.4 mV at ss -40 C.

The keepers and the inverter pfets stay at 0.42 um, the least width that the
models allow. A wider keeper only makes the falling fight harder.

The input inverters set no rule here and were not varied.

The launch cells need no change with XN6 at four fingers. The chain completes
from the committed ul12_nand2_1 and ul12_buf_2 at both corners. The NAND
launch falls about 2.5 times slower, because its two series nfets add to the
chain's pull-down path.

Rules and benches
-----------------

Every bench is a plain ngspice deck in ``benches/muxfa``. The widths come from
``widths.spice`` and the bench's copy of the adder from ``muxfa.spice``. The
runner writes one folder per run under ``build/muxfa``, with the corner's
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
       committed cell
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

These figures are from ``make muxfa`` (``benches/muxfa/results.txt``). Each
margin is the least over the cases of its rule.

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
     - 220.9 mV, ratio 55.7
     - holds
   * - falling fight
     - XN2, XN3, XN8, XN9
     - 246.0 mV, ratio 5.23
     - 233.8 mV, ratio 10.7
     - holds
   * - rising restore
     - H and SUM (XN2 against XN3, XN8 against XN9)
     - 231.0 mV
     - 61.4 mV
     - holds
   * - rising restore
     - COUT (XN5 against XN6)
     - 186.4 mV
     - 76.6 mV
     - holds
   * - loaded cascade
     - COUT from A (XN5)
     - 151.1 mV
     - 31.7 mV
     - holds
   * - loaded cascade
     - COUT from CIN (XN6)
     - 145.5 mV
     - 38.7 mV
     - holds
   * - loaded cascade
     - COUT from CIN, fifteen adders
     - 145.5 mV
     - 3.1 mV
     - misses

The node H of the XOR multiplexer, with its equal pass devices, has a margin of
61.4 mV at ss -40 C (the level is 300.2 mV and the switching point
238.8 mV). It is not the hardest node. The loaded COUT is, because its
level is set against the leakage of every adder that it drives.

The fifteen-adder case misses. When a rising carry enters a 16-stage chain,
the first node rests 3.1 mV above its switching point with its keeper off,
so it crosses only because its keeper turns on slowly as the inverter's output
falls. That is why stage 1 takes more than 5 ms at ss -40 C, about a fifth of
the whole rise. The rule as stated (three adders) holds, and no width can
raise this level much, because it is set by XN6 against the off devices of
fifteen adders. Note that a weaker carry keeper stalls the chain on this node
(see below).

The chain's settle time is the worse of A = 0 and A = 1, which differ by less
than 3 %. The slowest stage of every fall is stage 16 and of every rise is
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
     - 15.8 us
     - 2.42 us
     - 583 us
     - 62.1 us
   * - ul12_nand2_1
     - rise
     - 37.9 us
     - 9.27 us
     - 24.6 ms
     - 5.53 ms
   * - ul12_buf_2
     - fall
     - 6.43 us
     - 0.836 us
     - 293 us
     - 33.1 us
   * - ul12_buf_2
     - rise
     - 37.7 us
     - 9.50 us
     - 24.6 ms
     - 5.54 ms

``benches/muxfa/results.txt`` lists each stage's delay for every run.

Hand check
----------

The falling-fight ratio of XN5 against XP4 at tt 25 C is checked against the
currents of single 1 um devices from ``hand.sp``: an nfet_01v8_lvt with its gate
at 0.5 V and its source at 0 V, and a pfet_01v8 with its gate at 0 V and its
source at 0.5 V, each with its drain at the switching point of XN7 and XP5
alone (235.0 mV). The nfet gives 95.0 nA per um and the pfet 30.3 nA per um,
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
such choices were run through the same benches. Both hold every rule at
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

The keeper must stay at 0.15 um, because it is what finishes the rise of a
node that a long chain holds just above its switching point.

Process corners
---------------

These figures are from ``make corners`` (``benches/muxfa/corners.txt``), on the
chosen widths. Each entry names the least margin of the rule at that corner,
or the cases that fail.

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
     - 228.7 mV
     - 220.9 mV
     - 226.3 mV
     - 123.4 mV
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
     - 108.8 mV
     - 61.4 mV
     - 164.2 mV
     - 256.9 mV
     - 147.8 mV
   * - rising restore
     - 25 C
     - 186.4 mV
     - 166.2 mV
     - 209.1 mV
     - 250.8 mV
     - 142.5 mV
   * - rising restore
     - 100 C
     - 223.4 mV
     - 202.5 mV
     - 229.7 mV
     - 237.3 mV
     - 132.6 mV
   * - loaded cascade
     - -40 C
     - 73.6 mV
     - 31.7 mV, fifteen adders fail (3.1 mV)
     - 127.6 mV
     - 226.3 mV
     - fails from A (H is wrong)
   * - loaded cascade
     - 25 C
     - 145.5 mV
     - 132.7 mV
     - 195.4 mV
     - 225.9 mV
     - 168.0 mV
   * - loaded cascade
     - 100 C
     - 145.7 mV
     - 87.8 mV
     - 226.2 mV
     - 206.8 mV
     - fails from A (H is wrong)
   * - chain
     - -40 C
     - holds
     - holds
     - holds
     - holds
     - fails, stage 1
   * - chain
     - 25 C
     - holds
     - fails from the NAND, stage 14
     - holds
     - holds
     - fails, stage 1
   * - chain
     - 100 C
     - fails, stage 2 (NAND), 9 (buffer)
     - fails, stage 2 (NAND), 9 (buffer)
     - fails, stage 3 (NAND), 9 (buffer)
     - holds
     - fails, stage 1

The loaded-cascade entries that hold give the least margin of the two
three-adder cases. A chain entry that fails names the first stage whose COUT
is still above 0.25 V at the end of the fall, for the worse of A = 0 and
A = 1. In every failing chain the rise fails too, because it starts from a
chain that never fell.

The fs section defeats the falling fight at every temperature. There the
pfet_01v8 carries far more current than the nfet_01v8_lvt, so no pass device
of this cell pulls its node below the switching point against a fully-on
0.42 um keeper. The pass to keeper current at the switching point is between
0.11 and 0.93, and the node stays between 0.35 V and 0.50 V. The XOR node H then
cannot fall, so the adder computes the wrong H, which is why the loaded
cascade from A fails at fs -40 C and fs 100 C. Its rising rules still hold,
because the inverters switch above 0.33 V there and the pass devices deliver
more than 0.49 V. No width within this topology fixes fs, because the
keeper is already at the least width. A weaker keeper would need a longer
device, which the ss rise rules out (see Longer keepers).

The falling carry also fails at 100 C in tt, ss and ff. A stalled node rests
between 0.35 V and 0.41 V, well above its switching point, so this is a
stall and not a short window. The NAND launch fails sooner than the buffer,
because its series nfets add to the resistance that every stage's keeper pulls
against. At ss 25 C only the NAND launch fails. The chain was sized at tt
25 C and ss -40 C, so these corners are outside its rule.

One more finger in each carry pass device (XN5 4 x 1.20, XN6 5 x 1.20) makes
the chain hold at ss 25 C from both launch cells, but it still fails at tt
100 C and ff 100 C from both (``benches/muxfa/run.py --rules chain --corner
tt:100 --corner ss:25 --corner ff:100 --set m_xn6=5 --set m_xn5=4``). A chain
that must work at 100 C needs either far wider pass devices or a weaker
carry keeper, and a weaker keeper stalls the rise at ss -40 C.

Running the study
-----------------

``make muxfa`` runs every rule at tt 25 C and ss -40 C on the widths in
``widths.spice``, prints each case's margin and verdict, and rewrites
``benches/muxfa/results.txt``. It took about eight minutes on this machine
with five ngspice runs at a time. ``make corners`` runs the same benches at
tt, ss, ff, sf and fs, each at -40 C, 25 C and 100 C, prints the map above and
rewrites ``benches/muxfa/corners.txt``. It took about 45 minutes and is not
part of CI. Both exit with an error while any case fails, and on these widths
the fifteen-adder case at ss -40 C always does.

To try other widths, run the runner with ``--set``, for example::

    .venv/bin/python benches/muxfa/run.py --rules cascade,chain --corner ss:-40 --set m_xn6=3

``--set`` takes w_ (finger width), m_ (fingers) and, for the three keepers,
l_ (length). Every figure printed is from that run alone, and a run with
``--set`` never rewrites the results files. Each run keeps its deck, its log
and its wrdata file in its folder under ``build/muxfa``, or under the folder
that you give with ``--build``.
