* bias: constant-gm (beta multiplier) reference with start-up and enable.
* MN1 (W/L) and MN2 (4 x W/L) with RB in MN2's source, equal currents forced by the PMOS mirror
* MP1/MP2: gm(MN1) = 2(1 - 1/sqrt(K))/RB = 1/RB (K = 4), I = 1/(2 k'(W/L) RB^2) ~ 10 uA at tt.
* Long L (4 um) and large area on every device: the output current's mismatch sets Icp's spread.
* RB is res_high_po w=1.41 l=46.1, the same unit (w = 1.41) as the loop filter's R, so Icp*R tracks.
* Outputs (NMOS sinks of the MN1 gate voltage, same W and L as MN1):
*   iout_cp : sinks 10 uA out of cp_core's iref (foot of a PMOS branch in the receiver, about vdd - 0.83 V)
*   iout_ugb: sinks 10 uA out of cp_ugb's ibias (a PMOS diode in the receiver, about vdd - 0.65 V)
* en = 0: MN1's gate held at vss and the PMOS gates at vdd, no current anywhere (start-up off too).
* Start-up: while the core is off (nb low), MS2 is off, MS1 (weak, long) pulls su high and MS3
* pulls the PMOS gate pb low to inject current; once nb rises, MS2 pulls su low and MS3 turns off.
.subckt bias en iout_cp iout_ugb vdd vss
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98  $ diode of the beta multiplier: W/L sets I for gm = 1/RB
XMN2 pb nb nr vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 m=4 ad=1.508 as=1.508 pd=10.98 ps=10.98  $ K = 4 x MN1
XRB nr vss vss sky130_fd_pr__res_high_po w=1.41 l=46.1  $ RB: same unit as the filter's R (w=1.41; 33 squares, ~10.9 kohm)
XMP1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ PMOS mirror, long L for supply rejection
XMP2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ PMOS diode of the mirror
* outputs
XMO1 iout_cp nb vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98  $ sink to cp_core iref, 1 x MN1 = 10 uA
XMO2 iout_ugb nb vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98  $ sink to cp_ugb ibias, 1 x MN1 = 10 uA
* enable
XMI1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ enable inverter
XMI2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ enable inverter
XME1 nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: hold MN1 gate at vss
XME2 pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ off: hold PMOS gates at vdd
* start-up
XMS1 su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up of su, on only when enabled (< 1 uA)
XMS2 su nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pulls su low once the core runs (nb ~ 0.6 V)
XMS3 pb su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ injects start-up current from the PMOS diode
XMS4 su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off: su at vss
* estimated wire loads
Cwnb nb vss 5f  $ NMOS gate line to the output sinks
Cwpb pb vss 3f  $ PMOS gate line
Cwsu su vss 1f  $ start-up node
.ends bias
