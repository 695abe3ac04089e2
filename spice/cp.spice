* cp: charge pump, two cp_drv, cp_core and the idle buffer cp_ugb
.subckt cp up dn vctrl iref iugb vdd vss
xdrvu up upp upn vdd vss cp_drv
xdrvd dn dnp dnn vdd vss cp_drv
xcore upp upn dnp dnn vctrl idle icopy iref vdd vss cp_core
xugb vctrl idle iugb icopy vdd vss cp_ugb
.ends cp
