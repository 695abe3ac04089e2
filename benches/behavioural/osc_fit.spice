* Stand-in for the oscillator path (vco, shaper, outbuf, divider) in the loop bench's settling run,
* fitted at the run's corner to the transistor runs of the same bench: f(vctrl) = fa0 + fa1*v + fa2*v^2
* in the chosen band, and the /32 output's delay after the divider's clock edge (tdiv).
.subckt osc_fit vctrl ck div vdd vss fa0=640e6 fa1=0 fa2=0 tdiv=100p
Bf f vss V = fa0 + fa1*v(vctrl,vss) + fa2*v(vctrl,vss)*v(vctrl,vss)
.model fit_osc d_osc(cntl_array=[1e8 2e9] freq_array=[1e8 2e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model fit_div d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay={tdiv} fall_delay={tdiv})
.model fit_dac dac_bridge(out_low=0 out_high=1.8 t_rise=60p t_fall=60p)
aosc f q fit_osc
adiv q qd fit_div
adac [q qd] [ck div] fit_dac
.ends osc_fit
