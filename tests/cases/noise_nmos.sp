* noise of an nmos with a res_high_po load, for tests/cases/noise_nmos.txt (kit tt models in header_tt.spice)
.include header_tt.spice
vdd vdd 0 1.8
vg g 0 0.9 ac 1
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xr1 vdd d 0 sky130_fd_pr__res_high_po w=1.41 l=20
.options sparse
.control
set filetype=ascii
noise v(d) vg dec 1 1e3 1e6 1
setplot noise1
write noise_nmos.txt
.endc
.end
