* outbuf: behavioural stand-in, non-inverting comparator with a 30 ohm output
.subckt outbuf in out vdd vss
Bob raw vss V = 0.9 + 0.9*tanh(20*(v(in,vss) - 0.9))
Rob raw out 30
.ends outbuf
