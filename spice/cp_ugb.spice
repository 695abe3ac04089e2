* cp_ugb: unity-gain buffer holding the pump's idle node at vctrl (inp = vctrl, out = idle)
* its offset is shared onto out at every switching of the pump and becomes static phase error, so the
* input pair and mirror are sized for offset first
.subckt cp_ugb inp out ibias icopy vdd vss
* bias
XMC icopy icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ diode for cp_core's copy, 2 x I_iref
XMT tail icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ tail 2 x I_iref, so slew and bandwidth follow Icp
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ diode for the bias block's 10 uA
XMS tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ standing 2.5 uA of the tail

* first stage
XM1 a out tail vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58  $ weak inversion and L 1 for vhi at 1.71 V and -40 C, area for offset
XM2 b inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58  $ matched to XM1
XM3 a a vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ area for offset, L 4 for the mirror's pole, lvt for inp = 0.45 V
XM4 b a vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matched to XM3

* second stage
XM5 out b vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 m=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ zero systematic offset over the window as drawn
XM6 out icopy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=40 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 10 x XMC: 2 x Icp, so 1.3 x Icp is left while it sources
XCC b cz sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ Miller, about 1 pF
XRZ cz out vss sky130_fd_pr__res_high_po w=0.69 l=9.5  $ 5 kohm against the Miller zero, which the tail's Icp share brings near crossover
XCO out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.8 pF, the switches' charge
.ends cp_ugb
