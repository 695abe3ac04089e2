* vco, run bands: every band at the ends of the pump's window, read through the /32 output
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

* the window's ends from run window, clipped to 0.5 .. 1.2 V
.param wlo=0.5 whi=1.2
* the tuning bench's grid: with gridn > 0, gridn points from glo to ghi in every band in place of the
* window's ends
.param gridn=0 glo=0.4 ghi=1.3
* bench settings, changed between runs by alterparam
.param vcv=0.85 b0v=0 b1v=0 b2v=0
.csparam vddp={vdd}
.csparam wlop={wlo}
.csparam whip={whi}
.csparam gridnp={gridn}
.csparam glop={glo}
.csparam ghip={ghi}

vdd vdd 0 {vdd}
* the ring and vco_vi on their own supply, for their power
vddv vddv 0 {vdd}

* the logic's levels through 1 kohm
ven ens 0 {vdd}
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

* oscillator, its iref into a diode like the pump's reference unit, shaper, outbuf with its 0.5 pF,
* divider with the pfd's input inverter on div
vvc vctrl 0 {vcv}
xvco vctrl en b0 b1 b2 iref outp outn vddv 0 vco
xpr iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
Cwir iref 0 10f
xsh outp outn sh vdd 0 shaper
xob sh clk vdd 0 outbuf
cload clk 0 0.5p
xdiv sh div vdd 0 divider
xln pfdin div 0 0 sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xlp pfdin div vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Cwl pfdin 0 2f

* the ring leaves its DC point on a kick of 30 aC into outp (about 1 mV), as in the shaper bench
ikick 0 outp pulse(0 1u 0.1n 10p 10p 20p 1)
* rshunt: with mismatch at ff, -40 C some DC points fail gmin and source stepping and ngspice
* crawls through its transient op for tens of minutes; 1e12 ohm on every node (about 1 pA)
* lets dynamic gmin stepping converge
.options method=trap rshunt=1e12

.control
let vdv = vddp
set vdds = "$&vdv"
let vh = vddp/2
set vhs = "$&vh"
let wl = wlop
let wh = whip
set wlos = "$&wl"
set whis = "$&wh"
let ng = gridnp
let gl = glop
let gh = ghip
set ngs = "$&ng"
set glos = "$&gl"
set ghis = "$&gh"
let npt = 16
if ng gt 0
  let npt = 8*ng
end
set klist = ( )
let kp = 0
while kp lt npt
  set ks = "$&kp"
  set klist = ( $klist $ks )
  let kp = kp + 1
end

* points: band k/2 at the window's low (k even) or high end, or on the grid band k/gridn at point
* k mod gridn; each from the DC point until its /32 period is read, or for 3 ns and 92 cycles of fl,
* a lower bound a fifth under ss -40 C 1.71 V
set flist = ( )
foreach k $klist
  let kk = $k
  let ng = $ngs
  if ng gt 0
    let bb = floor(kk/ng + 0.001)
    let vc = $glos + ($ghis - $glos)*(kk - ng*bb)/(ng - 1)
  else
    let bb = floor(kk/2)
    let vc = $wlos
    if kk - 2*bb gt 0.5
      let vc = $whis
    end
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
  stop when time > 2e-10
  tran $tmaxs $tstops 0 $tmaxs
  set tranplot = "$curplot"

  * a /32 period from the fifth crossing of div on, between crossings of the same edge, because the
  * retimed rise and fall can split 15/17 and the divider settles over its first two or three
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

  set flist = ( $flist $fvs )
end

* figures from the band ends, not on the grid
if $ngs eq 0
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
end
.endc
.end
