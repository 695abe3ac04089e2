* div2: TSPC divide-by-2 (Yuan-Svensson true single-phase flop with its inverted output fed back),
* rising-edge triggered, buffered q and qb. The divider's first two stages, sized for the first:
* it must divide up to 1.7 GHz at ff, 1.25 GHz at tt and 0.9 GHz at ss (DR1). Its dynamic nodes
* leak away in tens of ns at ff and 125 C, so the slower stages are div2s.
* x1: clk-low transparent stage (x1 = not x3); x2: precharged high while clk is low, evaluates
* x1 on the rising edge; x3 = not x2 while clk is high, held while clk is low (state node).
.subckt div2 clk q qb vdd vss
* stage 1: p-stacked latch, transparent while clk is low
XMP1 a1 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 2 x Wn against the two-PMOS stack, sets x1's rise
XMP2 x1 clk a1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as MP1, stacked
XMN1 x1 x3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ pulls x1 low; small, only x1's 3 fF to move
* stage 2: precharge (clk low) / evaluate (clk high)
XMP3 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ precharges x2 within a half period at 1.7 GHz
XMN2 x2 x1 a2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two-NMOS stack discharges x2 fast: the critical edge
XMN3 a2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ clocked foot, same as MN2
* stage 3: output stage, x3 = not x2 while clk is high
XMP4 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ pulls x3 high; drives the feedback and the buffer
XMN4 x3 x2 a3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ two-NMOS stack, balanced against MP4
XMN5 a3 clk vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ clocked foot
* buffers: qb = not x3 (light load on the state node), q = not qb drives the next stage's clock
XMN6 qb x3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum-ish: keeps x3's load small
XMP6 qb x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 x Wn, balanced edges
XMN7 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the next stage's clock (about 8 fF) or retime
XMP7 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 x Wn
* estimated wire loads of the compact cell
Cwx1 x1 vss 0.5f  $ local
Cwx2 x2 vss 0.5f  $ local
Cwx3 x3 vss 1f  $ local, feedback to stage 1
Cwqb qb vss 1f  $ local
Cwq q vss 2f  $ to the next stage
.ends div2
