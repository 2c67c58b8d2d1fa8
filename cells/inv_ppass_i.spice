* INV-PPASS-I slow stage
.subckt inv_ppass_i A VGND VNB VPB VPWR Y

* Pass gate on at VGND, so node M falls only to its threshold above VGND
Xpass A VGND M VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35

* Inverter
Xn Y M VGND VNB sky130_fd_pr__nfet_01v8 w=1.95 l=0.15
Xp Y M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15
.ends
