* Kit reader case, devices outside the FET models

.SUBCKT nokit__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMIN1 Y A VGND VNB nokit_fet m=1 w=0.65 l=0.15 mult=1
MMIP1 Y A VPWR VPB pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1
.ENDS nokit__inv_1

.SUBCKT nokit__conb_1 HI LO VGND VNB VPB VPWR
*.PININFO HI:O LO:O VGND:I VNB:I VPB:I VPWR:I
rI1 VPWR HI sky130_fd_pr__res_generic_po
rI2 LO VGND sky130_fd_pr__res_generic_po
.ENDS nokit__conb_1
