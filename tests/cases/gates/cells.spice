* made-up cell library, each cell with a pin order of its own
.subckt lib__inv A VGND VNB VPB VPWR Y
.ends
.subckt lib__nand2 VPWR Y B
+ VGND A VNB VPB
.ends
.subckt lib__dff Q VGND VNB VPB VPWR CLK D
.ends
.subckt lib__tie VGND VNB VPB VPWR HI LO
.ends
