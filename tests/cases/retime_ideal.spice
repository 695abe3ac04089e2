* the divider bench's retime nodes as ideal pulses: d5 and sampled toggle every 16 periods of fin, hck
* rises every two periods and ck every period, all from t0; each data edge comes a set time after a
* clock edge (first_rise, first_fall for d5 on hck, final_rise, final_fall for sampled on ck)
.subckt retime d half clk q vdd vss
vhck hck 0 pulse(0 {vdd} {t0} 10p 10p {hck_high} {hck_period})
vck ck 0 pulse(0 {vdd} {t0} 10p 10p {0.5/fin-10p} {1/fin})
vsampled sampled 0 pulse(0 {vdd} {t0+final_rise} 10p 10p {16/fin+final_fall-final_rise-10p} {32/fin})
rd d 0 1k
rhalf half 0 1k
rclk clk 0 1k
rq q 0 1k
.ends retime
.subckt divider in div vdd vss
vd5 d5 0 pulse(0 {vdd} {t0+first_rise} 10p 10p {16/fin+first_fall-first_rise-10p} {d5_period})
rd1 d1 0 1k
rin in 0 1k
Xrt d5 d1 ck div vdd vss retime
.ends divider
