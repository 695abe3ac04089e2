* clk640: source of clk640.txt (run: ngspice -b clk640.sp).
* ref: 640 MHz, 0 to 1.8 V, 20 ps edges, 30 % duty at 0.9 V
* (high 448.75 ps + 20 ps = 468.75 ps of 1562.5 ps).
* div: the same clock 40 ps later (div lags ref by +40 ps).
Vref ref 0 PULSE(0 1.8 200p 20p 20p 448.75p 1562.5p)
Vdiv div 0 PULSE(0 1.8 240p 20p 20p 448.75p 1562.5p)
Rref ref 0 1k
Rdiv div 0 1k
.control
tran 50p 8n
set wr_vecnames
wrdata clk640.txt v(ref) v(div)
.endc
.end
