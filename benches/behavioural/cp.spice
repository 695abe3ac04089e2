* cp: behavioural stand-in, 10 x the reference current that the oscillator sinks out of iref, out of
* vctrl while up and into it while dn
.subckt cp up dn vctrl iref iugb vdd vss
Rref vdd iref 20k
Rugb vdd iugb 20k
Bcp vss vctrl I = 10*v(vdd,iref)/20k*(min(max(v(up,vss)/1.8,0),1) - min(max(v(dn,vss)/1.8,0),1))
Rleak vctrl vss 1e12
.ends cp
