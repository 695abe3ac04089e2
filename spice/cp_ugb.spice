* cp_ugb: unity-gain buffer that holds the pump's idle node at vctrl (inp = vctrl, out = idle).
* Two-stage Miller OTA: PMOS lvt input pair (reaches 1.25 V at 1.71 V with its tail: Vsg ~0.3 V in
* weak inversion), NMOS lvt mirror, NMOS common-source output with a PMOS lvt current-source load.
* ibias: a PMOS diode; the bias block sinks 10 uA (bias.iout_ugb) out of it. Tail 10 uA, output
* stage 120 uA so that it can source the full 100 uA pump current into idle (sinking is unlimited).
* Second-stage NMOS at the mirror's current density (W/L 24 x) for low systematic offset; input pair
* W=40 L=2 and mirror W=4 L=4 for an offset sigma of ~2 mV (0.4 ps of pump offset a mV).
.subckt cp_ugb inp out ibias vdd vss
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ PMOS diode, 10 uA from the bias block
XMT tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ tail 10 uA
XM1 a out tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ input (feedback side): wide for weak inversion, low Vsg and offset
XM2 b inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ input (vctrl side)
XM3 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror diode, 5 uA, lvt for headroom at inp = 0.45 V
XM4 b a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror, first-stage output b
XM5 out b vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 m=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ output NMOS: about the mirror's current density
XM6 out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ output load 120 uA
XCC b out sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ Miller capacitor ~0.51 pF
XCO out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ ~1.80 pF on idle: absorbs the switches' charge
* estimated wire loads
Cwout out vss 5f  $ output to cp_core's idle
Cwb b vss 2f  $ first-stage output
.ends cp_ugb
