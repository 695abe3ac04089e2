* unknown subckt
v1 a 0 1
x1 a 0 nosuchcell
.control
op
.endc
.end
