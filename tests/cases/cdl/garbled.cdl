* Cells for the CDL converter tests. Each cell after the first is broken in one place.

.SUBCKT good_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS good_inv

.SUBCKT three_nodes A VGND VNB VPB VPWR Y
MMN0 Y A VGND nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1
.ENDS three_nodes

.SUBCKT bad_width A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0.5
+ l=0.15 mult=1
.ENDS bad_width

.SUBCKT stray_word A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15
+ mult=1 normal
.ENDS stray_word

.SUBCKT no_ends A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
MMP0 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.15 mult=1

.SUBCKT with_resistor A VGND VNB VPB VPWR Y
MMN0 Y A VGND VNB nfet_01v8 m=1 w=0.65 l=0.15 mult=1
rR0 Y VPWR sky130_fd_pr__res_generic_po
.ENDS with_resistor
