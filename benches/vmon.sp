vmon: window trip points on a slow vctrl ramp, vmon power and input leakage, vhold settling onto the filter
.include ../spice/vhold.spice
.include ../spice/vmon.spice
.include ../spice/lpf.spice

.param tramp=900u thold=2u
.csparam vddp={vdd}
.csparam thold={thold}
.csparam tramp={tramp}

vdd vdd 0 {vdd}
vddh vddh 0 {vdd}
vddm vddm 0 {vdd}

* vctrl ramps 0.25 -> 0.75 -> 0.25 vdd through the filter's resistance
vramp ramp 0 pwl(0 {0.25*vdd} 10u {0.25*vdd} {10u+tramp} {0.75*vdd} {10u+2*tramp} {0.25*vdd})
rramp ramp vctrl 10.9k
Cwvc vctrl 0 10f
xlpf vctrl 0 lpf
vhs hs 0 0
rhs hs hold 1k
xhold hold vctrl vmid tlo thi vddh 0 vhold
xmon vctrl tlo thi lo hi vddm 0 vmon

* each output drives the D pin of a kit flip-flop (sky130_fd_sc_hd__dfxtp_1: its input inverter)
Cwlo lo 0 5f
XDLN dlo lo 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDLP dlo lo vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwdlo dlo 0 1f
Cwhi hi 0 5f
XDHN dhi hi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDHP dhi hi vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwdhi dhi 0 1f

* hold from 0 V: a second vhold onto its own filter, hold raised at thold through 1 kohm
vhs2 hs2 0 pwl(0 0 {thold} 0 {thold+100p} {vdd})
rhs2 hs2 hold2 1k
xhold2 hold2 vset vmid2 tlo2 thi2 vdd 0 vhold
xlpf2 vset 0 lpf
Cwvs vset 0 10f

* leakage: a third vmon and a third vhold (hold low), each vctrl pin driven from a source
vleak leak 0 {0.5*vdd}
xmon3 leak tlo thi lo3 hi3 vdd 0 vmon
vleakh leakh 0 {0.5*vdd}
vhs3 hs3 0 0
rhs3 hs3 hold3 1k
xhold3 hold3 leakh vmid3 tlo3 thi3 vdd 0 vhold

.ic v(vset)=0 v(xlpf2.nz)=0
.options method=trap

.control
let vh = vddp/2
set vhs = "$&vh"
let tstop = 20u + 2*tramp
let tstep = tramp/3600
tran $&tstep $&tstop 0 $&tstep
meas tran imon avg i(vddm) from=10u > /dev/null
meas tran ihold avg i(vddh) from=10u > /dev/null
let pmon = -imon*vddp*1e6
let phold = -ihold*vddp*1e6

* edges of lo and hi, counted before any is measured
let blo = v(lo) gt vh
let bhi = v(hi) gt vh
let n = length(blo)
let n1 = n - 1
let n2 = n - 2
set n1s = "$&n1"
set n2s = "$&n2"
let dlo = blo[1,$n1s] - blo[0,$n2s]
let dhi = bhi[1,$n1s] - bhi[0,$n2s]
let lo_rises = floor(mean(dlo gt 0.5)*length(dlo) + 0.5)
let lo_falls = floor(mean(dlo lt -0.5)*length(dlo) + 0.5)
let hi_rises = floor(mean(dhi gt 0.5)*length(dhi) + 0.5)
let hi_falls = floor(mean(dhi lt -0.5)*length(dhi) + 0.5)
echo vmon edges: lo $&lo_falls falls $&lo_rises rises, hi $&hi_rises rises $&hi_falls falls
let ntrip = 0

* trip points, each from exactly one edge of its kind
if lo_falls eq 1
  meas tran tlf find v(vctrl) when v(lo)=$vhs fall=1 > /dev/null
  let vlo_fall_v = tlf
  let ratio = tlf/vddp
  echo vlo_fall_v = $&vlo_fall_v
  echo vlo_fall_ratio = $&ratio
  let ntrip = ntrip + 1
end
if lo_rises eq 1
  meas tran tlr find v(vctrl) when v(lo)=$vhs rise=1 > /dev/null
  let vlo_rise_v = tlr
  let ratio = tlr/vddp
  echo vlo_rise_v = $&vlo_rise_v
  echo vlo_rise_ratio = $&ratio
  let ntrip = ntrip + 1
end
if hi_rises eq 1
  meas tran thr find v(vctrl) when v(hi)=$vhs rise=1 > /dev/null
  let vhi_rise_v = thr
  let ratio = thr/vddp
  echo vhi_rise_v = $&vhi_rise_v
  echo vhi_rise_ratio = $&ratio
  let ntrip = ntrip + 1
end
if hi_falls eq 1
  meas tran thf find v(vctrl) when v(hi)=$vhs fall=1 > /dev/null
  let vhi_fall_v = thf
  let ratio = thf/vddp
  echo vhi_fall_v = $&vhi_fall_v
  echo vhi_fall_ratio = $&ratio
  let ntrip = ntrip + 1
end

* hysteresis, and each assert point against its tap
if lo_falls eq 1
  if lo_rises eq 1
    let hyst = (tlf - tlr)*1e3
    echo lo_hyst_mv = $&hyst
    let tap = v(tlo)[0]
    let offset = (tlr - tap)*1e3
    echo lo_offset_mv = $&offset
  end
end
if hi_rises eq 1
  if hi_falls eq 1
    let hyst = (thr - thf)*1e3
    echo hi_hyst_mv = $&hyst
    let tap = v(thi)[0]
    let offset = (thr - tap)*1e3
    echo hi_offset_mv = $&offset
  end
end
echo vmon_power_uw = $&pmon
echo vhold_power_uw = $&phold

* hold settling onto the filter: error to the final vmid
tran 10n 122u 0 10n
let n = length(time)
let n1 = n - 1
let vfinal = v(vmid2)[n1]
let err = vfinal - v(vset)
let after = time gt thold
let e100 = mean((err gt 0.1)*after)
let e1 = mean((err lt 0.001)*after)
if e100 gt 0
  if e1 gt 0
    meas tran t100 when err=0.1 fall=1 td=$&thold > /dev/null
    meas tran t10 when err=0.01 fall=1 td=$&thold > /dev/null
    meas tran t1 when err=0.001 fall=1 td=$&thold > /dev/null
    let tau = (t10 - t100)/ln(10)*1e6
    let settle = (t1 - thold)*1e6
    echo hold_tau_us = $&tau
    echo hold_settle_us = $&settle
  end
end

* input current into vctrl over the window at dc: vmon, then vhold with hold low
let vleaklo = 0.25*vddp
let vleakhi = 0.75*vddp
set vleaklos = "$&vleaklo"
set vleakhis = "$&vleakhi"
dc vleak $vleaklos $vleakhis 0.02
let ileak = abs(i(vleak))
let leak = vecmax(ileak)*1e12
echo vmon_leak_pa = $&leak
dc vleakh $vleaklos $vleakhis 0.02
let ileak = abs(i(vleakh))
let leak = vecmax(ileak)*1e12
echo vhold_leak_pa = $&leak
.endc
.end
