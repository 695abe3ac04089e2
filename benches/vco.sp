* vco: oscillator bands read through the /32 output, judged at the pump's window (DR1, DR3, DR4, S2)
.include ../spice/vco_stage.spice
.include ../spice/vco_vi.spice
.include ../spice/vco.spice
.include ../spice/shaper.spice
.include ../spice/outbuf.spice
.include ../spice/divclk.spice
.include ../spice/div2.spice
.include ../spice/div2s.spice
.include ../spice/retime.spice
.include ../spice/divider.spice
.include ../spice/bias.spice
.include ../spice/cp_drv.spice
.include ../spice/cp_core.spice
.include ../spice/cp_ugb.spice
.include ../spice/cp.spice

* bench settings, changed between runs by alterparam
.param envco={vdd} vcv=0.85 b0v=0 b1v=0 b2v=0 icp={vdd/2} icn={vdd/2}
.param upv=0 dnv=0 wstart=0.85 wend=0.85
.csparam vddp={vdd}

vdd vdd 0 {vdd}
* the ring and vco_vi on their own supply, for their power
vddv vddv 0 {vdd}

* the logic's levels through 1 kohm
ven ens 0 {envco}
ren ens en 1k
vb0 b0s 0 {b0v}
rb0 b0s b0 1k
vb1 b1s 0 {b1v}
rb1 b1s b1 1k
vb2 b2s 0 {b2v}
rb2 b2s b2 1k
Cwb0 b0 0 5f
Cwb1 b1 0 5f
Cwb2 b2 0 5f

* oscillator, shaper, outbuf with its 0.5 pF, divider with the pfd's input inverter on div
vvc vctrl 0 {vcv}
xvco vctrl en b0 b1 b2 irefp outp outn vddv 0 vco
xsh outp outn sh vdd 0 shaper
xob sh clk vdd 0 outbuf
cload clk 0 0.5p
xdiv sh div vdd 0 divider
xln pfdin div 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp pfdin div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwl pfdin 0 2f

* the pump, its reference from a second vco_vi whose vctrl is the pump's output w, held by vw; the
* oscillator's own iref sink pulls from the same reference node, as in the pll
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
vw w 0 pwl(0 {wstart} 20n {wstart} 10.02m {wend})

* one ring stage pulled 1 mV apart from the DC point; the values come from the run's own op
.ic v(xvco.p2)={icp} v(xvco.n2)={icn}
* rshunt: with mismatch at ff, -40 C some DC points fail gmin and source stepping and ngspice
* crawls through its transient op for tens of minutes; 1e12 ohm on every node (about 1 pA)
* lets dynamic gmin stepping converge
.options method=trap rshunt=1e12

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

* ---- the pump's window, ring off: up held on, then dn held on, w ramped from 0.3 to 1.4 V over 10 ms so
* that the reference follows it; pointwise, |Iup - Idn| <= 5 % of their mean
set winok = 0
alterparam envco = 0
alterparam wstart = 0.3
alterparam wend = 1.4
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
  set wlos = "$&vl"
  set whis = "$&vu"
else
  echo vco window: no pump window across vmid (or its measurement failed): no band figures
end
setplot const
destroy all
alterparam envco = $vdds
alterparam upv = 0
alterparam dnv = 0
alterparam wstart = 0.85
alterparam wend = 0.85

