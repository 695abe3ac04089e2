pfdcp: detector and charge pump on the oscillator's reference
.include ../spice/bias.spice
.include ../spice/pfd.spice
.include ../spice/cp_drv.spice
.include ../spice/cp_core.spice
.include ../spice/cp_ugb.spice
.include ../spice/cp.spice
.include ../spice/lpf.spice
.include ../spice/vco_vi.spice

.csparam vddp={vdd}
* a mismatch sample reads the window and the offset alone: spe_mismatch is the one row over samples
.csparam mismatch={MC_MM_SWITCH}

vdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
vpe pes 0 {vdd}
rpe pes pfd_en 1k

* 20 MHz clocks through 500 ohm with 150 ps edges; .control moves their edges
vref refs 0 pulse(0 {vdd} 1n 150p 150p 24.85n 50n)
rref refs ref 500
vdiv divs 0 pulse(0 {vdd} 1n 150p 150p 24.85n 50n)
rdiv divs div 500

xbias en iugb vdd 0 bias
xpfd ref div pfd_en up dn vdd 0 pfd
xcp up dn vctrl iref iugb vdd 0 cp
xlpf vctrl 0 lpf
xvi vctrl en ntail iref vdd 0 vco_vi

* ntail loaded as by the ring's four stages in band 0: tails into the diode loads, band legs off
XLT ltl ntail 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1.5 m=112 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLD ltl ltl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 m=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
XLL 0 ntail 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1.5 m=364 ad=0.87 as=0.87 pd=6.58 ps=6.58

* vctrl held by the meter source: its charge a cycle is the pump's net charge
vvc vctrl 0 {0.472*vdd}

* xmu damps the trapezoidal ringing of the meter's current; the charge runs need reltol 1e-4
.options method=trap reltol=1e-4 xmu=0.45

.control
let vh = vddp / 2
let vmid = 0.472 * vddp
let vlo = 0.31 * vddp
let vhi = 0.64 * vddp
set vdds = "$&vddp"
set vhs = "$&vh"
set vmids = "$&vmid"

* window: up held by one ref cycle with div silent, then dn by one div cycle with ref silent, on a
* slow vctrl ramp that the reference follows
* pfd_en rises 100 ps into this and every later run: the held flops have no defined DC state while
* it is high. Steps over 50 us let a rejected step flip a held flop, so a fallen output prints nothing.
option reltol=1e-3
alter @vpe[dc] = 0
alter @vpe[pulse] = [ 0 $vdds 0 100p 100p 1 2 ]
alter @vvc[dc] = 0.3
alter @vvc[pwl] = [ 0 0.3 20n 0.3 10.02m 1.4 ]
alter @vref[pulse] = [ 0 $vdds 1n 150p 150p 24.85n 2 ]
alter @vdiv[pulse] = [ 0 $vdds 1 150p 150p 24.85n 2 ]
tran 10u 10.02m 0 50u
meas tran holdu min v(up) from=10n to=10.02m > /dev/null
set holdu = "$&holdu"
linearize v(vctrl) i(vvc)
let iu = i(vvc)
set upplot = "$curplot"
alter @vref[pulse] = [ 0 $vdds 1 150p 150p 24.85n 2 ]
alter @vdiv[pulse] = [ 0 $vdds 1n 150p 150p 24.85n 2 ]
tran 10u 10.02m 0 50u
meas tran holdd min v(dn) from=10n to=10.02m > /dev/null
set holdd = "$&holdd"
linearize v(vctrl) i(vvc)
let id = -i(vvc)
let iu = {$upplot}.iu
let vv = v(vctrl)

* the first point precedes the held pulse, so both currents are zero there
let icpv = (iu + id) / 2
let dd = abs(iu - id) / (abs(icpv) + 1e-12) * 100

* grid of 1.1 mV from 0.3 V; the window grows outward from vmid while |Iup - Idn| <= 5 % of Icp
let dv = (1.4 - 0.3) / 1000
let kmid = floor((vmid - 0.3) / dv + 0.5)
let klo = floor((vlo - 0.3) / dv + 0.5)
let khi = floor((vhi - 0.3) / dv + 0.5)
let kmin = 1
let kmax = length(vv) - 1
let k = kmid
while k > kmin
  if dd[k - 1] > 5
    break
  end
  let k = k - 1
end
let wlo = vv[k]
if k > kmin
  let wlo = vv[k] - (5 - dd[k]) / (dd[k - 1] - dd[k]) * dv
end
let k = kmid
while k < kmax
  if dd[k + 1] > 5
    break
  end
  let k = k + 1
end
let whi = vv[k]
if k < kmax
  let whi = vv[k] + (5 - dd[k]) / (dd[k + 1] - dd[k]) * dv
end

