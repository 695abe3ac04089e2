* vhold: behavioural stand-in, taps at 23/36 (thi), 17/36 (vmid) and 11/36 (tlo) of vdd, vmid onto vctrl
* through 2 kohm while hold
.subckt vhold hold vctrl vmid tlo thi vdd vss
Rt vdd thi 36.11k
Rm thi vmid 16.67k
Rb vmid tlo 16.67k
Rl tlo vss 30.56k
Bsw vmid vctrl I = v(vmid,vctrl)/2k * min(max(v(hold,vss)/1.8,0),1)
.ends vhold
