* cp_core: cascoded source and sink, always on, steered by S1-S4 to out or to idle
* the units' large gates make the reference lag vctrl, the sink's copy more than the source's, so Iup
* and Idn differ while vctrl moves fast. Benches must ramp vctrl slowly.
.subckt cp_core upp upn dnp dnn out idle ibuf iref vdd vss

* source reference
XMP1 p1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ area for matching, W/L 20 for Vdsat
XMP1C pg iref p1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ standard Vt for headroom at ff 125 C
XRP pg iref vss sky130_fd_pr__res_high_po w=0.69 l=28  $ self-bias, sets the units' Vsd

* sink reference
XMP2 p2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=6 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ as XMP1
XMP2C ncas iref p2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as XMP1C
XRN ncas nb vss sky130_fd_pr__res_high_po w=0.69 l=68  $ balances XMN2 at 4 uA and XMN2C at 14 uA
XMN2C nb ncas n2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, Vds for XMN2
XMN2 n2 nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ area for matching
XMNB ibuf nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 m=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ two XMN2 units, 2 x I_iref: the idle buffer's currents follow Icp

* outputs, Icp = 10 x I_iref
XMPO ps pg vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=6 m=10 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ 10 PMOS units
XMPOC src iref ps vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 m=10 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ W only as headroom needs: src carries the buffer's offset into out
XMNOC snk ncas ns vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 NMOS cascode units
XMNO ns nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 m=10 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 10 NMOS units

* steering switches, L above minimum against Vt mismatch
XS1 out upn src vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ S1, lvt for out = 1.2 V at 1.71 V
XS2 idle upp src vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ S2
XS3 out dnp snk vss sky130_fd_pr__nfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ S3
XS4 idle dnn snk vss sky130_fd_pr__nfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ S4
.ends cp_core
