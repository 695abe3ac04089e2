pfdcp: PFD and charge pump - offset of zero net charge, pump window, reset pulse, pump current
* Cells: bias, pfd, cp (two cp_drv, cp_core, cp_ugb) and lpf on vctrl.
* Transient part: ref and div at 20 MHz from pulse sources through 500 ohm, 150 ps edges; div
* is skewed by tskew (div - ref, positive = div lags). vctrl is held at 0.85 V by the bench
* source vvc, whose current integrated over one reference cycle is the pump's net charge.
* Runs at tskew = -20, 0, +20 ps; offset_ps interpolates the skew of zero net charge
* (positive when div must lag ref); reset_ps is the time up and dn are both high at zero skew.
* Window part: a second pump with its own bias, run twice: up held on with dn off, then dn held
* on with up off; its output is ramped from 0.2 to 1.7 V in 1.5 us (a quasi-static sweep: the
* output node's C dV/dt is ~0.1 % of Icp; a transient because the DC sweep falls back to gmin
* stepping at every point). The clocks are stopped during these runs.
* The window is the range around 0.85 V where |Iup - Idn| <= 5 % of Icp (Icp = mean of Iup and
* Idn at 0.85 V, printed as icp_ua); a window that reaches an end of the ramp prints that end.
.include ../spice/bias.spice
.include ../spice/pfd.spice
.include ../spice/cp_drv.spice
.include ../spice/cp_core.spice
.include ../spice/cp_ugb.spice
.include ../spice/cp.spice
.include ../spice/lpf.spice
.param tskew=0 tclk=5n
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpe pfd_en 0 {vdd}
* clocks: 20 MHz, edges at 5 ns; the measured cycle is 2-52 ns (from the settled operating point)
vref refs 0 pulse(0 {vdd} {tclk} 150p 150p 24.85n 50n)
rref refs ref 500
vdiv divs 0 pulse(0 {vdd} {tclk+tskew} 150p 150p 24.85n 50n)
rdiv divs div 500
xbias en iref iugb vdd 0 bias
xpfd ref div pfd_en up dn vdd 0 pfd
xcp up dn vctrl iref iugb vdd 0 cp
xlpf vctrl 0 lpf
vvc vctrl 0 0.85
* window pump: up and dn held by ua, da (1 = on) through 500 ohm; output at vw through the meter vma
.param ua=1 da=0
vupa upa 0 {ua*vdd}
vdna dna 0 {da*vdd}
rupa upa upa1 500
rdna dna dna1 500
xbiasa en irefa iugba vdd 0 bias
xcpa upa1 dna1 outa irefa iugba vdd 0 cp
vw w 0 pwl(0 0.2 100n 0.2 1.6u 1.7)
vma w outa 0
.options method=trap
.control
* ---- window and pump current: clocks stopped, outputs ramped 0.2 -> 1.7 V from 0.1 to 1.6 us
alterparam tclk = 1e-5
* up on, dn off
alterparam ua = 1
alterparam da = 0
reset
tran 1n 1.6u 0 5n
linearize v(w) i(vma)
let iu = -i(vma)
set iuplot = "$curplot"
* dn on, up off
alterparam ua = 0
alterparam da = 1
reset
tran 1n 1.6u 0 5n
linearize v(w) i(vma)
let id = i(vma)
let iu = {$iuplot}.iu
let vv = v(w)
* 1 ns grid: v(w) = 0.85 V at 750 ns
let k85 = 750
let icp = (iu[k85] + id[k85]) / 2
let dd = abs(iu - id) / icp * 100
let kmin = 100
let k = k85
while k > kmin
  if dd[k - 1] > 5
    break
  end
  let k = k - 1
end
let wlo = vv[k]
if k > kmin
  let wlo = vv[k] - (5 - dd[k]) / (dd[k - 1] - dd[k]) * 0.001
end
let k = k85
let kmax = length(vv) - 1
while k < kmax
  if dd[k + 1] > 5
    break
  end
  let k = k + 1
end
let whi = vv[k]
if k < kmax
  let whi = vv[k] + (5 - dd[k]) / (dd[k + 1] - dd[k]) * 0.001
end
set wlo = "$&wlo"
set whi = "$&whi"
set icp = "$&icp"
alterparam tclk = 5e-9
alterparam da = 0
* ---- transient: net charge over the cycle 2-52 ns at three skews (div - ref)
* skew -20 ps
alterparam tskew = -20e-12
reset
tran 2p 52n 2n 20p
linearize v(up) v(dn) i(vvc)
let qtmp = mean(i(vvc)) * 50e-9
set q0 = "$&qtmp"
setplot tran1
let q0 = $q0
* skew 0 (also the reset pulse)
alterparam tskew = 0
reset
tran 2p 52n 2n 20p
linearize v(up) v(dn) i(vvc)
let qtmp = mean(i(vvc)) * 50e-9
let both = (v(up) gt 0.9) and (v(dn) gt 0.9)
let rtmp = mean(both) * 50e-9
set rst = "$&rtmp"
set q1 = "$&qtmp"
setplot tran1
let q1 = $q1
* skew +20 ps
alterparam tskew = 20e-12
reset
tran 2p 52n 2n 20p
linearize v(up) v(dn) i(vvc)
let qtmp = mean(i(vvc)) * 50e-9
set q2 = "$&qtmp"
setplot tran1
let q2 = $q2
let rst = $rst
let wlo = $wlo
let whi = $whi
let icp = $icp
* zero crossing of the net charge against skew: interpolate in the bracketing pair
let s0 = -20e-12 - q0 * 40e-12 / (q2 - q0)
if q0 * q1 <= 0
  let s0 = -20e-12 - q0 * 20e-12 / (q1 - q0)
end
if q1 * q2 < 0
  let s0 = 0 - q1 * 20e-12 / (q2 - q1)
end
let offset_ps = s0 * 1e12
let window_low_v = wlo
let window_high_v = whi
let reset_ps = rst * 1e12
let icp_ua = icp * 1e6
print offset_ps
print window_low_v
print window_high_v
print reset_ps
print icp_ua
.endc
.end
