Sizing the first row for 0.5 V
==============================

At 0.5 V both devices of a ul12 gate work below threshold at the switching
point, and there the pfet_01v8 is not the weaker device, although it carries
about a third of the nfet_01v8_lvt's current per um with the full supply on
its gate. The logic cells therefore have wide nfets and minimum pfets, except
where a stage drives more than its own kind (the first stage of ul12_buf_2).
This page gives the widths, the figures that chose them and the command that
makes the figures.

You make every figure below with one command from the repository root::

    make sizing

It runs ``benches/sizing/run.py``, which runs every deck in
``benches/sizing/`` at tt 25 C and ss -40 C, at VDD = 0.5 V, with the kit's
combined model library, the [spice] options of ``signoff/ul12.toml`` (gmin =
2e-18 S) and ``set num_threads=1``. Each run has its own folder
``build/sizing/DECK_CORNER``, and the decks include the hand-written
schematics of ``cells/``, so that the sized schematic is what is simulated.
The run takes about a minute on 8 cores. To run one deck, give ``-d NAME``.

The runner fails, with the reason, when ngspice exits non-zero, when a
result that a deck promises in its ``* expect:`` line is missing, repeated,
garbled or not a number, or when the [spice] options state no gmin.
``tests/test_sizing.py`` tests that parser and the options.

Use the combined library and not ``libs.tech/ngspice``, whose models are
fitted at the characterised widths only and jump between width bins. Over the
width scan at the end of this page they moved switching points by up to
20 mV at tt 25 C and by up to 0.11 V at ss -40 C. With them the 0.42/0.84
inverter below switches at 0.190 V at ss -40 C instead of 0.282 V.

All devices have L = 0.15 um. The switching point is the input voltage at
which v(out) = v(in), from a DC sweep in 0.5 mV steps. The width scan kept
each nfet finger at or below 1.10 um, although the template's nfet row holds
up to 1.22 um.

Current ratio
-------------

Deck ``fet_ratio.cir``: one nfet_01v8_lvt and one pfet_01v8, W = 1 um,
\|Vgs\| = \|Vds\| = 0.5 V.

============  ==============  ==============
corner        tt 25 C         ss -40 C
============  ==============  ==============
\|Id\| nfet     139.1 nA/um     2.85 nA/um
\|Id\| pfet     46.8 nA/um      0.405 nA/um
pfet / nfet   0.337           0.142
============  ==============  ==============

ul12_inv_1
----------

Deck ``ul12_inv_1.cir``.

==================  =======  ===============  ===============
device              width    tt 25 C          ss -40 C
==================  =======  ===============  ===============
XN0 nfet_01v8_lvt   1.10 um
XP0 pfet_01v8       0.42 um
switching point              0.2627 V         0.2411 V
==================  =======  ===============  ===============

Second estimate of the switching point
--------------------------------------

Deck ``ul12_inv_1_crossing.cir`` simulates the inverter's two devices apart,
each in its own circuit at the widths of ``cells/ul12_inv_1.spice``: the nfet
with gate and drain at V, the pfet with gate and drain at V below a 0.5 V
source. The two currents cross where the inverter's input equals its output.
``make sizing`` gives 0.26273 V at tt and 0.24114 V at ss, the same as the DC
sweep of the whole inverter to five digits, so the sweep measures the node and
the sense that it claims.

ul12_nand2_1
------------

Deck ``ul12_nand2_1.cir``. The nfets are in series (XN0 on A next to Y, then
n0, then XN1 on B next to VGND) and the pfets are in parallel. Each input is
swept alone with the other input high.

=======================  =================  ===============  ===============
device                   width              tt 25 C          ss -40 C
=======================  =================  ===============  ===============
XN0, XN1 nfet_01v8_lvt   1.10 um each
XP0, XP1 pfet_01v8       0.42 um each
switching point, A                          0.2630 V         0.2415 V
switching point, B                          0.2659 V         0.2420 V
=======================  =================  ===============  ===============

