* divclk: inverter pair from the shaper's output to the first div2 and retime's clock, keeping the
* 0.5 pF output node off the divider
.subckt divclk in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 4 fF on the shaper
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 x Wn
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ div2's and retime's clocks, about 20 fF
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 x Wn
Cwmid mid vss 1f  $ local
Cwout out vss 5f  $ to div2 and retime
.ends divclk
