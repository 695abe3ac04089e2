* div2: TSPC divide-by-2, a Yuan-Svensson flop with its inverted output fed back, buffered q and qb
* its dynamic nodes leak away in tens of ns at ff 125 C, so it serves only the first two stages
.subckt div2 clk q qb vdd vss
* stage 1: p-stacked latch, transparent while clk is low
XMP1 a1 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 2 x Wn for the stack, sets x1's rise
XMP2 x1 clk a1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as MP1, stacked
XMN1 x1 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ small, x1 carries 3 fF
* stage 2: precharge while clk is low, evaluate while high
XMP3 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ precharge within half a period at 1.7 GHz
XMN2 x2 x1 a2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ the critical edge
XMN3 a2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ clocked foot, same as MN2
* stage 3: output stage, x3 = not x2 while clk is high
XMP4 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ feedback and buffer
XMN4 x3 x2 a3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ balanced against XMP4
XMN5 a3 clk vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ clocked foot
* buffers: qb = not x3, q = not qb
XMN6 qb x3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ light load on x3
XMP6 qb x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 x Wn, balanced edges
XMN7 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ next stage's clock, about 8 fF
XMP7 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 x Wn
* estimated wire loads
Cwx1 x1 vss 0.5f  $ local
Cwx2 x2 vss 0.5f  $ local
Cwx3 x3 vss 1f  $ local, feedback to stage 1
Cwqb qb vss 1f  $ local
Cwq q vss 2f  $ to the next stage
.ends div2
