* vco: four vco_stage in a ring, the last one crossed, and vco_vi
* the stages are folded two over two (x1 x2 above, x4 x3 below, the lower row mirrored), so x1 to x2
* and x3 to x4 abut, and the wires x2 to x3 and x4 back to x1 run down and up one stage's height
.subckt vco vctrl en b0 b1 b2 iref outp outn vdd vss
xvi vctrl en ntail iref vdd vss vco_vi
x1 outp outn p2 n2 ntail b0 b1 b2 vdd vss vco_stage
x2 p2 n2 p3 n3 ntail b0 b1 b2 vdd vss vco_stage
x3 p3 n3 p4 n4 ntail b0 b1 b2 vdd vss vco_stage
x4 p4 n4 outn outp ntail b0 b1 b2 vdd vss vco_stage

* estimated wire loads: metal 4, 0.4 um wide at 0.077 fF/um (8.42 aF/um2 and 36.7 aF/um a side);
* ntail 0.6 um wide at 0.079 fF/um
Cwp3 p3 vss 4.6f  $ x2 down to x3, 60 um
Cwn3 n3 vss 4.6f  $ x2 down to x3, 60 um
Cwop outp vss 4.6f  $ x4 up to x1, 60 um
Cwon outn vss 4.6f  $ x4 up to x1, 60 um
Cwnt ntail vss 6.3f  $ vco_vi beside the ring, across both rows, 80 um
.ends vco
