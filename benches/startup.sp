* startup: the ring from its DC point with a 1 mV imbalance in every band, and from en 0 -> 1
.include ../spice/vco_stage.spice
.include ../spice/vco_vi.spice
.include ../spice/vco.spice
.include ../spice/vhold.spice
.include ../spice/lpf.spice
.include ../spice/shaper.spice
.include ../spice/outbuf.spice
.include ../spice/divclk.spice
.include ../spice/div2.spice
.include ../spice/div2s.spice
.include ../spice/retime.spice
.include ../spice/divider.spice

* bench settings, changed between runs by alterparam
.param enlo={vdd} holdv={vdd} rvc=1e12 vcv=0.5 b0v=0 b1v=0 b2v=0
.param icp={vdd/2} icn={vdd/2}
.csparam vddp={vdd}

* the logic's levels through 1 kohm; en steps at 10 ns with a 1 ns edge
vdd vdd 0 {vdd}
ven ens 0 pwl(0 {enlo} 10n {enlo} 11n {vdd})
ren ens en 1k
vhs hs 0 {holdv}
rhs hs hold 1k
vb0 b0s 0 {b0v}
rb0 b0s b0 1k
vb1 b1s 0 {b1v}
rb1 b1s b1 1k
vb2 b2s 0 {b2v}
rb2 b2s b2 1k
Cwb0 b0 0 5f
Cwb1 b1 0 5f
Cwb2 b2 0 5f

* vctrl: vhold while hold = 1 (rvc open), else the window's low end through 10 kohm
vcs vcs 0 {vcv}
rcs vcs vctrl {rvc}

* the search's configuration of the pll with the pump idle, iref into a diode like the pump's
* reference unit (the pump's devices would double the run's cost)
xlpf vctrl 0 lpf
xpr iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
xhold hold vctrl vmid tlo thi vdd 0 vhold
xvco vctrl en b0 b1 b2 iref outp outn vdd 0 vco
xsh outp outn sh vdd 0 shaper
xob sh clk vdd 0 outbuf
cload clk 0 0.5p
xdiv sh div vdd 0 divider
xln pfdin div 0 0 sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xlp pfdin div vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Cwl pfdin 0 2f

* one stage pulled 1 mV apart from the DC point; the values come from the run's own op
.ic v(xvco.p2)={icp} v(xvco.n2)={icn}
* rshunt: with mismatch at ff, -40 C some DC points fail gmin and source stepping and ngspice
* crawls through its transient op for tens of minutes; 1e12 ohm on every node (about 1 pA)
* lets dynamic gmin stepping converge
.options method=trap rshunt=1e12
.save v(sh) v(xvco.p2) v(xvco.n2)

.control
let vdv = vddp
set vdds = "$&vdv"
let vh = 0.9*vddp
let vl = 0.1*vddp
set vhs = "$&vh"
set vls = "$&vl"
set allok = 1
set worst = 0
set worstcase = none

* cases 0-15: band k/2 at vmid (k even, held) or at 0.5 V; case 16: en 0 -> 1 in band 0 at vmid
* cases 0-15 must start within 45 ns, tighter than the 100 ns required, to halve the bench's cost
* each case runs to tfirst, and again to tstop only when no start shows by then; at ss_cold, the
* slowest corner, the sixth cycle came by 27.24 ns (band 0 at 0.5 V) and 80.48 ns (en), commit 0bf76a5
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let kk = $k
  let bb = floor(kk/2)
  let pt = kk - 2*bb
  let en0 = $vdds
  let t0 = 0
  let tfirst = 30e-9
  let tstop = 70e-9
  let tlim = 45
  if kk gt 15
    let bb = 0
    let pt = 0
    let en0 = 0
    let t0 = 10e-9
    let tfirst = 100e-9
    let tstop = 250e-9
    let tlim = 220
  end
  let hv = $vdds*(1 - pt)
  let rv = 1e12 - pt*(1e12 - 10e3)
  let v0 = $vdds*(bb - 2*floor(bb/2))
  let v1 = $vdds*(floor(bb/2) - 2*floor(bb/4))
  let v2 = $vdds*floor(bb/4)
  set bbs = "$&bb"
  set pts = "$&pt"
  set t0s = "$&t0"
  set tfirsts = "$&tfirst"
  set tstops = "$&tstop"
  set tlims = "$&tlim"
  alterparam enlo = $&en0
  alterparam holdv = $&hv
  alterparam rvc = $&rv
  alterparam b0v = $&v0
  alterparam b1v = $&v1
  alterparam b2v = $&v2

  * the DC point, then the same point with p2 - n2 = 1 mV as the transient's initial condition
  reset
  op
  let vp = v(xvco.p2) + 0.5e-3
  let vn = v(xvco.n2) - 0.5e-3
  alterparam icp = $&vp
  alterparam icn = $&vn
  set tsts = -1
  foreach tend $tfirsts $tstops
    if $tsts lt 0
      reset
      tran 40p $tend 0 40p
      set tranplot = "$curplot"
      linearize v(sh)

      * full-swing cycles: entries above 90 % of vdd that follow a dip below 10 %
      let x = v(sh)
      let tt = time
      let n = length(x)
      let ev = vector(400)
      let m = 0
      let st = 1
      let j = 0
      while j lt n
        if x[j] lt $vls
          let st = 0
        end
        if x[j] gt $vhs
          if st eq 0
            if m lt 400
              let ev[m] = tt[j]
            end
            let m = m + 1
          end
          let st = 1
        end
        let j = j + 1
      end

      * started: six cycles or more, still running at the end, unbroken since the start
      let tst = -1
      if m ge 6
        if m le 400
          let tlast = ev[m-1] - ev[m-2]
          if tt[n-1] - ev[m-1] lt 3*tlast
            let i = m - 1
            while i gt 0
              if ev[i] - ev[i-1] gt 2*tlast
                break
              end
              let i = i - 1
            end
            if m - i ge 6
              let tst = (ev[i] - $t0s)*1e9
            end
          end
        end
      end
      if tst gt $tlims
        let tst = -1
      end
      set tsts = "$&tst"
      setplot const
      destroy all
    end
  end
  if $tsts lt 0
    set allok = 0
    echo startup: case $k (band $bbs, point $pts) does not start within $tlims ns
  else
    if $k gt 15
      echo en_start_ns = $tsts
    else
      echo startup: band $bbs point $pts started at $tsts ns
      if $tsts gt $worst
        set worst = $tsts
        set worstcase = "band $bbs point $pts"
      end
    end
  end
end

if $allok gt 0
  echo start_worst_ns = $worst
  echo startup: worst case $worstcase
end
.endc
.end
