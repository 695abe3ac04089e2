* pump leaf, extracted by Magic
.subckt leaf a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=2 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.3 as=0.1 ps=1.0 w=2 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=2 l=1
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=4 l=0.5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2k pd=3 as=4 ps=5 w=2 l=0.5
X5 a a a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=2 l=0.5
X6 a vdd b vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.15 ps=1.3 w=2 l=0.5
Cw0 a b 1.5e-15
.ends leaf
