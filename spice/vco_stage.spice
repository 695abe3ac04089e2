* vco_stage: one differential delay cell of the 4-stage ring (first cut).
* Ports: inp inn outp outn ntail nleg b0 b1 b2 vdd vss
* Non-inverting as drawn: inp high pulls outn low (outp follows inp); the parent crosses the last stage.
* Pair: nfet_01v8_lvt at 2 x Lmin (speed with less flicker). Loads: PMOS diode + cross-coupled PMOS,
* pfet_01v8_lvt (pfet_01v8's |Vth| ~1 V would pull the output common mode down to ~0.7 V and starve
* the tail); cross 2/3 of the diode, so the load stays a positive resistance and the swing is bounded.
* Tail: unit device nfet_01v8 w=2 l=1 (long L: flicker, and the same unit as the vco_vi reference
* diodes, 8 units each, ~9 uA a unit at tt):
*   tail   (gate ntail, 20 units): the vctrl part, 2.5 x the vco_vi control current (118-250 uA)
*   base   (gate nleg, 4 units):   always on, sets band 0's floor with the tail at vctrl = 0.5 V
*   legs   (gate nleg, 10/20/40 units) switched by b0/b1/b2: the band step, binary (~93 uA a step)
* The ring's frequency rises less than linearly with current (the swing grows with it), so the
* low bands have the larger span and step; the leg unit (10) against the tail (20) keeps the
* adjacent-band overlap >= 30 % at the bottom, where it is least.
.subckt vco_stage inp inn outp outn ntail nleg b0 b1 b2 vdd vss
XM1 outn inp tl vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 2 x Lmin; W for ~1 GHz at band 7 with ~0.75 mA
XM2 outp inn tl vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ matched to XM1
XM3 outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ diode load, lvt Lmin 0.35; 2 x Wn
XM4 outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ matched to XM3
XM5 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cross-coupled, 2/3 of the diode
XM6 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matched to XM5
* tail mirrored from ntail
XMT tl ntail vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 20 units
* base leg, always on
XMB tl nleg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 units
* switched legs 1x, 2x, 4x
XS0 tl b0 l0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ switch, W with its leg's current
XL0 l0 nleg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1x: 10 units
XS1 tl b1 l1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 x XS0
XL1 l1 nleg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x: 20 units
XS2 tl b2 l2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 x XS0
XL2 l2 nleg vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4x: 40 units
* estimated wire loads
Cwp outp vss 4f  $ to the next stage (and the shaper)
Cwn outn vss 4f  $ to the next stage (and the shaper)
Cwt tl vss 2f  $ local tail node
.ends vco_stage
