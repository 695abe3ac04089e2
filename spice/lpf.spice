* lpf: loop filter, series R-C1 in shunt with C2 (architecture.md section 3).
* Designed from the measured oscillator gain, as the architecture asks: Kv = 230 MHz/V in the lock band
* at tt (benches/vco.sp: 242 and 216 MHz/V below and above Vmid; the loop bench's preset fit, about
* 226 MHz/V at its lock point) and Icp = 97.8 uA (benches/pfdcp.sp, tt), N = 32, fc = 0.8 MHz:
* Ctot = 4 Icp Kv / (N wc^2) = 111 pF; C1/C2 = 15: C1 = 104 pF, C2 = 6.9 pF;
* R = 1/(2 pi fz C1) = 7.6 kohm (fz = 0.2 MHz, fp = 3.2 MHz). First plan (Kv 157 MHz/V): 10.9 kohm,
* 73 pF, 4.9 pF. To rescale again: Ctot goes as Kv, R as 1/Kv at fixed fz and fc; change R1's l
* (R = 230.5 ohm/um * l + 276 ohm at w = 1.41, tt) and the unit counts m of C1 and C2.
.subckt lpf vctrl vss
XR1 vctrl nz vss sky130_fd_pr__res_high_po w=1.41 l=31.9  $ R = 7.63 kohm at tt: 31.9/1.41 = 22.6 squares, the bias RB's unit (w = 1.41)
XC1 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=57  $ C1 = 57 units of 30x30 um (1.82 pF each at tt) = 103.7 pF
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=38 m=3  $ C2 = 3 units of 30x38 um (2.30 pF each) = 6.9 pF
Cwnz nz vss 25f  $ wire across the C1 array
.ends lpf
