* vco_stage: differential delay cell of the ring, non-inverting as drawn
* the cross-coupled loads must stay below about half the diode, since at two thirds the cell turns
* hysteretic at low current and the ring falls to a fraction of its frequency
.subckt vco_stage inp inn outp outn ntail b0 b1 b2 vdd vss

* input pair
XM1 outn inp tl vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 2 x Lmin, lvt for the tail's headroom at ss -40 C
XM2 outp inn tl vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ matched to XM1

* loads: diode and cross-coupled pfet
XM3 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ diode load, lvt at its minimum L
XM4 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ matched to XM3
XM5 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ 0.43 of the diode, gain 2.5, no hysteresis
XM6 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13 l=0.35 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ matched to XM5

* always-on tail
XMT tl ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=1.5 m=28 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ band 0 below 640 / 1.08 MHz 50 mV above vlo at ff 125 C 1.89 V, as drawn and extracted

* switched legs 1x, 2x, 4x
XS0 tl b0 l0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ small drop at the leg's largest current
XL0 l0 ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=1.5 m=13 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ the largest step, 1.39 in current, its half-step landing inside vmon's trip points
XS1 tl b1 l1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 x XS0
XL1 l1 ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=1.5 m=26 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2 x XL0
XS2 tl b2 l2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 x XS0
XL2 l2 ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=1.5 m=52 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ band 7 above 640 x 1.08 MHz 50 mV below vhi at ss -40 C 1.71 V, as drawn and extracted
.ends vco_stage
