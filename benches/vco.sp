* vco: oscillator bands read through the /32 output (DR1, DR3, DR4)
* The ring (vco = 4 vco_stage + vco_vi) drives the shaper; the shaper drives outbuf with 0.5 pF and the
* divider (divclk, 5 div2, retime); every frequency is 32 x the frequency of the divider's output, so
* a divider that skips or stalls gives a wrong or missing figure. vctrl comes from a source through
* 10.9 kohm (the loop filter's R); vmid comes from vhold with hold = 0 (hold switch off); band bits
* and en come from sources through 1 kohm. The ring's own supply is a separate source (same vdd) so
* that the power of ring + vco_vi can be read.
* For every band (0..7) at the window's low and high ends, and in the band nearest 640 MHz at vmid,
* vmid - 0.25 V and vmid + 0.25 V, one transient each: 15 ns of start-up, then one period of div,
* whose length must be 32 +- 0.3 ring periods (the ring's own period measured over 24 cycles inside
* it): the figure is 32 / (div period). A point whose div edges are missing, or whose div period is
* not 32 ring periods (a divider that skips or double-counts), prints no figure, and every figure
* built on it is left unprinted as well. Each transient's length is set from a lower bound on its
* frequency taken from the points already measured (bands are swept upward, low end first), so a
* band that is slower than the one below, or a high end slower than the low end, runs out of edges
* and leaves its figures unprinted. The band for vmid is chosen on the straight line between each
* band's two ends, then measured at vmid.
* Prints:
*   band_low_mhz        band 0 at the window's low end
*   band_high_mhz       band 7 at the window's high end
*   overlap_pct         least over the 7 adjacent pairs of (f(b, hi) - f(b+1, lo)) over the narrower
*                       band's span, a band's span being f(b, hi) - f(b, lo)
*   band_vmid           the band nearest 640 MHz at vctrl = vmid (as held by vhold)
*   f_vmid_mhz          that band's frequency at vmid
*   kv_low_mhz_per_v    Kv in that band over vmid-0.25 .. vmid
*   kv_high_mhz_per_v   Kv in that band over vmid .. vmid+0.25
*   vco_power_mw        power of ring + vco_vi in that band at vmid
*   fB_lo_mhz, fB_hi_mhz   each band B at the window's low and high ends
*   win_low_v, win_high_v  the window ends at which the bands were judged (clipped, see below)
*
* Window ends: the band rows are judged at the ends of the control window that the pump holds, so
* this deck measures that window itself first (a band end outside it would overstate band_high and
* the overlap). A pump of its own (bias + cp, own supply and enable, up and dn held through 500 ohm,
* its output on node w held by the ramp source vw through the meter vma, not the oscillator's vctrl)
* is run twice with the ring stopped (en = 0): up on with dn off, then dn on with up off, its output
* ramped from 0.2 to 1.7 V in 1.5 us, exactly as in the pump bench (pfdcp), so that the two benches
* agree: the window is the range around 0.85 V where |Iup - Idn| <= 5 % of Icp (Icp = mean of Iup
* and Idn at 0.85 V). Its ends are clipped to vlo_win .. vhi_win (0.5 .. 1.2 V): the bands are
* evaluated at max(vlo_win, window low) and min(vhi_win, window high). If the window measurement
* fails, or the window does not reach across 0.85 V, no band figure is printed. The pump is then
* held with up and dn off for the oscillator runs.
.param vlo_win=0.5 vhi_win=1.2
.csparam vlo_win={vlo_win}
.csparam vhi_win={vhi_win}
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
.include ../spice/bias.spice
.include ../spice/cp_drv.spice
.include ../spice/cp_core.spice
.include ../spice/cp_ugb.spice
.include ../spice/cp.spice

vdd vdd 0 {vdd}
* ring + vco_vi supply, read for the power figure
vddv vddv 0 {vdd}
* control voltage through the loop filter's R
vcs vcs 0 {vlo_win}
rcs vcs vctrl 10.9k
* hold = 0, en = 1, band bits: logic levels through 1 kohm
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
Xvco vctrl vmid en b0 b1 b2 outp outn vddv 0 vco
Xsh outp outn sh vdd 0 shaper
Xob sh clk vdd 0 outbuf
Cload clk 0 0.5p
Xdiv sh div vdd 0 divider
* div is loaded by the PFD's input inverter
XLN pfdin div 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLP pfdin div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwl pfdin 0 2f
* window pump: own supply and enable; up and dn (both off here, set in .control) through 500 ohm;
* output at w, held by the ramp vw (0.2 V, then 0.2 -> 1.7 V from 0.1 to 1.6 us) through the meter vma
vddcp vddcp 0 {vdd}
vcpen cpen 0 {vdd}
vupa upa 0 0
vdna dna 0 0
rupa upa upa1 500
rdna dna dna1 500
xbiasa cpen irefa iugba vddcp 0 bias
xcpa upa1 dna1 outa irefa iugba vddcp 0 cp
vw w 0 pwl(0 0.2 100n 0.2 1.6u 1.7)
vma w outa 0
* start-up: the ring's DC point is symmetric; this initial condition is released at t = 0
.ic v(outp)={0.9*vdd} v(outn)={0.55*vdd}
.options method=trap
.save v(div) i(vddv) v(vmid) v(outp) v(outn) v(w) i(vma)

.control
* ---- one point: band $b, vctrl $vcv, lower bound on its frequency $fbs (Hz); sets fv (MHz, 0 if
* missing) and pv (ring + vco_vi power, mW). Written out for each use below (ngspice has no procedures).
* (no separate op: vmid is read from the first oscillator transient, whose start has the ring's
* initial condition)
let vh = vddp/2
set vhs = "$&vh"
let vdv = vddp
set vdds = "$&vdv"
let vl = vlo_win
let vhw = vhi_win
set vclo = "$&vl"
set vchi = "$&vhw"
* ---- the pump's window (as in pfdcp): ring stopped, pump output ramped 0.2 -> 1.7 V from 0.1 to
* 1.6 us, once with up on and dn off, once with dn on and up off; winok = 1 only if both runs give
* the full 1 ns grid, Icp > 0 and the window reaches across 0.85 V
set winok = 0
* up on, dn off
reset
alter ven dc = 0
alter vupa dc = $vdds
alter vdna dc = 0
tran 1n 1.6u 0 5n
linearize v(w) i(vma)
let iu = -i(vma)
set iuplot = "$curplot"
* dn on, up off
reset
alter ven dc = 0
alter vupa dc = 0
alter vdna dc = $vdds
tran 1n 1.6u 0 5n
linearize v(w) i(vma)
let id = i(vma)
let iu = {$iuplot}.iu
let vv = v(w)
* 1 ns grid: v(w) = 0.85 V at 750 ns
let k85 = 750
let icp = (iu[k85] + id[k85]) / 2
let dd = abs(iu - id) / icp * 100
let kmin = 100
let k = k85
while k > kmin
  if dd[k - 1] > 5
    break
  end
  let k = k - 1
end
let wlo = vv[k]
if k > kmin
  let wlo = vv[k] - (5 - dd[k]) / (dd[k - 1] - dd[k]) * 0.001
end
let k = k85
let kmax = length(vv) - 1
while k < kmax
  if dd[k + 1] > 5
    break
  end
  let k = k + 1
end
let whi = vv[k]
if k < kmax
  let whi = vv[k] + (5 - dd[k]) / (dd[k + 1] - dd[k]) * 0.001
end
* clip to vlo_win .. vhi_win
let vl = wlo
if vl lt $vclo
  let vl = $vclo
end
let vhw = whi
if vhw gt $vchi
  let vhw = $vchi
end
if length(vv) eq 1601
  if length(iu) eq 1601
    if length(id) eq 1601
      if icp gt 0
        if dd[k85] le 5
          if vhw gt vl
            set winok = 1
          end
        end
      end
    end
  end
end
if $winok gt 0
  echo vco window: pump window $&wlo .. $&whi V, Icp $&icp A, bands judged at $&vl .. $&vhw V
  set vlos = "$&vl"
  set vhis = "$&vhw"
else
  echo vco window: no pump window across 0.85 V (or its measurement failed): no band figures
end
* restore the oscillator runs' state: ring on, pump's up and dn off
alter ven dc = $vdds
alter vupa dc = 0
alter vdna dc = 0
destroy all
* ---- the bands, only at a measured window (winok = 1)
if $winok gt 0
  * results, band-major: f(b, lo) f(b, hi); 0 marks a missing point
  set flist = ( )
  set plist = ( )
  * first lower bound: band 0 at the low end, 0.7 x its typical 400 MHz
  set fbs = 280e6
  foreach b 0 1 2 3 4 5 6 7
    foreach vsel 0 1
      if $vsel eq 0
        set vcv = $vlos
      else
        set vcv = $vhis
      end
      reset
      let bb = $b
      let bit0 = bb - 2*floor(bb/2)
      let bit1 = floor(bb/2) - 2*floor(bb/4)
      let bit2 = floor(bb/4)
      let vb0v = $vdds*bit0
      let vb1v = $vdds*bit1
      let vb2v = $vdds*bit2
      alter vb0 dc = $&vb0v
      alter vb1 dc = $&vb1v
      alter vb2 dc = $&vb2v
      alter vcs dc = $vcv
      let fb = $fbs
      let tmax = 1/(50*1.6*fb)
      let tstop = 15e-9 + 2.05*32/fb
      set tmaxs = "$&tmax"
      set tstops = "$&tstop"
      tran $tmaxs $tstops 0 $tmaxs
      meas tran ivco avg i(vddv) from=15n > /dev/null
      let pv = -ivco*$vdds*1e3
      set tranplot = "$curplot"
      linearize v(div)
      let bt = v(div) gt $vhs
      let gtd = time gt 15e-9
      let n = length(bt)
      let n1 = n - 1
      let n2 = n - 2
      set n1s = "$&n1"
      set n2s = "$&n2"
      let rr = (bt[1,$n1s] - bt[0,$n2s]) gt 0.5
      let rg = rr * gtd[1,$n1s]
      let nrise = mean(rg)*length(rg)
      set nrises = "$&nrise"
      setplot $tranplot
      if $b eq 0
        if $vsel eq 0
          let vm = v(vmid)[0]
          set vms = "$&vm"
        end
      end
      let fv = 0
      if $nrises gt 1.5
        meas tran ta when v(div)=$vhs rise=1 td=15n > /dev/null
        meas tran tb when v(div)=$vhs rise=2 td=15n > /dev/null
        set tas = "$&ta"
        meas tran tra when v(outp)=v(outn) rise=2 td=$tas > /dev/null
        meas tran trb when v(outp)=v(outn) rise=26 td=$tas > /dev/null
        let ratio = (tb - ta)/((trb - tra)/24)
        if abs(ratio - 32) lt 0.3
          let fv = 32/(tb - ta)/1e6
        end
      end
      echo vco sweep: band $b vctrl $vcv V: $&fv MHz from $nrises div edges, $tstops s simulated
      set flist = ( $flist "$&fv" )
      set plist = ( $plist "$&pv" )
      * next lower bound: the high end from this band's low end plus 0.6 x the span of the band below;
      * the next band's low end from this band's low end plus 0.6 x the last step
      let nf = 0
      let fcur = fv*1e6
      if $vsel eq 0
        set flo_cur = "$&fcur"
        if $b gt 0
          let nf = fcur + 0.6*($fspan_prev)
        else
          let nf = fcur*1.05
        end
      else
        let sp = fcur - $flo_cur
        set fspan_prev = "$&sp"
        if $b gt 0
          let nf = $flo_cur + 0.6*($flo_cur - $flo_prev)
        else
          let nf = $flo_cur*1.05
        end
        set flo_prev = "$flo_cur"
      end
      if nf lt 280e6
        let nf = 280e6
      end
      set fbs = "$&nf"
      destroy all
    end
  end
  * ---- figures from the 16 band-end points
  let f = vector(16)
  let p = vector(16)
  let k = 0
  while k lt 16
    let k1 = k + 1
    set k1s = "$&k1"
    let f[k] = $flist[$k1s]
    let p[k] = $plist[$k1s]
    let k = k + 1
  end
  let allok = 1
  let k = 0
  while k lt 16
    if f[k] le 0
      let allok = 0
    end
    let k = k + 1
  end
  foreach b 0 1 2 3 4 5 6 7
    let i0 = 2*$b
    let i1 = 2*$b + 1
    if f[i0] gt 0
      let x = f[i0]
      echo f{$b}_lo_mhz = $&x
    end
    if f[i1] gt 0
      let x = f[i1]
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
    let jb = 0
    while jb lt 7
      let span0 = f[2*jb+1] - f[2*jb]
      let span1 = f[2*jb+3] - f[2*jb+2]
      let spn = span0
      if span1 lt span0
        let spn = span1
      end
      let ov = 100*(f[2*jb+1] - f[2*jb+2])/spn
      if ov lt ovmin
        let ovmin = ov
      end
      let jb = jb + 1
    end
    echo overlap_pct = $&ovmin
    * ---- the band nearest 640 MHz at vmid, from the band ends (linear between them)
    let bsel = 0
    let dbest = 1e9
    let jb = 0
    while jb lt 8
      let fi = f[2*jb] + (f[2*jb+1] - f[2*jb])*($vms - $vlos)/($vhis - $vlos)
      let d = abs(fi - 640)
      if d lt dbest
        let dbest = d
        let bsel = jb
      end
      let jb = jb + 1
    end
    let flob = f[2*bsel]*1e6
    let fhib = f[2*bsel+1]*1e6
    set flobs = "$&flob"
    set fhibs = "$&fhib"
    let bit0 = bsel - 2*floor(bsel/2)
    let bit1 = floor(bsel/2) - 2*floor(bsel/4)
    let bit2 = floor(bsel/4)
    let vb0v = $vdds*bit0
    let vb1v = $vdds*bit1
    let vb2v = $vdds*bit2
    set vb0s = "$&vb0v"
    set vb1s = "$&vb1v"
    set vb2s = "$&vb2v"
    set bsels = "$&bsel"
    * ---- three points in that band: vmid, vmid - 0.25 V, vmid + 0.25 V
    set klist = ( )
    set kplist = ( )
    foreach dv 0 -0.25 0.25
      let vk = $vms + $dv
      set vcv = "$&vk"
      * lower bound: 0.97 x the straight line between the band's ends (f(vctrl) bends downward)
      let fbk = 0.97*($flobs + ($fhibs - $flobs)*(vk - $vlos)/($vhis - $vlos))
      if fbk lt 280e6
        let fbk = 280e6
      end
      set fbs = "$&fbk"
      reset
      alter vb0 dc = $vb0s
      alter vb1 dc = $vb1s
      alter vb2 dc = $vb2s
      alter vcs dc = $vcv
      let fb = $fbs
      let tmax = 1/(50*1.6*fb)
      let tstop = 15e-9 + 2.05*32/fb
      set tmaxs = "$&tmax"
      set tstops = "$&tstop"
      tran $tmaxs $tstops 0 $tmaxs
      meas tran ivco avg i(vddv) from=15n > /dev/null
      let pv = -ivco*$vdds*1e3
      set tranplot = "$curplot"
      linearize v(div)
      let bt = v(div) gt $vhs
      let gtd = time gt 15e-9
      let n = length(bt)
      let n1 = n - 1
      let n2 = n - 2
      set n1s = "$&n1"
      set n2s = "$&n2"
      let rr = (bt[1,$n1s] - bt[0,$n2s]) gt 0.5
      let rg = rr * gtd[1,$n1s]
      let nrise = mean(rg)*length(rg)
      set nrises = "$&nrise"
      setplot $tranplot
      let fv = 0
      if $nrises gt 1.5
        meas tran ta when v(div)=$vhs rise=1 td=15n > /dev/null
        meas tran tb when v(div)=$vhs rise=2 td=15n > /dev/null
        set tas = "$&ta"
        meas tran tra when v(outp)=v(outn) rise=2 td=$tas > /dev/null
        meas tran trb when v(outp)=v(outn) rise=26 td=$tas > /dev/null
        let ratio = (tb - ta)/((trb - tra)/24)
        if abs(ratio - 32) lt 0.3
          let fv = 32/(tb - ta)/1e6
        end
      end
      echo vco sweep: band $bsels vctrl $vcv V: $&fv MHz from $nrises div edges, $tstops s simulated
      set klist = ( $klist "$&fv" )
      set kplist = ( $kplist "$&pv" )
      destroy all
    end
    let fm = $klist[1]
    let fkl = $klist[2]
    let fkh = $klist[3]
    let pm = $kplist[1]
    let bsel = $bsels
    if fm gt 0
      echo band_vmid = $&bsel
      echo f_vmid_mhz = $&fm
      echo vco_power_mw = $&pm
      if fkl gt 0
        let kvl = (fm - fkl)/0.25
        echo kv_low_mhz_per_v = $&kvl
      end
      if fkh gt 0
        let kvh = (fkh - fm)/0.25
        echo kv_high_mhz_per_v = $&kvh
      end
    end
  end
  echo win_low_v = $vlos
  echo win_high_v = $vhis
end
.endc
.end
