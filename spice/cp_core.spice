* cp_core: charge-pump core. Cascoded PMOS source and cascoded NMOS sink, always on, steered by
* S1-S4: the source current goes to out while up (S1) and to idle otherwise (S2); the sink current
* comes from out while dn (S3) and from idle otherwise (S4). Icp = 100 uA = 10 x the bias current.
* iref: the foot of the PMOS reference branch (through RP, about vdd - 0.83 V at tt); the bias block
*   sinks its 10 uA reference (bias.iout_cp) out of this node.
* upp/upn: up and its complement from one cp_drv; dnp/dnn: dn and its complement from the other.
* Every current source is a 10 uA unit (PMOS lvt W=80 L=8, NMOS W=32 L=8: large area for matching,
* sigma(Iup - Idn) ~0.6 % of Icp, and output resistance); the outputs are m=10 of the same unit, so
* Iup/Iref and Idn/Iref are set by unit counts with the drains held at equal Vds by cascode units
* (PMOS lvt W=10, NMOS W=4, L=0.5: small, to keep the switched nodes src/snk light).
.subckt cp_core upp upn dnp dnn out idle iref vdd vss
* reference branch: the bias sinks 10 uA out of iref through RP (self-biased wide-swing cascode):
* the unit's gate pg sits at the top of RP, the cascode gate pcas = iref at its bottom, so the
* unit's Vsd is about Iref*RP (~0.25 V), above its Vdsat at every corner.
XMP1 p1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ PMOS unit: 10 uA, long L for matching
XMP1C pg iref p1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ PMOS cascode unit
XRP pg iref vss sky130_fd_pr__res_high_po w=0.69 l=32  $ RP ~15.3 kohm: Iref*RP sets the units' Vsd
* branch 2: PMOS copy into the NMOS reference (self-biased the same way through RN)
XMP2 p2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ PMOS unit copy, 10 uA
XMP2C ncas iref p2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ PMOS cascode unit
XRN ncas nb vss sky130_fd_pr__res_high_po w=0.69 l=32  $ RN = RP: the sink units' Vds is about Iref*RN
XMN2C nb ncas n2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ NMOS cascode unit
XMN2 n2 nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ NMOS unit: 10 uA reference of the sink
* output source (up) and sink (dn): 10 units each, 100 uA
XMPO ps pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=8 m=10 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ 10 PMOS units: Iup = 100 uA
XMPOC src iref ps vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 10 PMOS cascode units
XMNOC snk ncas ns vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 NMOS cascode units
XMNO ns nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 m=10 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 10 NMOS units: Idn = 100 uA
* steering switches: L above minimum (PMOS lvt 0.35, NMOS 0.5) so that their threshold mismatch moves
* the switching instants little (pump alone, 10 samples at tt: offset sigma 6.2 ps at L = 0.15, 3.7 ps now); W for < 50 mV drop at
* 100 uA at the window ends at ss (PMOS lvt for its lower Vth at out = 1.2 V, vdd = 1.71 V)
XS1 out upn src vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ S1: source to out while up (upn low)
XS2 idle upp src vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ S2: source to idle while not up
XS3 out dnp snk vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ S3: sink from out while dn
XS4 idle dnn snk vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ S4: sink from idle while not dn
* estimated wire loads
Cwsrc src vss 5f  $ cascode drain to two switches
Cwsnk snk vss 5f  $ cascode drain to two switches
Cwout out vss 10f  $ pump output to the filter pin
Cwidle idle vss 5f  $ idle to the buffer
Cwpg pg vss 5f  $ mirror gate line across the units
Cwpcas iref vss 5f  $ cascode gate line across the units
Cwnb nb vss 5f  $ mirror gate line across the units
.ends cp_core
