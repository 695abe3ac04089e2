* shaper: self-biased complementary differential to single-ended converter, out in phase with inp
* each output edge is the mean of a rising and a falling path, so the duty follows the ring's crossings
* only while the blend of the two stays balanced. The PMOS pairs' thresholds set most of the duty's spread.
.subckt shaper inp inn out vdd vss
* amplifier A: oa follows inp
XMNA1 vba inp nta vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ NMOS pair: the ring's high common mode favours it; 0.6 um2 against offset
XMNA2 oa inn nta vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to MNA1
XMPA1 vba inp pta vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ PMOS pair, lvt at minimum L for gate drive at the ring's low level; wide against threshold mismatch
XMPA2 oa inn pta vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matched to MPA1
XMNA3 nta vba vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.3 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ NMOS tail, gated by the self-bias node vba; narrower than the pair to hold the current down
XMPA3 pta vba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS tail
* amplifier B: the same with inp and inn swapped, ob follows inn
XMNB1 vbb inn ntb vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as MNA1
XMNB2 ob inp ntb vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as MNA2
XMPB1 vbb inn ptb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as MPA1
XMPB2 ob inp ptb vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ as MPA2
XMNB3 ntb vbb vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.3 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ as MNA3
XMPB3 ptb vbb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as MPA3
* path inverters, P/N = 3 to centre the duty at clk_out
XMNA4 ya oa vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ 1.2 um against threshold mismatch; light load on the amplifier
XMPA4 ya oa vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ 3 x Wn
XMNB4 yb ob vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as MNA4
XMPB4 yb ob vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ as MPA4
* blending inverters, as strong as the path inverters
XMNX1 ya yb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ same strength as MNA4: the edge lands midway between the two paths
XMPX1 ya yb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ 3 x Wn
XMNX2 yb ya vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ as MNX1
XMPX2 yb ya vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ as MPX1
* output inverter on ya, its equal dummy on yb
XMNA5 out ya vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives outbuf's and divclk's inputs (about 10 fF with wire)
XMPA5 out ya vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 x Wn
XMNB5 outd yb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ dummy, as MNA5
XMPB5 outd yb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ dummy, as MPA5
* dummy load, as outbuf's and divclk's first inverters
XMND6 ld outd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gate area of the two 1 um NMOS on out
XMPD6 ld outd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gate area of the two 2 um PMOS on out
Cwvba vba vss 1f  $ local
Cwvbb vbb vss 1f  $ local
Cwoa oa vss 1f  $ local
Cwob ob vss 1f  $ local
Cwya ya vss 2f  $ local, cross-coupled pair
Cwyb yb vss 2f  $ local, cross-coupled pair
Cwout out vss 5f  $ to outbuf and divclk
Cwoutd outd vss 5f  $ dummy output's wire, as Cwout
.ends shaper
