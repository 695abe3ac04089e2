* The pll of spice/pll.spice with its oscillator path (vco, shaper, outbuf, divider) replaced by the
* fitted stand-in osc_fit: the loop bench's settling run (DR9). The pump side is the transistors':
* pfd, cp (drivers, core, buffer), bias, lpf, vhold. Never a signed-off block.
.subckt pll_settle ref_in div en pfd_en hold vdd vss fa0=640e6 fa1=0 fa2=0 tdiv=100p
xpfd  ref_in div pfd_en up dn vdd vss pfd
xcp   up dn vctrl iref iugb vdd vss cp
xbias en iref iugb vdd vss bias
xlpf  vctrl vss lpf
xhold hold vctrl vmid vdd vss vhold
xosc  vctrl ck div vdd vss osc_fit fa0={fa0} fa1={fa1} fa2={fa2} tdiv={tdiv}
* the oscillator's input, vco_vi's gate, is a few fF
Cwvi  vctrl vss 20f
Cwup  up  vss 5f
Cwdn  dn  vss 5f
Cwvc  vctrl vss 10f
Cwdiv div vss 10f
.ends pll_settle
