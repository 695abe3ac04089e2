* pfd: tri-state phase-frequency detector, two TSPC flops with D = 1 and a delayed AND reset
* b has no clocked pull-up: it falls at its clock's rising edge and rises only with reset, and a
* keeper holds it in between, so an output stays high until reset however long the other input idles
* with pfd_en high the flops' state at the DC point is undefined: start a run with pfd_en low
* the logic is six times a minimum design because its path mismatch sets the offset's sigma
.subckt pfd ref div pfd_en up dn vdd vss
* matched input buffers
XIR1n refb ref vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74  $ input inverter, switching near Vtn: its delay hardly moves with the input's edge
XIR1p refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ weak: only the falling input edge needs it
XIR2n clkr refb vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ drives the flop clock (3 gates)
XIR2p clkr refb vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74  $ drives the flop clock (3 gates)
XID1n divb div vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74  $ input inverter, same as ref
XID1p divb div vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ input inverter, same as ref
XID2n clkd divb vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ same as ref
XID2p clkd divb vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.15 ad=2.9232 as=2.9232 pd=20.74 ps=20.74  $ same as ref
* flop U, clkr to up
XMU1 xU rst vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ precharge a: series with clk
XMU2 aU clkr xU vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ precharge a while clk low
XMU3 aU rst vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ reset pulls a low (beats the weak high hold)
XMU4 aU bU kU vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper low (weak)
XMU5 kU clkr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper low, only while clk high
XMU6 aU bU vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper high (weak): holds a while b low
XMU7 bU aU vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ b rises when reset takes a low
XMU8 bU aU yU vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ pull-down, a
XMU9 yU clkr vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ pull-down, clk: b falls at the rising edge
XMU10 bU up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper high on b (weak): holds b after reset while clk is low
XMU11 bU up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper low on b (weak): holds the output after clk falls
XMU12 up bU vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ output inverter: drives cp_drv and the reset NAND
XMU13 up bU vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ output inverter
CwaU aU vss 1f  $ local
CwbU bU vss 1f  $ local
Cwup up vss 3f  $ to cp_drv and reset NAND
* flop D, clkd to dn
XMD1 xD rst vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ precharge a: series with clk
XMD2 aD clkd xD vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ precharge a while clk low
XMD3 aD rst vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ reset pulls a low (beats the weak high hold)
XMD4 aD bD kD vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper low (weak)
XMD5 kD clkd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper low, only while clk high
XMD6 aD bD vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper high (weak): holds a while b low
XMD7 bD aD vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ b rises when reset takes a low
XMD8 bD aD yD vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ pull-down, a
XMD9 yD clkd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ pull-down, clk: b falls at the rising edge
XMD10 bD dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper high on b (weak): holds b after reset while clk is low
XMD11 bD dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeper low on b (weak): holds the output after clk falls
XMD12 dn bD vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ output inverter: drives cp_drv and the reset NAND
XMD13 dn bD vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ output inverter
CwaD aD vss 1f  $ local
CwbD bD vss 1f  $ local
Cwdn dn vss 3f  $ to cp_drv and reset NAND
* reset: NAND(up, dn), delay, NAND with pfd_en
XRN1 nd up vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ NAND(up,dn)
XRN2 nd dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ NAND(up,dn)
XRN3 nd up r1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ NAND(up,dn): two stacks in opposite order load up and dn alike
XRN4 r1 dn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ NAND(up,dn)
XRN5 nd dn r3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ NAND(up,dn), dn on top
XRN6 r3 up vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ NAND(up,dn)
XDL1n dl1 nd vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ reset delay: the pulse must outlast both pump currents' rise to 90 % at vlo
XDL1p dl1 nd vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ reset delay stage
Cwdl1 dl1 vss 2f  $ local
XDL3n dl2 dl1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ reset delay stage; L trims the pulse, whose length adds to the static phase error
XDL3p dl2 dl1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ reset delay stage
Cwdl2 dl2 vss 2f  $ local
XDL4n dl3 dl2 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ reset delay stage
XDL4p dl3 dl2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.18 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ reset delay stage
Cwdl3 dl3 vss 2f  $ local
XDL2n ndd dl3 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ reset delay stage
XDL2p ndd dl3 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66  $ reset delay stage
Cwndd ndd vss 2f  $ local
XRE1 rst ndd vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ NAND(ndd, pfd_en): rst = (up.dn) + /pfd_en
XRE2 rst pfd_en vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ pfd_en = 0 holds rst high
XRE3 rst ndd r2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ NAND
XRE4 r2 pfd_en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ NAND
Cwnd nd vss 2f  $ local
Cwrst rst vss 4f  $ reset line to both flops
.ends pfd
