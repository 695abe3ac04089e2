* Behavioural stand-in for vhold: Vmid = 0.472 VDD, switched onto vctrl through 2 kohm while hold.
.subckt vhold hold vctrl vmid vdd vss
Rt vdd vmid 52.8k
Rb vmid vss 47.2k
Bsw vmid vctrl I = v(vmid,vctrl)/2k * min(max(v(hold,vss)/1.8,0),1)
.ends vhold
