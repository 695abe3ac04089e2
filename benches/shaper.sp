* shaper: duty cycle at the 0.5 pF load with the ring at 640 MHz +- 5 %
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

* bench settings, changed between runs by alterparam
.param vcv=0.85 b0v=0 b1v=0 b2v=0
.csparam vddp={vdd}

vdd vdd 0 {vdd}
* the shaper's own supply, for its power
vdds vdds 0 {vdd}

* the logic's levels through 1 kohm, vctrl from a source through 10 kohm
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
vcs vcs 0 {vcv}
rcs vcs vctrl 10k

* ring, iref into a diode like the pump's reference unit; shaper loaded by outbuf with its 0.5 pF
* and by the divider, whose div drives the pfd's input inverter
xvco vctrl en b0 b1 b2 iref outp outn vdd 0 vco
xpr iref iref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsh outp outn sh vdds 0 shaper
xob sh clk_out vdd 0 outbuf
cload clk_out 0 0.5p
xdiv sh div vdd 0 divider
xln pfdin div 0 0 sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
xlp pfdin div vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Cwl pfdin 0 2f

* the ring leaves its DC point on a kick of 30 aC into outp (about 1 mV); a stage pinned 1 mV
* apart by .ic sent some mismatch samples' operating points into ngspice's slow transient fallback
ikick 0 outp pulse(0 1u 0.1n 10p 10p 20p 1)
* rshunt: with mismatch at ff, -40 C some DC points fail gmin and source stepping and ngspice
* crawls through its transient op for tens of minutes; 1e11 ohm on every node (about 10 pA) lets
* dynamic gmin stepping converge
.options method=trap rshunt=1e11

.control
let vh = vddp/2
set vhs = "$&vh"
let vdv = vddp
set vdds = "$&vdv"
let vm = 0.472*vddp
set vms = "$&vm"

* up to three runs, each read from clk_out after 6 ns: band 2 at vmid, then the band and vctrl that the
* law f ~ ((24 + 9 band) (vctrl - 0.15 V))^0.45 puts at 640 MHz, then vctrl corrected along it
* run 3 takes the law's slope because the slope between two bands misleads at ss -40 C
set bb = 2
set vcv = $vms
foreach r 1 2 3
  let bn = $bb
  let v0 = $vdds*(bn - 2*floor(bn/2))
  let v1b = $vdds*(floor(bn/2) - 2*floor(bn/4))
  let v2 = $vdds*floor(bn/4)
  alterparam b0v = $&v0
  alterparam b1v = $&v1b
  alterparam b2v = $&v2
  alterparam vcv = $vcv
  set tss = 23n
  set tps = 22.9n
  if $r eq 1
    set tss = 16n
    set tps = 15.9n
  end
  reset
  tran 20p $tss 0 20p
  meas tran ishp avg i(vdds) from=6n to=$tps > /dev/null
  let psh = -ishp*$vdds*1e3
  set tranplot = "$curplot"
  linearize v(clk_out)
  let bt = v(clk_out) gt $vhs
  let late = time gt 6e-9
  let n = length(bt)
  let n1 = n - 1
  let n2 = n - 2
  set n1s = "$&n1"
  set n2s = "$&n2"
  let rr = ((bt[1,$n1s] - bt[0,$n2s]) gt 0.5)*late[1,$n1s]
  let nrise = floor(mean(rr)*length(rr) + 0.5)
  set nrises = "$&nrise"
  setplot $tranplot
  let fv = 0
  * the last counted rise may sit at the run's last point, so it is left out
  if $nrises ge 4
    let nl = $nrises - 1
    set nls = "$&nl"
    meas tran t0 when v(clk_out)=$vhs rise=1 td=6n > /dev/null
    meas tran tl when v(clk_out)=$vhs rise=$nls td=6n > /dev/null
    let fv = (nl - 1)/(tl - t0)/1e6
  end
  set fvs = "$&fv"
  echo shaper run $r: band $bb vctrl $vcv V: $fvs MHz, shaper power $&psh mW, $nrises rises of clk_out
  if $fvs le 0
    break
  end
  let near = abs(fv - 640) le 16
  if $r eq 3
    let near = abs(fv - 640) le 32
  end
  * duty over eight periods
  if near and ($nrises ge 10) and ($r gt 1)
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
    echo duty_pct = $&dty
    break
  end
  * next band and vctrl from the law
  if $r eq 1
    let ratio = (640/$fvs)^(1/0.45)
    let bx = ((24 + 9*$bb)*ratio - 24)/9
    let bn = floor(bx + 0.5)
    if bn lt 0
      let bn = 0
    end
    if bn gt 7
      let bn = 7
    end
    let vc = 0.15 + ($vms - 0.15)*ratio*(24 + 9*$bb)/(24 + 9*bn)
    set bb = "$&bn"
  end
  if $r eq 2
    let vc = $vcv + (640 - $fvs)/(0.55*$fvs/($vcv - 0.15))
  end
  if vc lt 0.5
    let vc = 0.5
  end
  if vc gt 1.2
    let vc = 1.2
  end
  set vcv = "$&vc"
  setplot const
  destroy all
end
.endc
.end
