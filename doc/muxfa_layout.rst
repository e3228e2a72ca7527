Layout of ul12_muxfa_1
======================

ul12_muxfa_1 is 24 sites wide (11.04 um by 4.08 um, 45.04 um2). Its 19
devices are drawn as 25 fingers. Every nfet sits in one row of five strips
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
xor inverter            h_n, h, VGND, h, h_n, h, VGND (XN4)             XP3 on the last
                                                                        finger, keeper XP2
                                                                        over the next gap
carry and sum pass      A, h_n (XN5), COUT, h, CIN, h, COUT, h, CIN     none
                        (XN6), h_n (XN8), SUM, h (XN9), cout_n
carry and sum           VGND, COUT, cout_n, COUT, VGND (XN7), SUM,      keeper XP4 over the
inverters               sum_n, SUM, VGND (XN10)                         gap before, XP5 on
                                                                        XN7's first finger,
                                                                        XP7 on XN10's second,
                                                                        keeper XP6 past the end
======================  ==============================================  ======================

Each keeper shares VPWR with its inverter's pfet. The fingers of XN4, XN6,
XN7 and XN10 are joined by poly below the nfet row, and so are the A gates
of XN0 and XN3, which is why the input inverters and the xor pass pair are
two strips. The gap between them holds the a_n contact, and a poly bridge in
the channel carries a_n over to XN2.

Wiring
------

All wiring is on li1 and met1. Poly contacts sit on the one contact row, and
two contacts on neighbouring gates need 0.48 um between centres, so the slot
pitch of 0.43 um is widened there. Where a li1 path crosses the contact row
between two contacted gates, the slots beside it are 0.125 um wider.

=========  ======================================================================
net        path
=========  ======================================================================
A          li1 from the XN3 contact over the channel and down to XN5's source
B          met1 in the channel from the XN1 contact to XN2's source
CIN        li1 below XN6's middle COUT contact, whose licons are lifted
COUT       met1 joins the two pass drains, li1 runs along the top of the channel
SUM        met1 along the bottom of the nfets out to the keeper's drain
h          met1 along the top of the nfets to every h contact
h_n        met1 in the channel to the keeper and pass-gate contacts
=========  ======================================================================

The pins are on li1. A, COUT and SUM lie in the channel, B next to the XN1
contact and CIN below the carry pass strip. The inner nets a_n, b_n, h, h_n,
cout_n and sum_n are labelled on met1, so that ``signoff extract`` keeps
their names in ``build/extracted/ul12_muxfa_1.spice``.

Checks
------

The planted fault ``tests/faults/muxfa_cut_h_n.patch`` ends the h_n track
before XN8's contact, which leaves XN8's gate on a net of its own, and
``signoff run signoff/ul12.toml --only faults`` reports it caught by lvs of
ul12_muxfa_1.
