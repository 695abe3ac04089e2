* lvt below its minimum width
.include header_tt.spice
v1 a 0 1
xm1 a a 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.2 l=0.15
.control
op
.endc
.end
