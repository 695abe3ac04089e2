* outbuf: tapered inverter chain from the shaper's output to clk_out and its 0.5 pF
.subckt outbuf in out vdd vss
XMN1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small load on the shaper
XMP1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 x Wn
XMN2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ taper x3
XMP2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2 x Wn
XMN3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ taper x3
XMP3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ 2 x Wn
XMN4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ drives the 0.5 pF
XMP4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 2 x Wn
Cwn1 n1 vss 1f  $ local
Cwn2 n2 vss 2f  $ local
Cwn3 n3 vss 5f  $ wide gates
Cwout out vss 10f  $ to the clock trunk
.ends outbuf
