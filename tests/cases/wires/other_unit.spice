.subckt cell a b vdd vss
XMN1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ size
Cwa a vss 0.5f  $ local
Cwb b vss 0.004p
Cload b vss 10f
.ends cell
