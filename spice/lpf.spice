* lpf: loop filter, series R-C1 in shunt with C2
* C2 is sized with the pump's and vco_vi's load on vctrl
.subckt lpf vctrl vss
XR1 vctrl nz vss sky130_fd_pr__res_high_po w=1.41 l=18.18  $ fz = 0.2 MHz, vco_vi's resistor unit
XC1 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=98  $ C1 = 15/16 of Ctot = 4 Icp Kv / (N wc^2) at the tt lock point, fc = 0.8 MHz
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=31 m=6  $ C1/C2 = 15 with the 0.5 pF of pump and vco_vi
Cwnz nz vss 25f  $ wire across the C1 array
.ends lpf
