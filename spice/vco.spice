* vco: four vco_stage in a ring, the last one crossed, and vco_vi
.subckt vco vctrl en b0 b1 b2 iref outp outn vdd vss
xvi vctrl en ntail iref vdd vss vco_vi
x1 outp outn p2 n2 ntail b0 b1 b2 vdd vss vco_stage
x2 p2 n2 p3 n3 ntail b0 b1 b2 vdd vss vco_stage
x3 p3 n3 p4 n4 ntail b0 b1 b2 vdd vss vco_stage
x4 p4 n4 outn outp ntail b0 b1 b2 vdd vss vco_stage
.ends vco
