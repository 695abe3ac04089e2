* retime: TSPC flop on the /32 ripple output, clocked by divclk's output, so div's edge comes from
* the 640 MHz clock and not from the ripple chain
* the rising edge after the one that launched the ripple samples it, so the clock buffer's delay
* trades setup at ss against hold at ff
.subckt retime d clk q vdd vss
* local clock buffer, its delay moves sampling away from the ss ripple edge toward the ff one
XMNC1 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small, for its delay
XMPC1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 x Wn
XMNC2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four clocked gates, about 5 fF
XMPC2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 x Wn
* stage 1: x1 = not d while clk is low
XMP1 a1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 x Wn for the stack
XMP2 x1 ck a1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stacked with MP1
XMN1 x1 d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small, x1 carries a few fF
* stage 2: precharge while clk is low, x2 = d after the rising edge
XMP3 x2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge in half a 680 MHz cycle at ss
XMN2 x2 x1 a2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-NMOS stack
XMN3 a2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clocked foot
* stage 3: x3 = not x2 while clk is high, held while it is low
XMP4 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ balanced against the stack
XMN4 x3 x2 a3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-NMOS stack
XMN5 a3 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clocked foot
* output buffer: q's rise is made as fast as the reference's, because the detector's delay follows
* its input's edge
XMN6 o1 x3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load on x3
XMP6 o1 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 x Wn
XMN7 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ taper 2
XMP7 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 x Wn
XMN8 q o2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the detector's 10 um input NMOS
XMP8 q o2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2 x Wn, sets q's rise
Cwckb ckb vss 0.5f  $ local
Cwck ck vss 1f  $ local clock
Cwx1 x1 vss 0.5f  $ local
Cwx2 x2 vss 0.5f  $ local
Cwx3 x3 vss 0.5f  $ local
Cwo1 o1 vss 0.5f  $ local
Cwo2 o2 vss 0.5f  $ local
Cwq q vss 10f  $ route to the PFD
.ends retime
