* Missing include file, a divider that includes a file that does not exist
.include nokit_models.sp
v1 a 0 1
r1 a 0 1k
.control
op
print v(a)
.endc
.end
