* Inverter whose nMOS is one card of two fingers
.subckt inv_m2 A VGND VNB VPB VPWR Y
Xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2
Xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
