* Unknown subcircuit, an instance of a subcircuit that is not defined
v1 a 0 1
x1 a 0 nokit_cell
.control
op
print v(a)
.endc
.end
