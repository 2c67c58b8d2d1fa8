# Cell table

# The specification's six kit cells. make extracts the layout of each in both libraries,
# and the kit sigma probe reads their devices.
set kit_cells {inv_1 nand2_2 a21oi_1 mux2_1 xor2_1 buf_8}

# Cells of the written libraries, and of the committed sample by library, by short name. The
# sample covers each mechanism once in the library where it differs: inv_1 in both (slew derate,
# m-finger cards) and mux2_1 in hd (side states, one group per sense).
set cells {inv_1 nand2_2 a21oi_1 mux2_1 xor2_1 buf_8}
set sample_cells {hd {inv_1 mux2_1} hdll {inv_1}}

# Ring pin, side-pin ties and output of each ring cell, and the devices that the
# range rule shifts. The project's own cells name their netlist too. A cell that follows
# its ring pin names the inverting cell that closes its ring, which is placed as stage 1.
set ring_cells {
    inv_1 {input A output Y ties {} sensitive *}
    nand2_2 {input A output Y ties {B 1} sensitive *}
    a21oi_1 {input A1 output Y ties {A2 1 B1 0} sensitive *}
    mux2_1 {input S output X ties {A0 1 A1 0} sensitive *}
    xor2_1 {input A output X ties {B 1} sensitive *}
    buf_8 {input A output X ties {} closing inv_1 sensitive *}
    inv_npass_i {input A output Y ties {} own cells/inv_npass_i.spice sensitive {Xpass Xn}}
    inv_ppass_i {input A output Y ties {} own cells/inv_ppass_i.spice sensitive {Xpass Xp}}
}

# Homogeneous rings, seven stages of one kit cell and the closing cell of a follower,
# that make sweeps in both libraries and make sample sweeps by library
set homogeneous_rings {inv_1 nand2_2 a21oi_1 mux2_1 xor2_1 buf_8}
set sample_homogeneous_rings {hd {inv_1 mux2_1} hdll {inv_1}}

# Stages of each extraction ring, in ring order. The last stage drives the measured
# node, so the slow stage comes first and an inv_1 restores its output levels.
set ring_types {
    inv_std {inv_1 inv_1 inv_1 inv_1 inv_1 inv_1 inv_1}
    npass_i {inv_npass_i inv_1 inv_1 inv_1 inv_1 inv_1 inv_1}
    ppass_i {inv_ppass_i inv_1 inv_1 inv_1 inv_1 inv_1 inv_1}
}
