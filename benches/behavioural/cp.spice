* Behavioural stand-in for cp: Icp out of vctrl's node while up, into it while dn (100 uA).
.subckt cp up dn vctrl iref iugb vdd vss
.param icp=100u
Bcp vss vctrl I = icp*(min(max(v(up,vss)/1.8,0),1) - min(max(v(dn,vss)/1.8,0),1))
Rleak vctrl vss 1e12
* the bias currents land in resistors where the pump's PMOS diodes would take them
Rref vdd iref 20k
Rugb vdd iugb 20k
.ends cp
