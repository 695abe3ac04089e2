* vco: behavioural stand-in, a controlled oscillator fitted to the transistor ring at tt, and the pump's
* reference sink iref
.subckt vco vctrl en b0 b1 b2 iref outp outn vdd vss
Bcode code vss V = 186.7e6*pwr((24 + 9*(floor(v(b0,vss)/1.8+0.5) + 2*floor(v(b1,vss)/1.8+0.5) + 4*floor(v(b2,vss)/1.8+0.5)))*max(v(vctrl,vss) - 0.27, 0.01), 0.405)
Biref iref vss I = 0.5e-6 + 9.4e-6*v(vctrl,vss)
.model vco_osc d_osc(cntl_array=[1e8 2e9] freq_array=[1e8 2e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model vco_dac dac_bridge(out_low=0.7 out_high=1.8 t_rise=60p t_fall=60p)
.model vco_inv d_inverter(rise_delay=1p fall_delay=1p)
aosc code q vco_osc
ainv q qb vco_inv
adac [q qb] [outp outn] vco_dac
Rl2 en vss 1e9
.ends vco
