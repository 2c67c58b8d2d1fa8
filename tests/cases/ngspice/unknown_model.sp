* Unknown model, a diode that names no model
v1 a 0 1
d1 a 0 nokit_diode
.control
op
print v(a)
.endc
.end
