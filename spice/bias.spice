* bias: constant-gm (beta multiplier) reference with start-up and enable, sinking the idle buffer's bias
* the core has a second, zero-current state, so the start-up branch (XMS1-XMS3) pulls pb low until nb rises
.subckt bias en iout_ugb vdd vss
* beta multiplier
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98  $ 10 uA at gm = 1/RB, long L
XMN2 pb nb nr vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 m=4 ad=1.508 as=1.508 pd=10.98 ps=10.98  $ K = 4: gm(MN1) = 1/RB
XRB nr vss vss sky130_fd_pr__res_high_po w=1.41 l=46.1  $ 33 squares of the filter's resistor unit
XMP1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ long L for supply rejection
XMP2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matched to XMP1

* output
XMO2 iout_ugb nb vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98  $ 1 x MN1: 10 uA into cp_ugb's diode

* enable
XMI1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
XMI2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum inverter
XME1 nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: MN1's gate to vss
XME2 pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ off: PMOS gates to vdd

* start-up
XMS1 su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, under 1 uA
XMS2 su nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ overrides XMS1 once nb rises
XMS3 pb su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ start-up current into pb
XMS4 su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: su to vss

* estimated wire loads
Cwnb nb vss 5f  $ gate line to the output
Cwpb pb vss 3f  $ PMOS gate line
Cwsu su vss 1f  $ start-up node
.ends bias
