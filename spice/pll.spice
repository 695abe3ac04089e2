* pll: wharfclock top level, 20 MHz x 32 = 640 MHz charge-pump PLL
* the pump's reference is vco_vi's copy of the ring's control current (iref), so Icp follows the
* oscillator's gain over corners and the landing range
.subckt pll ref_in clk_out div en pfd_en hold b0 b1 b2 vlo vhi vdd vss
xpfd  ref_in div pfd_en up dn vdd vss pfd
xcp   up dn vctrl iref iugb vdd vss cp
xbias en iugb vdd vss bias
xlpf  vctrl vss lpf
xhold hold vctrl vmid tlo thi vdd vss vhold
xvmon vctrl tlo thi vlo vhi vdd vss vmon
xvco  vctrl en b0 b1 b2 iref vop von vdd vss vco
xsh   vop von ck vdd vss shaper
xob   ck clk_out vdd vss outbuf
xdiv  ck div vdd vss divider

* estimated wire loads between blocks, 50-100 um each
Cwup  up  vss 5f
Cwdn  dn  vss 5f
Cwvc  vctrl vss 10f
Cwir  iref vss 10f
Cwvop vop vss 4f
Cwvon von vss 4f
Cwck  ck  vss 8f
Cwdiv div vss 10f
.ends pll
