# Uniform variation model

# One sigma for each device type and one for the length, each divided by the root of
# a card's fingers. The Vth sigmas are the kit's own sigma of the slow-stage inverter
# devices of the project's cells (15.5 mV for the nfet, 10.3 mV for the pfet), rounded
# to keep them 1.5 times apart, so that a swap of VthN and VthP shows in the extraction.
set rule uniform
set sigma_vth {n 0.015 p 0.010}
set sigma_l 1e-9
