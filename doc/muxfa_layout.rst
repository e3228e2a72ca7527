Layout of ul12_muxfa_1
======================

ul12_muxfa_1 is 25 sites wide (11.5 um by 4.08 um, 46.92 um2). Its 19
devices are drawn as 26 fingers. Every nfet sits in one row of five strips
at the bottom of the cell, and every pfet is 0.42 um wide at the top, so a
channel about 1.1 um tall lies between the contact row and the pfets. The
generator is ``muxfa_1`` in ``ulring/cells.py``, and it takes each device's
total width and finger count from its ``WIDTHS`` entry.

Floorplan
---------

The strips run from left to right as follows. Slots alternate between
contacts and gates, and a gap between strips is a slot without diffusion.

======================  ==============================================  ======================
strip                   nfet slots                                      pfets above
======================  ==============================================  ======================
input inverters         b_n, B (XN1), VGND, A (XN0), a_n                XP1 and XP0 on the
                                                                        same gates
xor pass pair           b_n, A (XN3), h, a_n (XN2), B                   none
xor inverter            h_n, h (XN4), VGND                              XP3 on XN4, keeper
                                                                        XP2 over the next gap
carry pass              COUT, h, CIN, h, COUT, h, CIN, h (XN6),         XP5 over the next gap,
                        COUT, h_n, A, h_n, COUT, h_n (XN5), A           keeper XP4 over XN8
sum pass and            CIN, h_n (XN8), SUM, h (XN9), cout_n, COUT,     XP7 on XN10, keeper
inverters               VGND, COUT, cout_n, COUT (XN7), VGND,           XP6 past the end
                        SUM (XN10), sum_n
======================  ==============================================  ======================

The finger counts of XN5, XN6 and XN7 are read from ``WIDTHS``, and the
slot indices after them follow. The carry strip must begin and end as shown,
so XN6 must have an even count, and XN5 and XN7 odd counts of three or more.
Any other count is refused with a ``CellError``. Two more fingers on one of
the three devices widen the cell to 27 sites, and XN6 with two fingers leaves
CIN with a single usable crossing, which the access check refuses.

The gates of XN6, XN7 and XN5 are joined by poly bars below the nfet row. The
h_n bar runs on under the break to XN8, so XN8 needs no contact of its own.
XN8 must therefore stay narrow enough (1.025 um at most) to keep its poly
0.21 um below XP4's poly contact. The A gates of XN0 and XN3 also share a bar,
which is why the input inverters and the xor pass pair are two strips. The gap
between them holds the a_n contact, and a poly bridge in the channel carries
a_n over to XN2.

Wiring
------

All wiring is on li1 and met1. Poly contacts sit on the one contact row, and
two contacts on neighbouring gates need 0.48 um between centres, so the slot
pitch of 0.43 um is widened there. Where a li1 path crosses the contact row
beside a contacted gate, the slots beside it are 0.125 um wider.

=========  ======================================================================
net        path
=========  ======================================================================
A          li1 from the XN3 contact and along track 9, met1 on track 9 to the A band below XN5
B          met1 in the channel from the XN1 contact to XN2's source
CIN        li1 band below XN6, met1 on track 1 to XN8's source
COUT       met1 joins the pass drains, a channel lane runs to XP5's gate, li1 by the pfets
SUM        met1 along the bottom of the nfets out to the keeper's drain
h          met1 along the top of the nfets, li1 from XN6's contact to XP2's drain
h_n        li1 from XN4 to XP3, met1 in the channel to XP2 and the XN5 bar
cout_n     met1 from the XN7 drains up a post to XP5's drain and XP4's gate
sum_n      met1 from XN10's drain up a post to XP7's drain and XP6's gate
=========  ======================================================================

The licons of the COUT contacts over the CIN band and over the A band are
lifted clear of the band, so those contacts have two licons and not three.

The pins are on li1. The usable crossings that ``ulring/access.py`` finds are
listed below.

=====  ==================================================
pin    crossings (column, track)
=====  ==================================================
A      (4, 5), (4, 9), (5, 9)
B      (1, 5), (5, 1), (5, 2), (5, 5)
CIN    (9, 1), (10, 1), (11, 1)
COUT   (17, 8), (18, 8)
SUM    (24, 3) to (24, 10)
=====  ==================================================

The inner nets a_n, b_n, h, h_n, cout_n and sum_n are labelled on met1, so
that ``signoff extract`` keeps their names in
``build/extracted/ul12_muxfa_1.spice``.

Checks
------

The planted fault ``tests/faults/muxfa_cut_h_n.patch`` ends the h_n bar at
the last XN5 finger, which leaves XN8's gate on a net of its own, and
``signoff run signoff/ul12.toml --only faults`` reports it caught by lvs of
ul12_muxfa_1.