ul12_buf_2
----------

Deck ``ul12_buf_2.cir``. Two inverter stages, ``A -> a_n -> X``. The second
stage has two fingers of each device, written as two devices in parallel.
Delays are measured from 50 % to 50 %, into 10 fF, with a 1 ns input ramp.
The transient steps at 10 ns at most. With a 10 us limit, step control alone
followed the edges and the tt fall delay came out 6 % long, and the second
estimate below shared the error, because both decks took the same steps.

============================  =================  ===============  ===============
device                        width              tt 25 C          ss -40 C
============================  =================  ===============  ===============
XN0 nfet_01v8_lvt (stage 1)   1.10 um
XP0 pfet_01v8 (stage 1)       1.10 um
XN1, XN2 nfet_01v8_lvt        2 x 1.10 um
XP1, XP2 pfet_01v8            2 x 0.42 um
switching point, stage 1                         0.2756 V         0.2510 V
rise delay (tplh)                                105 ns           11.2 us
fall delay (tphl)                                70 ns            7.08 us
============================  =================  ===============  ===============

The first stage drives the gates of both output fingers, 3.04 um in all. With
the minimum pfet of ul12_inv_1 its rising edge was slow, and the fall delay in
the ring below, where each buffer drives another, was 83 % (tt) and 104 % (ss)
longer than the rise delay. Its pfet is therefore 1.10 um, one finger, as wide
as its nfet. Rise and fall in the ring then differ by 3.2 % (tt) and 1.9 %
(ss), and in a one-off scan pfets from 1.0 um to 1.3 um stayed within 11 %.
The redrawn layout gives 0.8 % (tt) and 5.0 % (ss) after extraction (table
below). The wider pfet raises
the first stage's switching point from 0.263 V to 0.276 V at tt and from
0.241 V to 0.251 V at ss.

Into 10 fF the output stage sets the delay, and there the rise delay is 49 %
(tt) and 59 % (ss) longer than the fall delay. With the 0.42 um first-stage
pfet the fall delay was the longer, by 12 % and 10 %. The output pfets,
2 x 0.42 um, also set the rise transition in the ring (see below).

Deck ``ul12_buf_2_stages.cir`` is a second estimate of these delays. It
writes the buffer out from its devices, with each pair of output fingers as
one device of twice the width, and adds the two stages' delays, each measured
on its own edge (X rises after a_n falls). ``make sizing`` gives 107 ns rise
and 69 ns fall at tt, and 10.4 us rise and 6.97 us fall at ss, within 2 % of
the whole cell at tt and 8 % at ss. The wide device makes the difference at
ss: with the fingers written as two devices each, the same deck gave
11.25 us rise and 7.08 us fall at ss, equal to the whole cell.

ul12_buf_2 in a ring
--------------------

The sign-off holds ul12_buf_2 to its balance in a ring. Bench ``buf2_ring``
(``benches/ring/ul12_buf_2_ring.sp``) closes ten ul12_buf_2 with one
ul12_inv_1, so that each buffer is driven and loaded by another, and measures
the fifth buffer, X5, from n4 to n5. Two rows of ``signoff/ul12.toml`` bound
the difference between rise and fall, as (larger - smaller) / smaller, at
both corners.

==========================  ===================  ==========================  =======
row                         figure               measured on X5              limit
==========================  ===================  ==========================  =======
buf2_delay_balance          td_mismatch_pct      50 % of n4 to 50 % of n5    25 %
buf2_transition_balance     tr_mismatch_pct      20 % to 80 % of n5          25 %
==========================  ===================  ==========================  =======

The ring starts with n0 held low. The period differs about a hundredfold
between tt and ss, so the run doubles its window from 20 us until n5 has
risen five times, at most ten times, and then measures the fourth rise and
fall. The step limit is 1/20000 of the window. A ring that does not start, or
a figure that cannot be measured, ends the run with an error.
``tests/test_ring.py`` runs the deck's measurements on waveforms with known
edges, in both orders and just past the limit, and on waveforms that must
fail.