* largest |Iup - Idn| over 0.5-1.2 V
let k = floor((0.5 - 0.3) / dv + 0.5)
let k12 = floor((1.2 - 0.3) / dv + 0.5)
let dmax = 0
while k le k12
  if dd[k] > dmax
    let dmax = dd[k]
  end
  let k = k + 1
end

let iupmid = iu[kmid]
let idnmid = id[kmid]
let iuplo = iu[klo]
let idnlo = id[klo]
set wlo = "$&wlo"
set whi = "$&whi"
set dmax = "$&dmax"
set iupmid = "$&iupmid"
set idnmid = "$&idnmid"
set iuplo = "$&iuplo"
set idnlo = "$&idnlo"
let icptmp = icpv[klo]
set icplo = "$&icptmp"
let icptmp = icpv[kmid]
set icpmid = "$&icptmp"
let icptmp = icpv[khi]
set icphi = "$&icptmp"
set winok = 0
if dd[kmid] le 5
  set winok = 1
end

* net charge a cycle with vctrl at vmid, both edges together
option reltol=1e-4
alter @vvc[dc] = $vmids
alter @vvc[pwl] = [ 0 $vmids 1 $vmids ]
alter @vref[pulse] = [ 0 $vdds 1n 150p 150p 24.85n 50n ]
alter @vdiv[pulse] = [ 0 $vdds 1n 150p 150p 24.85n 50n ]
tran 1p 3.5n 0 50p
let qtmp = integ(i(vvc))
let q0 = qtmp[length(qtmp) - 1]
meas tran tup when v(up)=$vhs rise=1 > /dev/null
meas tran tdn when v(dn)=$vhs rise=1 > /dev/null
meas tran tupf when v(up)=$vhs fall=1 > /dev/null
meas tran tdnf when v(dn)=$vhs fall=1 > /dev/null
let tbeg = tup
if tdn > tup
  let tbeg = tdn
end
let tend = tupf
if tdnf < tupf
  let tend = tdnf
end
let rtmp = tend - tbeg
set rst = "$&rtmp"

* the lead's extra time is spent at the leading current's plateau, so the net charge grows
* as Iup * skew when up leads and as Idn * skew when dn leads
let s0 = -q0 / $iupmid
if q0 > 0
  let s0 = -q0 / $idnmid
end
set s0 = "$&s0"

