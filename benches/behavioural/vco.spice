* Behavioural stand-in for vco: controlled oscillator with the planned bands (architecture, section 3).
.subckt vco vctrl vmid en b0 b1 b2 outp outn vdd vss
.param f0=420e6 fstep=71e6 kv=157e6
Bcode code vss V = f0 + fstep*(floor(v(b0,vss)/1.8+0.5) + 2*floor(v(b1,vss)/1.8+0.5) + 4*floor(v(b2,vss)/1.8+0.5)) + kv*(v(vctrl,vss) - 0.5)
.model vco_osc d_osc(cntl_array=[1e8 2e9] freq_array=[1e8 2e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model vco_dac dac_bridge(out_low=0.7 out_high=1.8 t_rise=60p t_fall=60p)
.model vco_inv d_inverter(rise_delay=1p fall_delay=1p)
aosc code q vco_osc
ainv q qb vco_inv
adac [q qb] [outp outn] vco_dac
Rl1 vmid vss 1e9
Rl2 en vss 1e9
.ends vco