You run the bench while designing with::

    signoff sim signoff/ul12.toml buf2_ring --corner tt
    signoff sim signoff/ul12.toml buf2_ring --corner ss --schematic

The first simulates the extracted layout, the second the schematics in
``cells/``. The schematic has no wiring and runs about 1.6 times faster. The
rows for the layout with the 0.42 um pfet come from the four-site cell of the
first row, and those for the 1.10 um pfet from the five-site cell described
below, both from ``signoff sim`` on ``build/extracted``.

====================  ======  ========  ========  ========  ========  ========  ========
netlist               corner  delay,    delay,    delay     trans.,   trans.,   trans.
                              rise      fall      mismatch  rise      fall      mismatch
====================  ======  ========  ========  ========  ========  ========  ========
layout, pfet 0.42     tt      97.2 ns   177.0 ns  82.1 %    37.9 ns   31.3 ns   21.1 %
layout, pfet 0.42     ss      9.99 us   20.24 us  102.6 %   4.43 us   3.19 us   38.8 %
schematic, pfet 0.42  tt      60.9 ns   111.3 ns  83.0 %    22.8 ns   20.7 ns   10.4 %
schematic, pfet 0.42  ss      6.06 us   12.37 us  104.0 %   2.59 us   2.15 us   20.4 %
schematic, pfet 1.10  tt      70.1 ns   67.9 ns   3.2 %     27.6 ns   14.0 ns   97.1 %
schematic, pfet 1.10  ss      7.07 us   7.20 us   1.9 %     3.14 us   1.38 us   128 %
layout, pfet 1.10     tt      108.7 ns  107.9 ns  0.8 %     43.9 ns   21.3 ns   106 %
layout, pfet 1.10     ss      11.23 us  11.79 us  5.0 %     5.11 us   2.06 us   148 %
====================  ======  ========  ========  ========  ========  ========  ========

The planted fault ``buf2_narrow_first_pfet`` puts the pfet back to 0.42 um in
the generator and the schematic alike, so that LVS still passes, and the row
``buf2_delay_balance`` fails it at 77.8 % (tt) and 96.7 % (ss).

Bench ``buf2_chain`` (``benches/ring/ul12_buf_2_chain.sp``) is a second
estimate of the delays. A step drives two buffers, the third, X3, is
measured, and two more load it, as in the ring. A first run with a coarse
step finds the delay's scale, and a second holds each level for 100 delays
and steps at a hundredth of one. A coarse step alone misjudged the tt delays
of the layout as 87.6 ns and 254.7 ns. No row reads this bench, so the
sign-off does not run it, and you run it with ``signoff sim`` as above. It
gives 97.1 ns rise and 176.9 ns fall at tt and 9.99 us and 20.24 us at ss on
the layout, and 70.1 ns and 67.9 ns at tt and 7.06 us and 7.20 us at ss on the
schematic with the 1.10 um pfet, within 0.1 % of the ring in every case. On
the layout, where fall is 1.8 times rise, a swapped edge or a factor of 2
would show.

