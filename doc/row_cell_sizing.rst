Sizing the first row for 0.5 V
==============================

At 0.5 V both devices of a ul12 gate work below threshold at the switching
point, and there the pfet_01v8 is not the weaker device, although it carries
about a third of the nfet_01v8_lvt's current per um with the full supply on
its gate. The logic cells therefore have wide nfets and minimum pfets. ul12_buf_2 is
the exception, because its rise and fall must balance in a ring of its own
kind (below).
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
followed the edges and the tt fall delay came out 6 % long.

============================  =================  ===============  ===============
device                        width              tt 25 C          ss -40 C
============================  =================  ===============  ===============
XN0 nfet_01v8_lvt (stage 1)   0.42 um
XP0 pfet_01v8 (stage 1)       1.55 um
XN1, XN2 nfet_01v8_lvt        2 x 0.42 um
XP1, XP2 pfet_01v8            2 x 1.20 um
switching point, stage 1                         0.3005 V         0.2750 V
rise delay (tplh)                                80.6 ns          8.39 us
fall delay (tphl)                                82.5 ns          8.88 us
============================  =================  ===============  ===============

The widths are set by the ring below, where each buffer drives another. An
output stage of wide nfets and minimum pfets, like ul12_inv_1's, makes the
rise transition there two to two and a half times the fall transition. The
output stage therefore pairs minimum nfets with 1.20 um pfets, and the first
stage, which drives 3.24 um of output gate, pairs a minimum nfet with a
1.55 um pfet, the tallest that the pfet row holds. This raises the first
stage's switching point to 0.30 V at tt and 0.275 V at ss. In the Liberty
files, at the fastest input slew and 60 fF, the largest load of the tables,
the two edges now take 273.8 ns rise and 272.9 ns fall at tt and 31.0 us and
27.7 us at ss, where the former sizing gave 477.9 ns and 156.9 ns at tt and
55.6 us and 14.3 us at ss.

Deck ``ul12_buf_2_stages.cir`` writes the buffer out device by device and
measures each stage on its own edge (X rises after a_n falls). The stage
delays add up to the figures of the table to four digits, so
``cells/ul12_buf_2.spice`` holds the devices that the table claims. With each
pair of output fingers written as one device of twice the width, the same
deck gave 94.8 ns rise and 77.0 ns fall at tt and 10.8 us and 7.23 us at ss,
because a 0.84 um device is not twice a 0.42 um one in the models.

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
``cells/``. The figures below come from both forms at both corners, on
``build/extracted`` after ``make char`` with the widths above. The last two
rows are the former sizing (first stage 1.10/1.10 um, output 2 x 1.10 um nfet
and 2 x 0.42 um pfet), which missed the transition row.

====================  ======  ========  ========  ========  ========  ========  ========
netlist               corner  delay,    delay,    delay     trans.,   trans.,   trans.
                              rise      fall      mismatch  rise      fall      mismatch
====================  ======  ========  ========  ========  ========  ========  ========
layout                tt      111.3 ns  110.4 ns  0.8 %     27.7 ns   25.0 ns   10.7 %
layout                ss      11.79 us  13.15 us  11.5 %    2.92 us   2.62 us   11.3 %
schematic             tt      66.4 ns   65.9 ns   0.8 %     16.3 ns   15.2 ns   7.5 %
schematic             ss      6.82 us   7.61 us   11.6 %    1.72 us   1.58 us   9.2 %
layout, former        tt      108.7 ns  107.9 ns  0.8 %     43.9 ns   21.3 ns   106 %
layout, former        ss      11.23 us  11.79 us  5.0 %     5.11 us   2.06 us   148 %
====================  ======  ========  ========  ========  ========  ========  ========

These figures were taken with the former deck settings (trapezoidal
integration and ngspice's default abstol). With the bench settings of
``doc/benches.rst``, the full-step runs of ``make bench-proof`` on commit
83061a8 give the layout rows as 111.24 and 110.38 ns (0.77 %) and 27.73 and
25.05 ns (10.7 %) at tt, and 11.79 and 13.15 us (11.5 %) and 2.92 and
2.62 us (11.3 %) at ss. The delay mismatch at tt moves 3.4 % of itself at
half the step, because it is the difference of two delays 0.8 % apart, and
stands in ``signoff/pending`` as a listed miss of the proof. Each delay and
transition moves by 0.026 % or less.

The schematic understates the transition mismatch by 3 points at tt and 2 at
ss here, and by 8 to 17 points in the wider sizings that were drawn, so every
candidate was judged after extraction. Wider output pfets (2 x 1.2 um to
2 x 1.55 um) with the former 2 x 1.10 um output nfets gave transition
mismatches of 23 to 34 % at tt and 32 to 40 % at ss after extraction, in
layouts built in scratch copies and not kept. In a one-off scan (the
schematic with the layout's drain diffusion and wiring capacitance added, not
part of the benches), the row held with two pfet fingers only for output
nfets of about 2 x 0.5 um or less, and 2 x 0.55 um gave 28 % at ss. The
binding figure is now the ss delay mismatch, 11.5 % against 25 %.

The planted fault ``buf2_narrow_first_pfet`` narrows the first-stage pfet to
0.42 um in the generator and the schematic alike, so that LVS still passes,
and the row ``buf2_delay_balance`` fails it at 83.9 % (tt) and 104.6 %
(ss) in ``signoff sim`` on a copy with the patch applied.

Bench ``buf2_chain`` (``benches/ring/ul12_buf_2_chain.sp``) is a second
estimate of the delays. A step drives two buffers, the third, X3, is
measured, and two more load it, as in the ring. A first run with a coarse
step finds the delay's scale, and a second holds each level for 100 delays
and steps at a hundredth of one. No row reads this bench, so the sign-off
does not run it, and you run it with ``signoff sim`` as above. On the layout
it gives 111.2 ns rise and 110.4 ns fall at tt and 11.79 us and 13.15 us at
ss, within 0.1 % of the ring. With the former sizing, where fall was 1.8
times rise with the minimum first-stage pfet, it agreed with the ring as
closely, so a swapped edge or a factor of 2 would show.

Layout
~~~~~~

The first stage's pfet (1.55 um) is taller than the output fingers' pfets
(1.20 um), so the pfet diffusion steps inside the shared VPWR contact. The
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
