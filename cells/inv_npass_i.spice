* INV-NPASS-I slow stage
.subckt inv_npass_i A VGND VNB VPB VPWR Y

* Pass gate on at VPWR, so node M rises only to VPWR less its threshold
Xpass A VPWR M VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* Inverter
Xn Y M VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xp Y M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
