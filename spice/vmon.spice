* vmon: window comparators on vctrl, lo below tlo and hi above thi
.subckt vmon vctrl tlo thi lo hi vdd vss

* bias, about 2 uA a branch
XRB1 vdd rb1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=26  $ ~0.57 Mohm in three, 2 uA from vdd - Vgs
XRB2 rb1 rb2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=26
XRB3 rb2 nb vss sky130_fd_pr__res_xhigh_po w=0.35 l=26
XNB nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long L for matching
XNP pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ feeds the PMOS diode
XPB pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, lo tail saturated at 1.71 V

* hi: NMOS pair, thi is 0.64 vdd
XHT hi_tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail 1 x bias
XHA hi_mirror vctrl hi_tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ pair area sets the offset
XHB hi_first thi hi_tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XHD hi_mirror hi_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, pair drain headroom at 1.71 V
XHM hi_first hi_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHS hi_second hi_first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 x load on 1 x sink, trips balanced
XHK hi_second nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHH hi_hyst pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=5 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ narrow, ~16 % of the tail
XHW hi_first hi_second hi_hyst vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hysteresis on while hi
XHON hi hi_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOP hi hi_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ synchroniser's D pin and wire

* lo: PMOS pair, tlo is 0.31 vdd
XLT lo_tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tail 1 x bias
XLA lo_first vctrl lo_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt: headroom for the tail at tlo + Vsg
XLB lo_mirror tlo lo_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLD lo_mirror lo_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLM lo_first lo_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLS lo_second lo_first vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 2 x load on 1 x source
XLK lo_second pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLH lo_hyst pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ ~12 %, the lvt pair has less gm/I
XLW lo_first lo_second lo_hyst vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hysteresis on while lo
XLON lo lo_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLOP lo lo_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ synchroniser's D pin and wire

Cwnb nb vss 2f
Cwpb pb vss 2f
.ends vmon
