* harmless lines with the word error
v1 a 0 pulse(0 1 1n 100p 100p 1n 2n)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 5n
echo timing error budget = 3 ps
let error_ps = 2
print error_ps
echo no errors in this line
.endc
.end
