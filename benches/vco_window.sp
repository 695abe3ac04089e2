* vco, run window: the pump's window on the oscillator's reference, where the bands are judged
.include ../spice/vco_stage.spice
.include ../spice/vco_vi.spice
.include ../spice/vco.spice
.include ../spice/bias.spice
.include ../spice/cp_drv.spice
.include ../spice/cp_core.spice
.include ../spice/cp_ugb.spice
.include ../spice/cp.spice

* bench settings, changed between runs by alterparam
.param upv=0 dnv=0
.csparam vddp={vdd}

vdd vdd 0 {vdd}

* the ring off, its vco_vi's reference output on the pump's reference node, as in the pll
ven ens 0 0
ren ens en 1k
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vvc vctrl 0 0.85
xvco vctrl en b0 b1 b2 irefp outp outn vdd 0 vco

* the pump, its reference from a second vco_vi whose vctrl is the pump's output w, held by vw
vpe pes 0 {vdd}
rpe pes pen 1k
vup ups 0 {upv}
rup ups up 500
vdn dns 0 {dnv}
rdn dns dn 500
xbias pen iugb vdd 0 bias
xcp up dn w irefp iugb vdd 0 cp
xvia w pen ntaila irefw vdd 0 vco_vi
vmi irefp irefw 0
vw w 0 pwl(0 0.3 20n 0.3 10.02m 1.4)
.options method=trap

.control
let vdv = vddp
set vdds = "$&vdv"
let vh = vddp/2
set vhs = "$&vh"
let vmid = 0.472*vddp
let vlo = 0.31*vddp
let vhi = 0.64*vddp
set vmids = "$&vmid"
set vlos = "$&vlo"
set vhis = "$&vhi"

* the pump's window: up held on, then dn held on, w ramped from 0.3 to 1.4 V over 10 ms so
* that the reference follows it; pointwise, |Iup - Idn| <= 5 % of their mean
set winok = 0
alterparam upv = $vdds
alterparam dnv = 0
reset
tran 10u 10.02m 0 20u
linearize v(w) i(vw) i(vmi)
let iu = i(vw)
let irf = i(vmi)
set upplot = "$curplot"
alterparam upv = 0
alterparam dnv = $vdds
reset
tran 10u 10.02m 0 20u
linearize v(w) i(vw)
let id = -i(vw)
let iu = {$upplot}.iu
let irf = {$upplot}.irf
let vv = v(w)
let dd = abs(iu - id)/abs((iu + id)/2)*100

* 1.1 mV grid from 0.3 V; outward from vmid while dd <= 5 %
let n = length(vv)
let dv = 1.1/1000
let kmid = floor((vmid - 0.3)/dv + 0.5)
let k = kmid
while k gt 1
  if dd[k - 1] gt 5
    break
  end
  let k = k - 1
end
let wlo = vv[k]
let k = kmid
while k lt n - 2
  if dd[k + 1] gt 5
    break
  end
  let k = k + 1
end
let whi = vv[k]

* reference current at vlo, vmid and vhi
let klo = floor((vlo - 0.3)/dv + 0.5)
let khi = floor((vhi - 0.3)/dv + 0.5)
let irlo = irf[klo]*1e6
let irmid = irf[kmid]*1e6
let irhi = irf[khi]*1e6

* bands are judged at the window's ends clipped to 0.5 .. 1.2 V
let vl = wlo
if vl lt 0.5
  let vl = 0.5
end
let vu = whi
if vu gt 1.2
  let vu = 1.2
end
if n eq 1003
  if dd[kmid] le 5
    if iu[kmid] gt 0
      if vu gt vl
        set winok = 1
      end
    end
  end
end
if $winok gt 0
  echo vco window: pump window $&wlo .. $&whi V, bands judged at $&vl .. $&vu V
  echo iref_vlo_ua = $&irlo
  echo iref_vmid_ua = $&irmid
  echo iref_vhi_ua = $&irhi
  echo win_low_v = $&vl
  echo win_high_v = $&vu
else
  echo vco window: no pump window across vmid (or its measurement failed): no band figures
end
.endc
.end
