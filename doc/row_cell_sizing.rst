Sizing the first row for 0.5 V
==============================

At 0.5 V both devices of a ul12 gate work below threshold at the switching
point, and there the pfet_01v8 is not the weaker device, although it carries
about a third of the nfet_01v8_lvt's current per um with the full supply on
its gate. The logic cells therefore have wide nfets and minimum pfets. This
page gives the widths, the figures that chose them and the command that makes
the figures.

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
XP0 pfet_01v8 (stage 1)       0.42 um
XN1, XN2 nfet_01v8_lvt        2 x 1.10 um
XP1, XP2 pfet_01v8            2 x 0.42 um
switching point, stage 1                         0.2627 V         0.2411 V
rise delay (tplh)                                104 ns           11.2 us
fall delay (tphl)                                116 ns           12.3 us
============================  =================  ===============  ===============

Deck ``ul12_buf_2_stages.cir`` is a second estimate of these delays. It
writes the buffer out from its devices, with each pair of output fingers as
one device of twice the width, and adds the two stages' delays, each measured
on its own edge (X rises after a_n falls). ``make sizing`` gives 106 ns rise
and 116 ns fall at tt, and 10.3 us rise and 12.3 us fall at ss, within 2 % of
the whole cell at tt and 8 % at ss. The wide device makes the difference at
ss: with the fingers written as two devices each, the same deck gave
11.20 us rise and 12.33 us fall at ss, equal to the whole cell.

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
