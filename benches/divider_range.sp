* divider_range: the input frequencies that the divider divides by 32 correctly
.include ../spice/divclk.spice
.include ../spice/div2.spice
.include ../spice/div2s.spice
.include ../spice/retime.spice
.include ../spice/divider.spice

.param fin=640e6
.param tedge={0.08/fin}
vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
* drive stage, as the shaper's output inverter
XDN in src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP in src vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwin in 0 5f
Xdut in div vdd 0 divider
* load: the PFD's input inverter
XLN pfdin div 0 0 sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 nf=1 ad=2.9232 as=2.9232 pd=20.74 ps=20.74
XLP pfdin div vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Cwl pfdin 0 2f
.options method=trap

.control
* each frequency its own transient, judged on two /32 periods after settling
set fmin = 0
set fmax = 0
set inrun = 1
foreach f 200 300 400 600 800 1000 1250 1500 1750 2000 2500 3000 3500 4000 5000 6000
  alterparam fin = {$f*1e6}
  reset
  let tstep = 1/($f*1e6)/50
  let tstop = 32*5.5/($f*1e6)
  set tsteps = "$&tstep"
  set tstops = "$&tstop"
  tran $tsteps $tstops
  let vh = mean(v(vdd))/2
  set vhs = "$&vh"
  linearize v(div)
  let b = v(div) gt $vhs
  let n = length(b)
  set nm1 = "$&n"
  let n = n - 1
  set nm1 = "$&n"
  let n = n - 1
  set nm2 = "$&n"
  let rr = (b[1,$nm1] - b[0,$nm2]) gt 0.5
  let nrise = mean(rr)*length(rr)
  let ok = 0
  if nrise ge 5
    meas tran ta when v(div)=$vhs rise=3 > /dev/null
    meas tran tb when v(div)=$vhs rise=4 > /dev/null
    meas tran tc when v(div)=$vhs rise=5 > /dev/null
    let e1 = abs((tb - ta)*$f*1e6/32 - 1)
    let e2 = abs((tc - tb)*$f*1e6/32 - 1)
    if e1 lt 0.01
      if e2 lt 0.01
        let ok = 1
      end
    end
  end
  echo divider sweep: $f MHz, $&nrise rising edges of div, correct $&ok
  if ok eq 1
    if $fmin eq 0
      set fmin = $f
    end
    if $inrun eq 1
      set fmax = $f
    end
  else
    if $fmin gt 0
      set inrun = 0
    end
  end
  destroy all
end

echo div_fmax_mhz = $fmax
echo div_fmin_mhz = $fmin
.endc
.end
