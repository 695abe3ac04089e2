* lpf: behavioural stand-in, ideal R-C1 in shunt with C2 at the filter's values at tt
.subckt lpf vctrl vss
R1 vctrl nz 4.466k
C1 nz vss 178.2p
C2 vctrl vss 11.27p
.ends lpf
