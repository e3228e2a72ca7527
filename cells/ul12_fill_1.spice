* ul12_fill_1 schematic
.subckt ul12_fill_1 VPWR VGND VPB VNB
.ends
