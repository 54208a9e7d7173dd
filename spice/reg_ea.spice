* Error amplifier of the ring-supply regulator, PMOS-input folded cascode
.subckt reg_ea inp inn out s0 s1 s2 s3 s4 s5 s6 pb nb vdd vss

* input pair, low-vt for the top of the window at ss_cold
XM1 f1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9 $ gm/ID 11 at band 0, 8 at band 31
XM2 f2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9

* tail, 40 uA at band 0
XMT tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

* tail steps, one per thermometer line
* Segment m runs the tail at 40 uA x (beta(0) / beta(m))^(4/3), because gm only grows as
* I^0.75 here, beta(m) taken at the segment's middle band. That held beta x GBW within 17 % over
* bands and corners on the 60-unit string; 93 uA at band 31 on the 78-unit one.
XMT0 tp0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.56 l=2 ad=0.452 as=0.452 pd=3.7 ps=3.7
XMS0 tail sb0 tp0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1 tp1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=2 ad=0.534 as=0.534 pd=4.26 ps=4.26
XMS1 tail sb1 tp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 tp2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2.21 l=2 ad=0.641 as=0.641 pd=5 ps=5
XMS2 tail sb2 tp2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 tp3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2.69 l=2 ad=0.78 as=0.78 pd=5.96 ps=5.96
XMS3 tail sb3 tp3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 tp4 pb vdd vdd sky130_fd_pr__pfet_01v8 w=3.33 l=2 ad=0.966 as=0.966 pd=7.24 ps=7.24
XMS4 tail sb4 tp4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 tp5 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.23 l=2 ad=1.227 as=1.227 pd=9.04 ps=9.04
XMS5 tail sb5 tp5 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6 tp6 pb vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=2 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMS6 tail sb6 tp6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* step line inverters
* Weak inverters into 32 fF ramp each step in over 2.5 ns (5 ns at ss_hot). A fast step
* kicks the tail, and the input pair's Cgs carries the kick into the high-impedance tap
* node, where the loop reads it as a wrong-way glitch of up to 11 mV on vring at the
* segment boundaries.
XIP0 sb0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN0 sb0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCS0 sb0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XIP1 sb1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN1 sb1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCS1 sb1 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XIP2 sb2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN2 sb2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCS2 sb2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XIP3 sb3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN3 sb3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCS3 sb3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XIP4 sb4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN4 sb4 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCS4 sb4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XIP5 sb5 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN5 sb5 s5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCS5 sb5 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XIP6 sb6 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN6 sb6 s6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCS6 sb6 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* bottom mirror
* The mirror sits at the bottom so that the cascode branches keep the 12 uA of the top
* sources whatever the tail step. o2 is the diode side, so out rises with inn.
XMN1 f1 o2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7 $ 1 to 1.7 uA/um, vdsat 0.1 V
XMN2 f2 o2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7

* nmos cascodes
XMC1 out vcn f1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2 $ gm/gds 150 at 12 uA
XMC2 o2 vcn f2 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2

* top sources, 12 uA each
XMP3 x1 pl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.2 l=2 nf=2 ad=2.78 as=5.57 pd=19.8 ps=39.6 $ low-vt for swing: out reaches vdd - 0.5 V
XMP4 x2 pl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.2 l=2 nf=2 ad=2.78 as=5.57 pd=19.8 ps=39.6

* pmos cascodes
XMP5 out vcp x1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7 $ vdsat 0.11 V at 12 uA
XMP6 o2 vcp x2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7

* local pmos line from nb
XBN3 pl nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP3 pl pl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2

* nmos cascode bias
* Self-cascode replica: XBN runs at the cascodes' density, so f1 and f2 sit near the
* triode drop of XBNB (0.18 to 0.28 V over corners) and track temperature.
XBP vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBN vcn vcn fr vss sky130_fd_pr__nfet_01v8 w=13.3 l=1 nf=2 ad=1.93 as=3.86 pd=13.9 ps=27.8
XBNB fr vcn vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* pmos cascode bias, same scheme, about 0.3 V across the top sources
XBN2 vcp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2 vcp vcp xr vdd sky130_fd_pr__pfet_01v8_lvt w=26.7 l=1 nf=4 ad=3.87 as=5.81 pd=27.9 ps=41.8
XBPB xr vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire load, estimated until drawn
Cwtail tail vss 3f
Cwf1 f1 vss 2f
Cwf2 f2 vss 2f
Cwo2 o2 vss 2f
Cwx1 x1 vss 1f
Cwx2 x2 vss 1f
Cwvcn vcn vss 2f
Cwvcp vcp vss 2f
Cwpl pl vss 2f
Cwfr fr vss 1f
Cwxr xr vss 1f
Cwout out vss 5f

.ends reg_ea
