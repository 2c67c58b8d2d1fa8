# Recovery variation model

# The injected truth of the recovery: 15 mV for an nMOS and 10 mV for a pMOS, 1.5 times
# apart so that a swap of the two columns shows, and a length sigma of 5 nm, which the
# extraction budget resolves where 1 nm is not
set rule uniform
set sigma_vth {n 0.015 p 0.010}
set sigma_l 5e-9
