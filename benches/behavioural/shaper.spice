* shaper: behavioural stand-in, comparator of inp against inn with 30 ps edges
.subckt shaper inp inn out vdd vss
Bsh raw vss V = 0.9 + 0.9*tanh(20*v(inp,inn))
Rsh raw out 100
Csh out vss 0.2p
.ends shaper
