* divider: retime's setup and hold margins at 600 and 680 MHz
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
* retime's margins at 600 and 680 MHz: each flop's data edge at its input against the rising edges of
* its clock on either side, after the local buffer, for a rising and a falling data edge in the fourth
* /32 period
set setup_worst = 1
set hold_worst = 1
set retime_ok = 1
foreach f 600 680
  alterparam fin = {$f*1e6}
  reset
  let tstep = 1/($f*1e6)/100
  let tstop = 32*5.5/($f*1e6)
  set tsteps = "$&tstep"
  set tstops = "$&tstop"
  tran $tsteps $tstops 0 $tsteps
  let vh = mean(v(vdd))/2
  set vhs = "$&vh"
  foreach flop 1 2
    if $flop eq 1
      set data = xdut.d5
      set clock = xdut.xrt.hck
      set name = first
    else
      set data = xdut.xrt.sampled
      set clock = xdut.xrt.ck
      set name = final
    end
    let b = v($data) gt $vhs
    let n = length(b)
    let n = n - 1
    set nm1 = "$&n"
    let n = n - 1
    set nm2 = "$&n"
    let change = b[1,$nm1] - b[0,$nm2]
    let nrise = mean(change gt 0.5)*length(change)
    let nfall = mean(change lt -0.5)*length(change)
    if nrise lt 4
      set retime_ok = 0
    end
    if nfall lt 4
      set retime_ok = 0
    end
    foreach edge 1 2
      if $retime_ok eq 1
        let te = -1
        let tn = -1
        let tm = -1
        let tp = -1
        if $edge eq 1
          meas tran te when v($data)=$vhs rise=4 > /dev/null
          set kind = rise
        else
          meas tran te when v($data)=$vhs fall=4 > /dev/null
          set kind = fall
        end
        set tes = "$&te"
        meas tran tn when v($clock)=$vhs rise=1 td=$tes > /dev/null
        let tr = tn + 10e-12
        set trs = "$&tr"
        meas tran tm when v($clock)=$vhs rise=1 td=$trs > /dev/null
        let period = tm - tn
        let tq = te - period
        set tqs = "$&tq"
        meas tran tp when v($clock)=$vhs rise=1 td=$tqs > /dev/null
        let setup = tn - te
        let hold = te - tp
        if te le 0
          set retime_ok = 0
        end
        if tn le te
          set retime_ok = 0
        end
        if tm le tn
          set retime_ok = 0
        end
        if abs((tn - tp)/period - 1) gt 0.01
          set retime_ok = 0
        end
        if $retime_ok eq 1
          let setup_ps = setup*1e12
          let hold_ps = hold*1e12
          echo retime at $f MHz: $name flop data $kind: setup $&setup_ps ps hold $&hold_ps ps
          if setup lt $setup_worst
            set setup_worst = "$&setup"
          end
          if hold lt $hold_worst
            set hold_worst = "$&hold"
          end
        end
      end
    end
  end
  destroy all
end
if $retime_ok eq 1
  let retime_setup_ps = $setup_worst*1e12
  let retime_hold_ps = $hold_worst*1e12
  echo retime_setup_ps = $&retime_setup_ps
  echo retime_hold_ps = $&retime_hold_ps
else
  echo retime: a data or clock edge missing or out of period, no margin printed
end
.endc
.end