* ---- points 0-15: band k/2 at the window's low (k even) and high end; 16-17: the band nearest
* 640 MHz at vmid by the straight line between its ends, and its neighbour towards 640 MHz;
* 18-19: the nearer of those two at vlo and vhi. Each run starts from the DC point with one stage
* 1 mV apart and lasts until its /32 period is read, or at most 3 ns and 92 cycles at a fixed lower
* bound on the point's frequency,
* fl = 200 MHz (1 + 0.11 band) (vctrl/0.5 V)^0.75, a fifth under ss at -40 C, 1.71 V; steps of
* 1/(104 fl), 40 or more a cycle.
if $winok gt 0
  set flist = ( )
  set plist = ( )
  set lock = 0
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    let kk = $k
    if kk lt 16
      let bb = floor(kk/2)
      let vc = $wlos
      if kk - 2*bb gt 0.5
        let vc = $whis
      end
    end
    if kk eq 16
      let bb = $bc
      let vc = $vmids
    end
    if kk eq 17
      let bb = $bn
      let vc = $vmids
    end
    if kk eq 18
      let bb = $lock
      let vc = $vlos
    end
    if kk eq 19
      let bb = $lock
      let vc = $vhis
    end
    let v0 = $vdds*(bb - 2*floor(bb/2))
    let v1 = $vdds*(floor(bb/2) - 2*floor(bb/4))
    let v2 = $vdds*floor(bb/4)
    let fl = 200e6*(1 + 0.11*bb)*(vc/0.5)^0.75
    let tstop = 3e-9 + 92/fl
    let tmax = 1/(104*fl)
    set bbs = "$&bb"
    set vcs = "$&vc"
    set tstops = "$&tstop"
    set tmaxs = "$&tmax"
    alterparam b0v = $&v0
    alterparam b1v = $&v1
    alterparam b2v = $&v2
    alterparam vcv = $vcs
    reset
    op
    let vp = v(xvco.p2) + 0.5e-3
    let vn = v(xvco.n2) - 0.5e-3
    alterparam icp = $&vp
    alterparam icn = $&vn
    reset
    stop when time > 2e-10
    tran $tmaxs $tstops 0 $tmaxs
    set tranplot = "$curplot"

    * stop at each crossing of div; from the fifth on, the last two crossings but one and the last
    * bound a /32 period (either edge may lead: the retimed rise and fall can split 15/17) and
    * must hold exactly 32 rising zero crossings of the ring. The divider settles from its DC
    * state over the first two to three crossings; the run ends with the first whole period
    * found, or at the fixed bound
    let tc = vector(40)*0
    let ncr = 0
    let fv = 0
    while ncr lt 40
      delete all
      let m = length(time)
      if time[m - 1] ge $tstops - 1e-12
        break
      end
      if v(div)[m - 1] gt $vhs
        stop when v(div) < $vhs
      else
        stop when v(div) > $vhs
      end
      resume
      let m = length(time)
      if time[m - 1] ge $tstops - 1e-12
        break
      end
      let dv0 = v(div)[m - 2] - $vhs
      let dv1 = v(div)[m - 1] - $vhs
      let tc[ncr] = time[m - 2] + dv0/(dv0 - dv1)*(time[m - 1] - time[m - 2])
      let ncr = ncr + 1
      if ncr ge 5
        let ta = tc[ncr - 3]
        let tb = tc[ncr - 1]
        let m1 = m - 1
        let m2 = m - 2
        set m1s = "$&m1"
        set m2s = "$&m2"
        let rs = (v(outp) - v(outn)) gt 0
        let rise = (rs[1,$m1s] - rs[0,$m2s]) gt 0.5
        let tt = time[1,$m1s]
        let inwin = (tt gt ta)*(tt le tb)
        let nr = floor(mean(rise*inwin)*length(rise) + 0.5)
        if nr eq 32
          let fv = 32/(tb - ta)/1e6
          break
        end
      end
    end
    delete all
    set ncrs = "$&ncr"
    meas tran ivco avg i(vddv) from=3n > /dev/null
    let pw = -ivco*$vdds*1e3
    set pws = "$&pw"
    set fvs = "$&fv"
    echo vco point $k: band $bbs vctrl $vcs V: $fvs MHz, $pws mW, $ncrs div edges, $tstops s
    setplot const
    destroy all

    * record; after point 15 choose the two bands for vmid, after point 17 the lock band
    if $k lt 16
      set flist = ( $flist $fvs )
    end
    if $k eq 15
      let f = vector(16)*0
      let j = 0
      while j lt 16
        let j1 = j + 1
        set j1s = "$&j1"
        let f[j] = $flist[$j1s]
        let j = j + 1
      end
      let bc = 0
      let dbest = 1e9
      let j = 0
      while j lt 8
        let fi = f[2*j] + (f[2*j+1] - f[2*j])*($vmids - $wlos)/($whis - $wlos)
        if abs(fi - 640) lt dbest
          let dbest = abs(fi - 640)
          let bc = j
          let fc = fi
        end
        let j = j + 1
      end
      let bn = bc + 1
      if fc gt 640
        let bn = bc - 1
      end
      if bn lt 0
        let bn = 1
      end
      if bn gt 7
        let bn = 6
      end
      set bc = "$&bc"
      set bn = "$&bn"
    end
    if $k eq 16
      set fvc = $fvs
      set pvc = $pws
    end
    if $k eq 17
      set lock = $bc
      set fmid = $fvc
      set pmid = $pvc
      let d16 = abs($fvc - 640)
      let d17 = abs($fvs - 640)
      if $fvc le 0
        let d16 = 1e9
      end
      if $fvs gt 0
        if d17 lt d16
          set lock = $bn
          set fmid = $fvs
          set pmid = $pws
        end
      end
    end
    if $k eq 18
      set fvlo = $fvs
    end
    if $k eq 19
      set fvhi = $fvs
    end
  end

  * ---- figures from the band ends
  let f = vector(16)*0
  let allok = 1
  let j = 0
  while j lt 16
    let j1 = j + 1
    set j1s = "$&j1"
    let f[j] = $flist[$j1s]
    if f[j] le 0
      let allok = 0
    end
    let j = j + 1
  end
  foreach b 0 1 2 3 4 5 6 7
    let x = f[2*$b]
    if x gt 0
      echo f{$b}_lo_mhz = $&x
    end
    let x = f[2*$b + 1]
    if x gt 0
      echo f{$b}_hi_mhz = $&x
    end
  end
  if f[0] gt 0
    let x = f[0]
    echo band_low_mhz = $&x
  end
  if f[15] gt 0
    let x = f[15]
    echo band_high_mhz = $&x
  end
  if allok gt 0
    let ovmin = 1e9
    let j = 0
    while j lt 7
      let span0 = f[2*j+1] - f[2*j]
      let span1 = f[2*j+3] - f[2*j+2]
      let spn = span0
      if span1 lt span0
        let spn = span1
      end
      let ov = 100*(f[2*j+1] - f[2*j+2])/spn
      if ov lt ovmin
        let ovmin = ov
      end
      let j = j + 1
    end
    echo overlap_pct = $&ovmin
  end

  * ---- the lock band at vlo, vmid and vhi; Kv from the quadratic through each point and the
  * two nearest others (the window's end where it lies 20 mV or more beyond vlo or vhi)
  if $fmid gt 0
    echo band_vmid = $lock
    echo f_vmid_mhz = $fmid
    echo vco_power_mw = $pmid
    if $fvlo gt 0
      if $fvhi gt 0
        let lb = $lock
        let x1 = $vlos
        let x2 = $vmids
        let x3 = $vhis
        let y1 = $fvlo
        let y2 = $fmid
        let y3 = $fvhi
        let d12 = (y2 - y1)/(x2 - x1)
        let d23 = (y3 - y2)/(x3 - x2)
        let d13 = (y3 - y1)/(x3 - x1)
        let kvm = d12 + d23 - d13
        let kvl = d12 + d13 - d23
        let kvh = d23 + d13 - d12
        let x0 = $wlos
        let y0 = f[2*lb]
        if x1 - x0 ge 0.02
          if y0 gt 0
            let d01 = (y1 - y0)/(x1 - x0)
            let d02 = (y2 - y0)/(x2 - x0)
            let kvl = d01 + d12 - d02
          end
        end
        let x4 = $whis
        let y4 = f[2*lb + 1]
        if x4 - x3 ge 0.02
          if y4 gt 0
            let d34 = (y4 - y3)/(x4 - x3)
            let d24 = (y4 - y2)/(x4 - x2)
            let kvh = d23 + d34 - d24
          end
        end
        echo f_vlo_mhz = $fvlo
        echo f_vhi_mhz = $fvhi
        echo kv_vlo_mhz_per_v = $&kvl
        echo kv_vmid_mhz_per_v = $&kvm
        echo kv_vhi_mhz_per_v = $&kvh
      end
    end
  end
  echo win_low_v = $wlos
  echo win_high_v = $whis
end
.endc
.end
