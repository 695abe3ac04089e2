* divider: behavioural stand-in, divide by 32 with the output edge 50 ps after the input's
.subckt divider in div vdd vss
.model div_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model div_dac dac_bridge(out_low=0 out_high=1.8 t_rise=60p t_fall=60p)
.model div_32 d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=50p fall_delay=50p)
aadc [in] [din] div_adc
adiv din dout div_32
adac [dout] [div] div_dac
.ends divider
