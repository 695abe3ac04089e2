* singular
v1 a 0 1
r1 a b 1k
c1 c 0 1p
.control
op
.endc
.end
