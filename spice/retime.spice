* retime: two flops on the /32 ripple output, so div's edge comes from the 640 MHz clock and not
* from the ripple chain
* the ripple settles 0.7 to 1.4 ns after its launching edge, so the next divclk edge at 680 MHz
* leaves it only about 0.2 ns of setup at ss. The first flop samples it on the /2 clock (two periods),
* and a slow inverter chain places its output near the middle of divclk's cycle for the final flop
.subckt retime d half clk q vdd vss
* first flop's clock buffer, on the /2 output
XMNH1 hckb half vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ one small gate pair on d1
XMPH1 hckb half vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 x Wn
XMNH2 hck hckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four clocked gates, as ck
XMPH2 hck hckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 x Wn
* first flop: y3 = not d after the rising edge of the /2 clock
XMPF1 b1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 x Wn for the stack
XMPF2 y1 hck b1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stacked with MPF1
XMNF1 y1 d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ d5's load as before
XMPF3 y2 hck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the final flop
XMNF2 y2 y1 b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-NMOS stack
XMNF3 b2 hck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clocked foot
XMPF4 y3 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ balanced against the stack
XMNF4 y3 y2 b3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two-NMOS stack
XMNF5 b3 hck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clocked foot
* delay chain, sampled = d
XMNE1 e1 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ l = 0.5 for delay, the chain 0.3 to 0.4 ns at ff
XMPE1 e1 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2 x Wn
XMNE2 e2 e1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as MNE1
XMPE2 e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2 x Wn
XMNE3 sampled e2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as MNE1
XMPE3 sampled e2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2 x Wn
* final flop's clock buffer
XMNC1 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small, for its delay
XMPC1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 x Wn
XMNC2 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ four clocked gates, about 5 fF
XMPC2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 x Wn
* stage 1: x1 = not sampled while clk is low
XMP1 a1 sampled vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 x Wn for the stack
XMP2 x1 ck a1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stacked with MP1
XMN1 x1 sampled vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small, x1 carries a few fF
* stage 2: precharge while clk is low, x2 = sampled after the rising edge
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
Cwhckb hckb vss 0.5f  $ local
Cwhck hck vss 1f  $ local clock
Cwy1 y1 vss 0.5f  $ local
Cwy2 y2 vss 0.5f  $ local
Cwy3 y3 vss 0.5f  $ local
Cwe1 e1 vss 0.5f  $ local
Cwe2 e2 vss 0.5f  $ local
Cwsampled sampled vss 1f  $ to the final flop
Cwckb ckb vss 0.5f  $ local
Cwck ck vss 1f  $ local clock
Cwx1 x1 vss 0.5f  $ local
Cwx2 x2 vss 0.5f  $ local
Cwx3 x3 vss 0.5f  $ local
Cwo1 o1 vss 0.5f  $ local
Cwo2 o2 vss 0.5f  $ local
Cwq q vss 10f  $ route to the PFD
.ends retime
