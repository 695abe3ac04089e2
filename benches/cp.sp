cp: the pump's offset, skew of dn's leading edge against up's for zero net charge a reference cycle
.include ../spice/bias.spice
.include ../spice/cp_drv.spice
.include ../spice/cp_core.spice
.include ../spice/cp_ugb.spice
.include ../spice/cp.spice
.include ../spice/lpf.spice
.include ../spice/vco_vi.spice

.param tfirst=2n tperiod=50n tedge=100p vcontrol={17/36*vdd}
.csparam vddp={vdd}
.csparam tfirst={tfirst}
.csparam tperiod={tperiod}
.csparam tedge={tedge}

vdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k

* leading edges of up and dn from sources through 500 ohm
vsu sus 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} 5n {tperiod})
rsu sus su 500
vsd sds 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} 5n {tperiod})
rsd sds sd 500
Cwsu su 0 4f  $ to two gates
Cwsd sd 0 4f  $ to two gates

* pulses from kit gates: as in the detector, both end a reset delay after the later leading edge
xgr su sd 0 0 vdd vdd rn sky130_fd_sc_hd__nand2_1
xd1 rn 0 0 vdd vdd r1 sky130_fd_sc_hd__inv_1  $ four inverters: the reset delay
xd2 r1 0 0 vdd vdd r2 sky130_fd_sc_hd__inv_1
xd3 r2 0 0 vdd vdd r3 sky130_fd_sc_hd__inv_1
xd4 r3 0 0 vdd vdd endb sky130_fd_sc_hd__inv_1
xgu su endb 0 0 vdd vdd ua sky130_fd_sc_hd__and2_2
xbu ua 0 0 vdd vdd up sky130_fd_sc_hd__buf_12  $ the edges of the detector's output inverter
xgd sd endb 0 0 vdd vdd da sky130_fd_sc_hd__and2_2
xbd da 0 0 vdd vdd dn sky130_fd_sc_hd__buf_12
Cwrn rn 0 1f  $ local
Cwr1 r1 0 1f  $ local
Cwr2 r2 0 1f  $ local
Cwr3 r3 0 1f  $ local
Cwend endb 0 4f  $ to both gates
Cwua ua 0 1f  $ local
Cwda da 0 1f  $ local
Cwup up 0 5f  $ to cp_drv and the reset gate
Cwdn dn 0 5f  $ to cp_drv and the reset gate

xbias en iugb vdd 0 bias
xcp up dn vctrl iref iugb vdd 0 cp
xlpf vctrl 0 lpf
xvi vctrl en ntail iref vdd 0 vco_vi
Cwvc vctrl 0 10f  $ pump to filter
Cwir iref 0 10f  $ vco_vi to the pump

* ntail loaded as by the ring's four stages in band 0: tails into the diode loads, band legs off
XLT ltl ntail 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1.5 m=112 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLD ltl ltl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 m=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
XLL 0 ntail 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1.5 m=364 ad=0.87 as=0.87 pd=6.58 ps=6.58

* vctrl held at vmid by the meter source: its charge over a reference cycle is the pump's net charge
vvc vctrl 0 {vcontrol}

* the meter's current is integrated on cmeter, whose voltage the time step control follows, because
* integ() of i(vvc) between the simulator's points moved the charge with the step
fmeter 0 qm vvc 1
cmeter qm 0 1p
rmeter qm 0 1g
.save v(up) v(dn) v(qm)

.options method=trap reltol=1e-4 xmu=0.45

.control
let vh = vddp / 2
set vdds = "$&vddp"
set vhs = "$&vh"

* the second of two reference cycles is measured, so that the first leaves the pump as in lock
let tq0 = tfirst + tperiod - 1n
let tq1 = tq0 + tperiod
set tq0s = "$&tq0"
set tq1s = "$&tq1"

* five skews 20 ps apart, then three false-position steps in the sign change's bracket
let grid = 5
let steps = 3
let sset = vector(grid + steps)
let sv = vector(grid + steps)
let qv = vector(grid + steps)
let k = 0
let j = 0
let ka = -1
let kb = -1
let td = 0
let slope = 0
let pulse = 0
let missing = 0
while k < grid + steps
  if k < grid
    let sset[k] = (k - 2) * 20e-12
  else
    let sset[k] = sv[ka] - qv[ka] * (sv[kb] - sv[ka]) / (qv[kb] - qv[ka])
  end
  let td = tfirst + sset[k]
  set tds = "$&td"
  alter @vsd[pulse] = [ 0 $vdds $tds $&tedge $&tedge 5n $&tperiod ]
  tran 5p $tq1s 0 50p
  let tu = -1
  let tuf = -1
  let tdn = -1
  meas tran tu when v(up)=$vhs rise=2 > /dev/null
  meas tran tuf when v(up)=$vhs fall=2 > /dev/null
  meas tran tdn when v(dn)=$vhs rise=2 > /dev/null
  meas tran qm0 find v(qm) at=$tq0s > /dev/null
  meas tran qm1 find v(qm) at=$tq1s > /dev/null
  meas tran qmi integ v(qm) from=$tq0s to=$tq1s > /dev/null
  if (tu < 0) | (tuf < 0) | (tdn < 0)
    let missing = 1
    break
  end
  let sv[k] = tdn - tu
  let qv[k] = 1e-12 * (qm1 - qm0) + qmi / 1e9
  let pulse = tuf - tu
  if k eq grid - 1
    let j = grid - 2
    while j ge 0
      if qv[j] * qv[j + 1] le 0
        let ka = j
        let kb = j + 1
      end
      let j = j - 1
    end
    if ka < 0
      break
    end
    let slope = (qv[kb] - qv[ka]) / (sv[kb] - sv[ka])
  end
  if k ge grid
    if qv[k] * qv[ka] > 0
      let ka = k
    else
      let kb = k
    end
    if qv[ka] eq qv[kb]
      break
    end
  end
  let k = k + 1
end

if missing > 0
  echo cp: an edge of up or dn is missing from the measured cycle, so no offset is printed
end
if ka < 0
  echo cp: no zero of the net charge between -40 and 40 ps of skew, so no offset is printed
end
if (missing eq 0) & (ka ge 0)
  let offset_ps = sv[ka] * 1e12
  if qv[kb] ne qv[ka]
    let offset_ps = (sv[ka] - qv[ka] * (sv[kb] - sv[ka]) / (qv[kb] - qv[ka])) * 1e12
  end
  let charge_slope_ua = slope * 1e6
  let pulse_ps = pulse * 1e12
  print offset_ps
  print charge_slope_ua
  print pulse_ps
end
.endc
.end
