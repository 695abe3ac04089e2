* timestep too small
.include header_tt.spice
v1 a 0 pulse(0 1.8 1n 1p 1p 1n 4n)
xm1 b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 b a c c sky130_fd_pr__pfet_01v8 w=1 l=0.15
l1 c vdd 1p
vdd vdd 0 1.8
.options method=trap reltol=1e-9 abstol=1e-20 vntol=1e-15 chgtol=1e-25
.control
tran 1f 3n
.endc
.end
