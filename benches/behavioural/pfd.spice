* pfd: behavioural stand-in, two flip-flops with a delayed AND in their reset
.subckt pfd ref div pfd_en up dn vdd vss
.model pfd_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40p t_fall=40p)
.model pfd_ff d_dff(clk_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
.model pfd_and d_and(rise_delay=200p fall_delay=20p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup(load=1f)
.model pfd_zero d_pulldown(load=1f)
aadc [ref div pfd_en] [dref ddiv den] pfd_adc
aone one pfd_one
azero zero pfd_zero
ainv den denb pfd_inv
aand [dup ddn] rst0 pfd_and
aor [rst0 denb] rst pfd_or
aff1 one dref zero rst dup dupb pfd_ff
aff2 one ddiv zero rst ddn ddnb pfd_ff
adac [dup ddn] [up dn] pfd_dac
.ends pfd
