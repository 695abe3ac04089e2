* cp_ugb: unity-gain buffer holding the pump's idle node at vctrl (inp = vctrl, out = idle)
* its offset is shared onto out at every switching of the pump and becomes static phase error, so the
* input pair and mirror are sized for offset first
.subckt cp_ugb inp out ibias vdd vss
* bias
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ diode for the bias block's 10 uA
XMT tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ tail 10 uA

* first stage
XM1 a out tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58  $ weak inversion for 1.25 V at 1.71 V, area for offset
XM2 b inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58  $ matched to XM1
XM3 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ area for offset, lvt for inp = 0.45 V
XM4 b a vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matched to XM3

* second stage
XM5 out b vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ zero systematic offset at the lock point
XM6 out ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 120 uA, the sink's current while up is on
XCC b out sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ Miller, about 1 pF, for the mirror's pole
XCO out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.8 pF, the switches' charge
.ends cp_ugb
