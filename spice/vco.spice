* vco: parent, wiring only. Four vco_stage in a ring, the last one crossed, plus vco_vi.
* Ports: vctrl vmid en b0 b1 b2 outp outn vdd vss
* Ring nets p1/n1 .. p4/n4; outp/outn = p1/n1 (the inputs of stage 1, crossed outputs of stage 4).
.subckt vco vctrl vmid en b0 b1 b2 outp outn vdd vss
xvi vctrl vmid en ntail nleg vdd vss vco_vi
x1 outp outn p2 n2 ntail nleg b0 b1 b2 vdd vss vco_stage
x2 p2 n2 p3 n3 ntail nleg b0 b1 b2 vdd vss vco_stage
x3 p3 n3 p4 n4 ntail nleg b0 b1 b2 vdd vss vco_stage
x4 p4 n4 outn outp ntail nleg b0 b1 b2 vdd vss vco_stage
.ends vco
