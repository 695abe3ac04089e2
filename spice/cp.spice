* cp: charge pump, wiring only: two cp_drv (up, dn), cp_core and the idle buffer cp_ugb.
* iref, iugb: the bias block's sinks (bias.iout_cp, bias.iout_ugb, 10 uA each, pulled out of this block).
* The loop filter is not inside: the pll parent connects lpf to vctrl.
.subckt cp up dn vctrl iref iugb vdd vss
xdrvu up upp upn vdd vss cp_drv
xdrvd dn dnp dnn vdd vss cp_drv
xcore upp upn dnp dnn vctrl idle iref vdd vss cp_core
xugb vctrl idle iugb vdd vss cp_ugb
.ends cp
