* Inverter whose nMOS is two cards of one finger each
.subckt inv_m2_split A VGND VNB VPB VPWR Y
Xna Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xnb Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
