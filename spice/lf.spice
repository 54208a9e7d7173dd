* Loop filter, 4 kohm and 120 pF with 4 pF across, R halved in gear
.subckt lf vctrl vc1 gear vdd vss

* values to retune: each R half, the side of each of the four C1 plates, the side of C2
.param r_half_len=7.47 c1_side=122.3 c2_side=44.6

* R, two 2 kohm halves
XRA vctrl mid vss sky130_fd_pr__res_high_po w=1.41 l={r_half_len}
XRB mid vc1 vss sky130_fd_pr__res_high_po w=1.41 l={r_half_len}

* gear short across the vc1 half, 76 ohm at ss_hot and 0.65 V
XSG mid gear vc1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7

* A dummy on gearb on each side takes back the switch's channel and overlap charge. Without
* them each gear edge left 0.5 to 0.7 mV on C1, which the ring turned into 300 to 400 ps of
* phase. At 18 um each (0.9 of half the switch) both edges leave under 0.15 mV at tt.
XDM mid gearb mid vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.6 ps=37.2
XDV vc1 gearb vc1 vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.6 ps=37.2

* gear inverter for the dummies
XIGP gearb gear vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIGN gearb gear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* C1, four 30 pF plates
XC1a vc1 vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1b vc1 vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1c vc1 vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}
XC1d vc1 vss sky130_fd_pr__cap_mim_m3_1 w={c1_side} l={c1_side}

* C2
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w={c2_side} l={c2_side}

* wire load, estimated until drawn
Cw_vctrl vctrl vss 10f
Cw_mid mid vss 3f
Cw_vc1 vc1 vss 25f
Cw_gearb gearb vss 3f

.ends lf
