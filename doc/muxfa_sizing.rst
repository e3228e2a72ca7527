ul12_muxfa_1 sizing at 0.5 V
============================

The adder is three energy-restored multiplexers and two input inverters, 19
devices in all. Each multiplexer node is driven by two nfet_01v8_lvt pass
devices, held by a pfet_01v8 keeper and read by a restoring inverter. Three
rules set the widths, and each must hold at tt 25 C and at ss -40 C with the
kit's combined models and the [spice] options of ``signoff/ul12.toml``.

Chosen widths
-------------

Widths are in um and every device is 0.15 um long. A width written as
5 x 1.20 is five fingers of 1.20 um, and the benches simulate each finger as
its own device, as the layout draws it.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - width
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
     - 0.60
     - 0.84
     - 1 x 1.22
   * - XP2
     - XOR keeper
     - 0.42
     - 0.42
     - 1 x 1.55
   * - XN4
     - XOR inverter nfet
     - 0.84
     - 3.60
     - 3 x 1.22
   * - XP3
     - XOR inverter pfet
     - 0.42
     - 0.42
     - 1 x 1.55
   * - XN5
     - carry pass device from A
     - 4 x 1.20
     - 0.42
     - 1 x 1.22
   * - XN6
     - carry pass device from CIN
     - 5 x 1.20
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
     - 0.60
     - 0.84
     - 1 x 1.22
   * - XP6
     - sum keeper
     - 0.42
     - 0.42
     - 1 x 1.55
   * - XN10
     - sum inverter nfet
     - 0.84
     - 2.40
     - 2 x 1.22
   * - XP7
     - sum inverter pfet
     - 0.42
     - 0.42
     - 1 x 1.55

This is the first choice. The carry multiplexer needs more room than the
layout has: XN5 needs four fingers where it has one, XN6 five where it has
three, and XN7 three where it has two. The reasons and the margins follow
when the runs that support them are recorded.
