* shaper: duty cycle at the 0.5 pF load, ring at 640 MHz +- 5 % (DR11)
* The ring (vco = 4 vco_stage + vco_vi, vmid from vhold with hold = 0) drives the shaper; the shaper
* drives outbuf with 0.5 pF and the divider (divclk, 5 div2, retime, with the PFD's input inverter on
* div). vctrl comes from a source through 10.9 kohm (the loop filter's R); en and band bits from
* sources through 1 kohm.
* Operating point: a band and vctrl near 640 MHz are found first. Start band by supply (the corner's
* vdd: 1.71 V ss, 1.8 V tt, 1.89 V ff), vctrl = vhold's nominal Vmid; a short transient (22 ns) reads the ring's
* frequency at the shaper's output, the band moves by round((640 - f)/70 MHz) (at least one) until
* a band repeats or f is within 20 MHz, and the band nearest 640 MHz is kept; then vctrl moves by
* (640 - f)/(200 MHz/V), and once more with the Kv so measured, clipped to 0.5..1.2 V.
* Final transient: 30 ns of settling, then eight periods of clk_out (47 ns in all). duty_pct = 100 x (sum of the
* eight high times at vdd/2) / (eight periods); fout_mhz = 8 / (eight periods). Neither is printed
* unless the eight periods are there; duty_pct is not printed unless fout is within 640 MHz +- 5 %.
.param vddp={vdd}
.csparam vddp={vdd}

.include ../spice/vco_stage.spice
.include ../spice/vco_vi.spice
.include ../spice/vhold.spice
.include ../spice/vco.spice
.include ../spice/shaper.spice
.include ../spice/outbuf.spice
.include ../spice/divclk.spice
.include ../spice/div2.spice
.include ../spice/retime.spice
.include ../spice/divider.spice

vdd vdd 0 {vdd}
* the shaper's own supply (same vdd), for its power
vdds vdds 0 {vdd}
vcs vcs 0 0.85
rcs vcs vctrl 10.9k
vhs hs 0 0
rhs hs hold 1k
ven ens 0 {vdd}
ren ens en 1k
vb0 b0s 0 0
rb0 b0s b0 1k
vb1 b1s 0 0
rb1 b1s b1 1k
vb2 b2s 0 0
rb2 b2s b2 1k
Cwb0 b0 0 5f
Cwb1 b1 0 5f
Cwb2 b2 0 5f

Xhold hold vctrl vmid vdd 0 vhold
Xvco vctrl vmid en b0 b1 b2 outp outn vdd 0 vco
Xsh outp outn sh vdds 0 shaper
Xob sh clk_out vdd 0 outbuf
Cload clk_out 0 0.5p
Xdiv sh div vdd 0 divider
XLN pfdin div 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLP pfdin div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwl pfdin 0 2f
.ic v(outp)={0.9*vdd} v(outn)={0.55*vdd}
.options method=trap

.control
* no separate operating point: at ff some mismatch samples failed to converge on the ring's
* symmetric DC point (gmin and source stepping failed); each transient starts from .ic instead.
* vctrl for the band search: vhold's nominal Vmid, 17/36 of vdd (0.85 V at 1.8 V)
let vm = vddp*17/36
set vms = "$&vm"
let vh = vddp/2
set vhs = "$&vh"
let vdv = vddp
set vdds = "$&vdv"
* start band by corner supply
let bb = 1
if vddp lt 1.75
  let bb = 3
end
if vddp gt 1.85
  let bb = 0
end
set bbs = "$&bb"
destroy all
* ---- one short run: band $bbs, vctrl $vcv; frequency at the shaper's output into $fcur (0 if none)
set vcv = $vms
set fcur = 0
set bbest = $bbs
set fbest = 0
set seen = ( )
set tries = 0
set phase = 0
while $tries lt 7
  reset
  let bb = $bbs
  let vb0v = $vdds*(bb - 2*floor(bb/2))
  let vb1v = $vdds*(floor(bb/2) - 2*floor(bb/4))
  let vb2v = $vdds*floor(bb/4)
  alter vb0 dc = $&vb0v
  alter vb1 dc = $&vb1v
  alter vb2 dc = $&vb2v
  alter vcs dc = $vcv
  tran 10p 22n 0 10p
  linearize v(sh)
  let bt = v(sh) gt $vhs
  let late = time gt 12e-9
  let n = length(bt)
  let n1 = n - 1
  let n2 = n - 2
  set n1s = "$&n1"
  set n2s = "$&n2"
  let rr = ((bt[1,$n1s] - bt[0,$n2s]) gt 0.5) * late[1,$n1s]
  let nrise = mean(rr)*length(rr)
  let fv = 0
  if nrise ge 5
    meas tran ta when v(sh)=$vhs rise=1 td=12n > /dev/null
    meas tran tb when v(sh)=$vhs rise=5 td=12n > /dev/null
    let fv = 4/(tb - ta)/1e6
  end
  echo shaper search: band $bbs vctrl $vcv V: $&fv MHz
  set fcur = "$&fv"
  let tr1 = $tries + 1
  set tries = "$&tr1"
  if $phase eq 0
    * keep the band nearest 640 MHz; move by round((640 - f)/70 MHz) until a band repeats
    let db = abs(fv - 640)
    let dbb = abs($fbest - 640)
    if fv gt 0
      if db lt dbb
        set bbest = $bbs
        set fbest = $fcur
      end
    end
    set seen = ( $seen $bbs )
    let bn = bb
    if fv gt 0
      let bn = bb + floor((640 - fv)/70 + 0.5)
      if bn eq bb
        if fv lt 640
          let bn = bb + 1
        else
          let bn = bb - 1
        end
      end
    end
    if bn lt 0
      let bn = 0
    end
    if bn gt 7
      let bn = 7
    end
    set bns = "$&bn"
    set again = 0
    foreach sb $seen
      if $sb eq $bns
        set again = 1
      end
    end
    if db le 20
      set again = 1
    end
    if $again eq 1
      * band fixed: first vctrl step with a Kv of 200 MHz/V
      set phase = 1
      set bbs = $bbest
      let vc = $vms + (640 - $fbest)/200
      if vc lt 0.5
        let vc = 0.5
      end
      if vc gt 1.2
        let vc = 1.2
      end
      set vcv = "$&vc"
    else
      set bbs = $bns
    end
  else
    if $phase eq 1
      * second vctrl step with the Kv just measured
      set phase = 2
      set tries = 9
      let dv = $vcv - $vms
      let vc = $vcv
      if abs(dv) gt 0.01
        if fv gt 0
          let kv = (fv - $fbest)/dv
          if kv gt 20
            let vc = $vcv + (640 - fv)/kv
          end
        end
      end
      if vc lt 0.5
        let vc = 0.5
      end
      if vc gt 1.2
        let vc = 1.2
      end
      set vcv = "$&vc"
    end
  end
  destroy all
end
* ---- the final transient
reset
let bb = $bbs
let vb0v = $vdds*(bb - 2*floor(bb/2))
let vb1v = $vdds*(floor(bb/2) - 2*floor(bb/4))
let vb2v = $vdds*floor(bb/4)
alter vb0 dc = $&vb0v
alter vb1 dc = $&vb1v
alter vb2 dc = $&vb2v
alter vcs dc = $vcv
tran 10p 47n 0 10p
meas tran ishp avg i(vdds) from=30n to=46n > /dev/null
let psh = -ishp*$vdds*1e3
echo shaper final: band $bbs vctrl $vcv V, shaper power $&psh mW
linearize v(clk_out)
let bt = v(clk_out) gt $vhs
let late = time gt 30e-9
let n = length(bt)
let n1 = n - 1
let n2 = n - 2
set n1s = "$&n1"
set n2s = "$&n2"
let rr = ((bt[1,$n1s] - bt[0,$n2s]) gt 0.5) * late[1,$n1s]
let nrise = mean(rr)*length(rr)
if nrise ge 9
  meas tran t0 when v(clk_out)=$vhs rise=1 td=30n > /dev/null
  let tq = t0 - 50p
  set tqs = "$&tq"
  let hsum = 0
  let k = 1
  while k le 8
    set ks = "$&k"
    meas tran ra when v(clk_out)=$vhs rise=$ks td=$tqs > /dev/null
    meas tran fa when v(clk_out)=$vhs fall=$ks td=$tqs > /dev/null
    let hsum = hsum + fa - ra
    let k = k + 1
  end
  meas tran t8 when v(clk_out)=$vhs rise=9 td=$tqs > /dev/null
  let fo = 8/(t8 - t0)/1e6
  let dty = 100*hsum/(t8 - t0)
  echo fout_mhz = $&fo
  let dfo = abs(fo - 640)
  if dfo le 32
    echo duty_pct = $&dty
  end
end
.endc
.end
