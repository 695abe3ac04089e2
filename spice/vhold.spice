* vhold: Vmid divider, window taps for vmon, hold switch onto vctrl
.subckt vhold hold vctrl vmid tlo thi vdd vss
* 36 equal units, taps at 23/36 (thi), 17/36 (vmid) and 11/36 (tlo) of vdd
XR1 vdd t1 vss sky130_fd_pr__res_high_po w=1.41 l=2  $ w = 1.41 halves the unit to ~0.73 kohm, for settling onto the filter inside SETTLE
XR2 t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR3 t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR4 t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR5 t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR6 t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR7 t6 t7 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR8 t7 t8 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR9 t8 t9 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR10 t9 t10 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR11 t10 t11 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR12 t11 t12 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR13 t12 thi vss sky130_fd_pr__res_high_po w=1.41 l=2
XR14 thi t14 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR15 t14 t15 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR16 t15 t16 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR17 t16 t17 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR18 t17 t18 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR19 t18 vmid vss sky130_fd_pr__res_high_po w=1.41 l=2
XR20 vmid b1 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR21 b1 b2 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR22 b2 b3 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR23 b3 b4 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR24 b4 b5 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR25 b5 tlo vss sky130_fd_pr__res_high_po w=1.41 l=2
XR26 tlo b7 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR27 b7 b8 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR28 b8 b9 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR29 b9 b10 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR30 b10 b11 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR31 b11 b12 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR32 b12 b13 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR33 b13 b14 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR34 b14 b15 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR35 b15 b16 vss sky130_fd_pr__res_high_po w=1.41 l=2
XR36 b16 vss vss sky130_fd_pr__res_high_po w=1.41 l=2

* vmid filter
XCM vss vmid vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=20 m=17 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ ~20 pF, lvt so the gate is inverted at 0.8 V

* holdb
XI1 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ only the PMOS gate
XI2 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 x Wn

* hold switch
XTN vctrl hold vmid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, on near vmid at 1.71 V with body effect
XTP vctrl holdb vmid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2 x Wn

Cwvm vmid vss 5f  $ to vco_vi and the switch
Cwtl tlo vss 3f  $ to vmon
Cwth thi vss 3f
Cwhb holdb vss 1f  $ local
.ends vhold
