# Cell sizing sweep

# Candidate slow stages: the pass gate, then the inverter's nMOS and pMOS, each as
# a sky130_fd_pr device with its W and L in microns
set candidates {
    inv_npass_i {
        n1 {pass {nfet_01v8 0.42 0.15} n {nfet_01v8 0.65 0.15} p {pfet_01v8_hvt 1.0 0.15}}
        n2 {pass {nfet_01v8_lvt 0.42 0.15} n {nfet_01v8 0.65 0.15} p {pfet_01v8_hvt 1.0 0.15}}
        n3 {pass {nfet_01v8 0.42 0.15} n {nfet_01v8 1.3 0.15} p {pfet_01v8_hvt 2.0 0.15}}
        n4 {pass {nfet_01v8_lvt 0.42 0.15} n {nfet_01v8 1.3 0.15} p {pfet_01v8_hvt 2.0 0.15}}
    }
    inv_ppass_i {
        p1 {pass {pfet_01v8_lvt 0.42 0.35} n {nfet_01v8 0.65 0.15} p {pfet_01v8_hvt 1.0 0.15}}
        p2 {pass {pfet_01v8_lvt 0.42 0.35} n {nfet_01v8 1.3 0.15} p {pfet_01v8_hvt 2.0 0.15}}
        p3 {pass {pfet_01v8 0.42 0.15} n {nfet_01v8 1.3 0.15} p {pfet_01v8_hvt 2.0 0.15}}
        p4 {pass {pfet_01v8_lvt 0.84 0.35} n {nfet_01v8 1.3 0.15} p {pfet_01v8_hvt 2.0 0.15}}
        p5 {pass {pfet_01v8_lvt 0.42 0.35} n {nfet_01v8 1.3 0.15} p {pfet_01v8_hvt 1.0 0.15}}
        p6 {pass {pfet_01v8_lvt 0.42 0.5} n {nfet_01v8 1.3 0.15} p {pfet_01v8_hvt 2.0 0.15}}
        p7 {pass {pfet_01v8_lvt 0.42 0.5} n {nfet_01v8 1.3 0.15} p {pfet_01v8_hvt 1.0 0.15}}
        p8 {pass {pfet_01v8_lvt 0.42 0.35} n {nfet_01v8 1.95 0.15} p {pfet_01v8_hvt 3.0 0.15}}
    }
}

# Corners of the sweep, the first being the one the range rule is judged at
set sizing_corners {tt_025C_1v80 ss_n40C_1v44}
