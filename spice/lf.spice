* Loop filter, 4 kohm and 120 pF with 4 pF across, R cut to 0.31 of itself in gear
.subckt lf vctrl vc1 gear vdd vss

* values to retune: the two R parts, the side of each of the four C1 plates, the side of C2
.param ra_len=3.85 rb_len=11.09 c1_side=122.3 c2_side=44.6

* R, 1.2 kohm from vctrl to mid and 2.8 kohm on to vc1. The gear shorts the second part, so the
* geared zero sits 3.2 times higher, which with the pump's x6 keeps 45 degrees while geared.
XRA vctrl mid vss sky130_fd_pr__res_high_po w=1.41 l={ra_len}
XRB mid vc1 vss sky130_fd_pr__res_high_po w=1.41 l={rb_len}

* gear short across the vc1 part
XSG mid gear vc1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* A dummy on gearb on each side takes back the switch's channel and overlap charge. Most of that
* charge leaves through the vc1 side, so its dummy is the wider. With 3.3 and 8.85 um, a gear end
* leaves 3 to 5 fC on C1 over the corners, against 10 to 15 fC with equal dummies.
XDM mid gearb mid vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XDV vc1 gearb vc1 vss sky130_fd_pr__nfet_01v8 w=8.85 l=0.15 ad=2.567 as=2.567 pd=18.28 ps=18.28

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
