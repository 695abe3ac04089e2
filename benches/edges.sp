edges: the detector's delay from ref and from div at VDD/2 to up and dn, div from the retimer
.include ../spice/pfd.spice
.include ../spice/cp_drv.spice
.include ../spice/divclk.spice
.include ../spice/retime.spice

.csparam vddp={vdd}

vdd vdd 0 {vdd}
* pfd_en rises after the DC point: with it high there, the detector's state is undefined
vpe pes 0 pulse(0 {vdd} 0.5n 100p 100p 1 2)
rpe pes pfd_en 1k

* the reference as the loop bench drives it: 100 ps edges through 200 ohm
vref refs 0 pulse(0 {vdd} 3.4n 100p 100p 24.9n 50n)
rref1 refs ref1 200
rref2 refs ref2 200

* div from the retimer, clocked through divclk from a 640 MHz edge; d5 rises between two clock edges
* of its first flop, whose clock runs here at divclk's rate and as late as d1, so that its first edge
* clears the flop before d5 rises
vck cks 0 pulse(0 {vdd} 1.8n 60p 60p 0.72n 1.5625n)
rck cks cki 100
xclk cki ck vdd 0 divclk
Cwdivider ck 0 20f  $ the first div2's clock
vhalf halfs 0 pulse(0 {vdd} 0.47n 60p 60p 0.72n 1.5625n)
rhalf halfs half 100
Cwhalf half 0 2f  $ as d1
vd5 d5s 0 pulse(0 {vdd} 1n 100p 100p 24.9n 50n)
rd5 d5s d5 1k
xrt d5 half ck div1 vdd 0 retime
Cwdiv1 div1 0 10f  $ route to the detector, as in pll

* div driven and loaded as ref: the detector's own path mismatch
rdiv2 refs div2 200
Cwdiv2 div2 0 10f  $ as div1
Cwref2 ref2 0 10f  $ as div2

xpfd1 ref1 div1 pfd_en up1 dn1 vdd 0 pfd
xpfd2 ref2 div2 pfd_en up2 dn2 vdd 0 pfd

* the logic's clk_div inverter on each div, and its copy on ref2
xl1n l1 div1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xl1p l1 div1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl2n l2 div2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xl2p l2 div2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl3n l3 ref2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xl3p l3 ref2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwl1 l1 0 2f  $ local
Cwl2 l2 0 2f  $ local
Cwl3 l3 0 2f  $ local

* the pump's drivers load up and dn
xu1 up1 u1p u1n vdd 0 cp_drv
xd1 dn1 d1p d1n vdd 0 cp_drv
xu2 up2 u2p u2n vdd 0 cp_drv
xd2 dn2 d2p d2n vdd 0 cp_drv
Cwup1 up1 0 5f  $ to cp_drv and the reset gate
Cwdn1 dn1 0 5f  $ to cp_drv and the reset gate
Cwup2 up2 0 5f  $ to cp_drv and the reset gate
Cwdn2 dn2 0 5f  $ to cp_drv and the reset gate

.options method=trap reltol=1e-4

.control
let vh = vddp / 2
let vlo = 0.1 * vddp
let vhi = 0.9 * vddp
set vhs = "$&vh"
set vlos = "$&vlo"
set vhis = "$&vhi"
tran 1p 7n 0 2p

* edges after 3 ns: the retimer's first clock edges settle its state
meas tran tr when v(ref1)=$vhs rise=1 td=3n
meas tran tu when v(up1)=$vhs rise=1 td=3n
meas tran td when v(div1)=$vhs rise=1 td=3n
meas tran tn when v(dn1)=$vhs rise=1 td=3n
meas tran tr2 when v(ref2)=$vhs rise=1 td=3n
meas tran tu2 when v(up2)=$vhs rise=1 td=3n
meas tran td2 when v(div2)=$vhs rise=1 td=3n
meas tran tn2 when v(dn2)=$vhs rise=1 td=3n
meas tran r10 when v(ref1)=$vlos rise=1 td=3n
meas tran r90 when v(ref1)=$vhis rise=1 td=3n
meas tran d10 when v(div1)=$vlos rise=1 td=3n
meas tran d90 when v(div1)=$vhis rise=1 td=3n

let ref_rise_ps = (r90 - r10) * 1e12
let div_rise_ps = (d90 - d10) * 1e12
let ref_path_ps = (tu - tr) * 1e12
let div_path_ps = (tn - td) * 1e12
let edge_part_ps = ref_path_ps - div_path_ps
let detector_part_ps = (tu2 - tr2 - tn2 + td2) * 1e12
print ref_rise_ps div_rise_ps ref_path_ps div_path_ps edge_part_ps detector_part_ps
.endc
.end
