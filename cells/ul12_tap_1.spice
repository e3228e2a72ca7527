* ul12_tap_1 schematic
.subckt ul12_tap_1 VPWR VGND VPB VNB
.ends
