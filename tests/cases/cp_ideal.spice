* ideal stand-ins for the cp bench's gates and pump: both pulses end exactly 300 ps after the later
* leading edge (a matched line as the reset delay), each through 30 ps of RC, and the pump's current
* is iup and idn in proportion to up and dn, so that its charge is exactly the pulses' area
bnand na 0 v = {vdd} - min(v(su), v(sd))
tdelay na 0 endb 0 z0=50 td=300p
rterm endb 0 50
bup upi 0 v = min(v(su), v(endb))
rup upi up 1k
cup up 0 30f
bdn dni 0 v = {dnon} * min(v(sd), v(endb))
rdn dni dn 1k
cdn dn 0 30f
bpump 0 vctrl i = ({iup} * v(up) - {idn} * v(dn)) / {vdd}