The transition row is not met, and it stands in ``signoff/pending``. Once the
delays balance, the output transition is set by the output stage, whose
2 x 0.42 um pfets pull up about half as fast as its 2 x 1.10 um nfets pull
down.
With the minimum first-stage pfet the slow a_n rise slowed X's fall as well,
which evened the transitions at the cost of the delays. A one-off scan of the
schematic ring (not part of the benches) over a grid of single-finger first
stages, nfet 0.42 um to 1.22 um and pfet 0.42 um to 1.55 um, found none that
holds both rows: where the delays are within 25 % at both corners, the
transitions stay more than 25 % (tt) and 54 % (ss) apart. ul12_inv_1 has the
same 1.10/0.42 pair, and in a one-off 11-stage ring of extracted ul12_inv_1
its delays differ by 16 % (tt) and 19 % (ss) and its transitions by 185 % and
260 %. Meeting the row needs wider output pfets, which load the first stage in
turn. With output pfets of 2 x 1.2 um, a 0.50/1.20 um first stage gave 3.0 %
and 17.7 % at tt and 20.4 % and 20.0 % at ss on the schematic, but the same
sizes drawn and extracted gave 0.2 % and 29 % at tt and 15 % and 38 % at ss
(delay and transition). Output pfets of 2 x 1.5 um gave 4.4 % and 34 % at tt
and 12 % and 40 % at ss with a 0.50/1.50 um first stage, and 21 % and 49 % at
tt with a 0.42/1.50 um one. Those layouts were built in a scratch copy and not
kept.

Layout
~~~~~~

The first stage's pfet is wider than the output fingers' pfets, so the pfet
diffusion steps from 1.10 um to 0.42 um inside the shared VPWR contact. The
wide part must reach poly.7 (0.25 um) past the first gate and enclose the
licons, and it must stay poly.4 (0.075 um) from the next gate, so the
generator leaves 0.06 um more between that contact and the output finger
(``ulring.cells.jog_gap``). The cell is therefore five sites wide (2.30 um)
instead of four. The first stage sits one track in from the left side, so that
A has its own track column with six crossings, and a_n runs on met1 from the
first stage's drains to the output gates' contact beyond the X strap.

ul12_conb_1
-----------

Deck ``ul12_conb_1.cir``. The gates are cross-tied: the pfet (gate on LO)
pulls HI to VPWR and the nfet (gate on HI) pulls LO to VGND. At minimum width
HI reads 0.5000 V and LO is within 1e-17 V of VGND, so both devices stay at
minimum width.

==================  =======  ===============  ===============
device              width    tt 25 C          ss -40 C
==================  =======  ===============  ===============
XP0 pfet_01v8       0.42 um
XN0 nfet_01v8_lvt   0.42 um
HI                           0.5000 V         0.5000 V
LO                           -8.1e-18 V       7.3e-18 V
==================  =======  ===============  ===============

Comparison: the 0.42/0.84 inverter
----------------------------------

Deck ``ref_inv_042_084.cir`` (nfet 0.42 um, pfet 0.84 um, not a library
cell). The project's review quotes 0.267 V for its switching point at
ss -40 C. This bench gives:

============  ===============  ===============
              tt 25 C          ss -40 C
============  ===============  ===============
0.42 / 0.84   0.2985 V         0.2822 V
============  ===============  ===============

At ss -40 C this agrees with the 0.282 V of ``benches/review``
(S5, ``v_switch_min``). It does not agree with 0.267 V.

Why the pfet is not wider
-------------------------

The on-current ratio above makes the pfet about three times weaker per um at
tt, which suggests a wider pfet. At the switching point, though, both gates
sit about 0.25 V from their sources, well below threshold, and there the
pfet is not the weaker device. Even a 0.42/0.42 inverter switches at 0.287 V
at tt, and widening the pfet only raises the switching point: with the nfet
at 0.42 um, pfet widths from 0.42 um to 1.75 um give 0.287 V to 0.301 V.

A one-off width scan (single fingers within the limits, not part of
``run.py``) found the lowest tt switching point, 0.263 V, with the nfet at
its 1.10 um finger limit and the pfet at 0.42 um. That is what ``ul12_inv_1``
uses. For comparison, a 0.64/0.42 inverter switches at 0.277 V (tt) and
0.255 V (ss). Getting closer to 0.25 V at tt needs two nfet fingers: with
2 x 1.0 um the inverter switches at 0.251 V (tt) and 0.233 V (ss). Across the
scan, ss -40 C lands 10 mV to 32 mV below tt.
