* divclk: inverter pair from the shaper output to the first div2 and to retime's clock;
* it keeps the 0.5 pF output node and its edges off the divider (DR11).
.subckt divclk in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small: adds about 4 fF to the shaper's output
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 x Wn, switching point near vdd/2
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives div2's and retime's clocks (about 20 fF with wire) in about 30 ps
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 x Wn
Cwmid mid vss 1f  $ local
Cwout out vss 5f  $ to the first div2 and to retime
.ends divclk
