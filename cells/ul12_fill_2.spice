* ul12_fill_2 schematic
.subckt ul12_fill_2 VPWR VGND VPB VNB
.ends
