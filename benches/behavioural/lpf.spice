* Behavioural stand-in for lpf: ideal R-C1 in shunt with C2 at the planned values (architecture, section 3).
.subckt lpf vctrl vss
R1 vctrl nz 10.9k
C1 nz vss 73p
C2 vctrl vss 4.9p
.ends lpf