if mismatch eq 0

  * each current alone for 500 ps at vlo, where Icp is lowest: time to 90 %
  * steps of at most 5 ps: at 50 ps the last rise through 90 % landed on the meter's step noise
  set vlos = "$&vlo"
  alter @vvc[dc] = $vlos
  alter @vvc[pwl] = [ 0 $vlos 1 $vlos ]
  alter @vdiv[pulse] = [ 0 $vdds 0.5n 150p 150p 24.85n 50n ]
  tran 1p 2.5n 0 5p
  meas tran tdn when v(dn)=$vhs rise=1 > /dev/null
  meas tran tup when v(up)=$vhs rise=1 > /dev/null
  let idl = -i(vvc)
  let ith = 0.9 * $idnlo
  meas tran tdn90 when idl=$&ith rise=last from=$&tdn to=$&tup > /dev/null
  let rtmp = tdn90 - tdn
  set risedn = "$&rtmp"

  alter @vdiv[pulse] = [ 0 $vdds 1.5n 150p 150p 24.85n 50n ]
  tran 1p 2.5n 0 5p
  meas tran tup when v(up)=$vhs rise=1 > /dev/null
  meas tran tdn when v(dn)=$vhs rise=1 > /dev/null
  let iul = i(vvc)
  let ith = 0.9 * $iuplo
  meas tran tup90 when iul=$&ith rise=last from=$&tup to=$&tdn > /dev/null
  let rtmp = tup90 - tup
  set riseup = "$&rtmp"

  * hold: ref clocked with div silent, then div clocked with ref silent, vctrl at vmid; each output
  * from the edge that sets it, over two reference periods
  alter @vvc[dc] = $vmids
  alter @vvc[pwl] = [ 0 $vmids 1 $vmids ]
  alter @vref[pulse] = [ 0 $vdds 1n 150p 150p 24.85n 50n ]
  alter @vdiv[pulse] = [ 0 $vdds 1 150p 150p 24.85n 50n ]
  tran 10p 102n 0 100p
  meas tran tsetu when v(up)=$vhs rise=1 > /dev/null
  let tfall = vecmin(time + 1 - (v(up) lt $vhs) * (time gt tsetu))
  let rtmp = tfall - tsetu
  if rtmp > 100n
    let rtmp = 100n
  end
  set holdup = "$&rtmp"
  alter @vref[pulse] = [ 0 $vdds 1 150p 150p 24.85n 50n ]
  alter @vdiv[pulse] = [ 0 $vdds 1n 150p 150p 24.85n 50n ]
  tran 10p 102n 0 100p
  meas tran tsetd when v(dn)=$vhs rise=1 > /dev/null
  let tfall = vecmin(time + 1 - (v(dn) lt $vhs) * (time gt tsetd))
  let rtmp = tfall - tsetd
  if rtmp > 100n
    let rtmp = 100n
  end
  if rtmp > $holdup
    let rtmp = $holdup
  end
  set holdmin = "$&rtmp"

  * idle against vctrl pinned at vhi through a held 25 ns up pulse, then at vlo through a held dn
  * pulse: ref and div rise 25 ns apart and stay high, and idle is read as the later pulse's driver
  * turns the pump's switches (dnp or upp through VDD/2)
  set vhis = "$&vhi"
  alter @vvc[dc] = $vhis
  alter @vvc[pwl] = [ 0 $vhis 1 $vhis ]
  alter @vref[pulse] = [ 0 $vdds 1n 150p 150p 1 2 ]
  alter @vdiv[pulse] = [ 0 $vdds 26n 150p 150p 1 2 ]
  tran 10p 28n 0 10p
  let tlead = -1
  let tturn = -1
  let tclear = -1
  meas tran tlead when v(xcp.upn)=$vhs fall=1 > /dev/null
  meas tran tturn when v(xcp.dnp)=$vhs rise=1 > /dev/null
  meas tran tclear when v(xcp.upn)=$vhs rise=1 > /dev/null
  set idleup = -1
  if (tlead > 0) & (tturn - tlead > 20n) & (tclear > tturn)
    meas tran vidle find v(xcp.idle) at=$&tturn > /dev/null
    meas tran vpin find v(vctrl) at=$&tturn > /dev/null
    let rtmp = abs(vidle - vpin) * 1e3
    set idleup = "$&rtmp"
  end
  set vlos = "$&vlo"
  alter @vvc[dc] = $vlos
  alter @vvc[pwl] = [ 0 $vlos 1 $vlos ]
  alter @vref[pulse] = [ 0 $vdds 26n 150p 150p 1 2 ]
  alter @vdiv[pulse] = [ 0 $vdds 1n 150p 150p 1 2 ]
  tran 10p 28n 0 10p
  let tlead = -1
  let tturn = -1
  let tclear = -1
  meas tran tlead when v(xcp.dnp)=$vhs rise=1 > /dev/null
  meas tran tturn when v(xcp.upp)=$vhs rise=1 > /dev/null
  meas tran tclear when v(xcp.dnp)=$vhs fall=1 > /dev/null
  set idledn = -1
  if (tlead > 0) & (tturn - tlead > 20n) & (tclear > tturn)
    meas tran vidle find v(xcp.idle) at=$&tturn > /dev/null
    meas tran vpin find v(vctrl) at=$&tturn > /dev/null
    let rtmp = abs(vidle - vpin) * 1e3
    set idledn = "$&rtmp"
  end

end

let offset_ps = $s0 * 1e12
let reset_ps = $rst * 1e12
if mismatch eq 0
  let rise90_up_ps = $riseup * 1e12
  let rise90_dn_ps = $risedn * 1e12
  let reset_margin_ps = reset_ps - rise90_up_ps
  if rise90_dn_ps > rise90_up_ps
    let reset_margin_ps = reset_ps - rise90_dn_ps
  end
  let icp_vlo_ua = $icplo * 1e6
  let icp_ua = $icpmid * 1e6
  let icp_vhi_ua = $icphi * 1e6
  let updn_mismatch_pct = $dmax
  let hold_ns = $holdmin * 1e9
  print hold_ns
end
set held = 0
if $holdu gt $vhs
  if $holdd gt $vhs
    set held = 1
  end
end
if $held gt 0
  print offset_ps
  if mismatch eq 0
    print reset_ps
    print rise90_up_ps
    print rise90_dn_ps
    print reset_margin_ps
    print icp_vlo_ua
    print icp_ua
    print icp_vhi_ua
    print updn_mismatch_pct
    if $winok gt 0
      let window_low_v = $wlo
      let window_high_v = $whi
      print window_low_v
      print window_high_v
    else
      echo pfdcp: no window, since |Iup - Idn| exceeds 5 % of Icp at vmid
    end
  end
else
  echo pfdcp: a held output fell during the window ramp, so no figure is printed
end
if mismatch eq 0
  if ($idleup ge 0) & ($idledn ge 0)
    let idle_err_up_mv = $idleup
    let idle_err_dn_mv = $idledn
    let idle_err_mv = idle_err_up_mv
    if idle_err_dn_mv > idle_err_up_mv
      let idle_err_mv = idle_err_dn_mv
    end
    print idle_err_mv
    print idle_err_up_mv
    print idle_err_dn_mv
  else
    echo pfdcp: a 25 ns pulse was not held until the other input's switches turned, so no idle error is printed
  end
end
.endc
.end
