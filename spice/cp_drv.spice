* cp_drv: single-to-differential switch driver, four inverters against a pass gate and three inverters,
* the third stages cross-coupled ("A phase-locked loop design for high-speed readout circuits", title
* translated, Laser & Infrared 2025 no. 3, section 3.2)
* the chains' delay mismatch enters the pump's offset directly, so the sizes are large and the pass
* gate's size balances the pump's net charge at zero skew
.subckt cp_drv in outp outn vdd vss
* true chain
XP1n p1 in vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ stage 1
XP1p p1 in vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ stage 1
XP2n p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.1136 as=1.1136 pd=8.26 ps=8.26  $ stage 2
XP2p p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.68 l=0.15 ad=2.2272 as=2.2272 pd=15.94 ps=15.94  $ stage 2
XP3n p3 p2 vss vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 ad=1.6704 as=1.6704 pd=12.1 ps=12.1  $ stage 3, cross-coupled with n3
XP3p p3 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=11.52 l=0.15 ad=3.3408 as=3.3408 pd=23.62 ps=23.62  $ stage 3, cross-coupled with n3
XP4n outp p3 vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.15 ad=2.5056 as=2.5056 pd=17.86 ps=17.86  $ stage 4, S2 and S3 gates
XP4p outp p3 vdd vdd sky130_fd_pr__pfet_01v8 w=17.28 l=0.15 ad=5.0112 as=5.0112 pd=35.14 ps=35.14  $ stage 4
* complement chain
XTGn in vdd n1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ pass gate, one inverter's delay
XTGp in vss n1 vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ pass gate, always on
XN2n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.1136 as=1.1136 pd=8.26 ps=8.26  $ stage 2
XN2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.68 l=0.15 ad=2.2272 as=2.2272 pd=15.94 ps=15.94  $ stage 2
XN3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 ad=1.6704 as=1.6704 pd=12.1 ps=12.1  $ stage 3, cross-coupled with p3
XN3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=11.52 l=0.15 ad=3.3408 as=3.3408 pd=23.62 ps=23.62  $ stage 3, cross-coupled with p3
XN4n outn n3 vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=0.15 ad=2.5056 as=2.5056 pd=17.86 ps=17.86  $ stage 4
XN4p outn n3 vdd vdd sky130_fd_pr__pfet_01v8 w=17.28 l=0.15 ad=5.0112 as=5.0112 pd=35.14 ps=35.14  $ stage 4
* cross-coupling
XX1n n3 p3 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ p3 -> n3
XX1p n3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74  $ p3 -> n3
XX2n p3 n3 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ n3 -> p3
XX2p p3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74  $ n3 -> p3
.ends cp_drv
