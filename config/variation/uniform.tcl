# Uniform variation model

# One sigma for each device type and one for the length, each divided by the root of
# a card's fingers. The Vth sigmas were the kit's own sigma of the slow-stage inverter
# devices of the project's cells as first sized (15.5 mV for the nfet_01v8 at 1.3/0.15,
# 10.3 mV for the pfet_01v8_hvt at 2.0/0.15), rounded to keep them 1.5 times apart, so
# that a swap of VthN and VthP shows in the extraction. The cells were sized again on
# the extracted inv_1 stages, and the model was kept as it was.
set rule uniform
set sigma_vth {n 0.015 p 0.010}
set sigma_l 1e-9
