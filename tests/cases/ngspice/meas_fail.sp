* a measure that fails
v1 a 0 pulse(0 1 1n 100p 100p 1n 2n)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 5n
meas tran terr when v(b)=5 rise=1
.endc
.end
