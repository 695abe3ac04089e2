* osc_fit: stand-in for the ring, shaper, outbuf and divider in the loop bench's settling run, fitted at
* the run's corner to the same bench's transistor runs
.subckt osc_fit vctrl div vdd vss tlag=10n trise=60p tfall=60p
* the control path's pole, buffered off vctrl
Bu u0 vss V = v(vctrl,vss)
Rlag u0 u 1k
Clag u vss {tlag/1k}
* the lock band's f(vctrl) over 32: the deck's pwl model osc_curve, a dense table of the model's curve
* whose end segments lie on the curve's end slopes, which ngspice's pwl continues beyond the table
acurve %vd(u vss) %vd(f vss) osc_curve
* /32 output with the divider's edge times at the detector
.model fit_osc d_osc(cntl_array=[1e6 1e8] freq_array=[1e6 1e8] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model fit_dac dac_bridge(out_low=0 out_high={vdd} t_rise={trise} t_fall={tfall})
aosc f q fit_osc
adac [q] [div] fit_dac
.ends osc_fit
