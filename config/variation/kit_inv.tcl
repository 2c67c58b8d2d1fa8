# Kit-like variation model of the extraction

# The kit's own sigma of one finger of the hd inv_1 devices, from the kit sigma probe
# (30.07 mV for the nfet_01v8 at 0.65/0.15 and 15.19 mV for the pfet_01v8_hvt at
# 1.0/0.15), rounded, for every device alike, and 1 nm for the length
set rule uniform
set sigma_vth {n 0.030 p 0.015}
set sigma_l 1e-9
