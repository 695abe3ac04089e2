* pll: wharfclock top level, 20 MHz x 32 = 640 MHz charge-pump PLL (wiring only; the benches
* include the leaves and the parents cp, vco and divider).
* Ports: ref_in clk_out div en pfd_en hold b0 b1 b2 vlo vhi vdd vss
*   ref_in  20 MHz reference (from the crystal buffer)
*   clk_out 640 MHz output, drives the back end and the serializer (0.5 pF)
*   div     /32 feedback clock, also read by the control logic (clk_div)
*   en      bias and oscillator enable (logic: en)
*   pfd_en  closes the loop (logic: pfd_en); 0 holds the PFD in reset
*   hold    ties vctrl to Vmid during band search (logic: hold)
*   b0..b2  band code (logic: band[2:0])
*   vlo vhi vctrl below tlo, above thi (logic: vlo, vhi)
.subckt pll ref_in clk_out div en pfd_en hold b0 b1 b2 vlo vhi vdd vss
xpfd  ref_in div pfd_en up dn vdd vss pfd
xcp   up dn vctrl iref iugb vdd vss cp
xbias en iref iugb vdd vss bias
xlpf  vctrl vss lpf
xhold hold vctrl vmid tlo thi vdd vss vhold
xvmon vctrl tlo thi vlo vhi vdd vss vmon
xvco  vctrl vmid en b0 b1 b2 vop von vdd vss vco
xsh   vop von ck vdd vss shaper
xob   ck clk_out vdd vss outbuf
xdiv  ck div vdd vss divider
* Estimated wire loads of the top-level nets (routing between blocks, about 50-100 um each)
Cwup  up  vss 5f
Cwdn  dn  vss 5f
Cwvc  vctrl vss 10f
Cwvop vop vss 4f
Cwvon von vss 4f
Cwck  ck  vss 8f
Cwdiv div vss 10f
.ends pll
