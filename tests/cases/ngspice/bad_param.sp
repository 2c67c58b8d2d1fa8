* Bad parameter expression, a resistance of an unbalanced expression
.param load = {2 * (1k + }
v1 a 0 1
r1 a 0 {load}
.control
op
print v(a)
.endc
.end
