* pll_settle: the pll with its ring, shaper, outbuf and divider replaced by osc_fit, for the loop
* bench's settling run; never a signed-off block
.subckt pll_settle ref_in div en pfd_en hold vlo vhi vdd vss tlag=10n
+ trise=60p tfall=60p
xpfd  ref_in div pfd_en up dn vdd vss pfd
xcp   up dn vctrl iref iugb vdd vss cp
xbias en iugb vdd vss bias
xlpf  vctrl vss lpf
xhold hold vctrl vmid tlo thi vdd vss vhold
xvmon vctrl tlo thi vlo vhi vdd vss vmon
xvi   vctrl en ntail iref vdd vss vco_vi
xosc  vctrl div vdd vss osc_fit tlag={tlag}
+ trise={trise} tfall={tfall}

* ntail loaded as by the ring's four stages in band 0: the always-on tails into diode loads, the legs'
* gates with their switches off
xtl tl ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=1.5 m=112 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtd tl tl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 m=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtg vss ntail vss vss sky130_fd_pr__nfet_01v8 w=3 l=1.5 m=364 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire loads as in pll
Cwup  up  vss 5f
Cwdn  dn  vss 5f
Cwvc  vctrl vss 10f
Cwir  iref vss 10f
Cwdiv div vss 10f
.ends pll_settle
