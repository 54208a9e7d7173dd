* Charge pump, unit current vctrl / (4 R_b), steered to vctrl or dump
.subckt cp up upb dn dnb en gear m0 m1 m2 m3 vctrl pb nb vdd vss

* Gain knob. I_u = vctrl / (4 R_b) plus 1 %, 1.45 uA at vctrl 0.5 V and rb_len = 184 (R_b =
* 87.4 kohm), and scales as 1 / R_b. R_b is 0.53 kohm plus 472 ohm per um of rb_len at tt. Set
* with the DAC's weights below for the model's -3 dB bandwidth of 2 to 4.5 MHz over bands, ratios
* and corners.
.param rb_len=184

* follower amplifier, folded so pref can sit above the input pair (ff_hot, 0.25 V in)
XT1 tail1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA from pb
XM1 f1 x tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2  $ 0.5 uA/um, gm/ID 12
XM2 f2 vin tail1 tail1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XMF1 f1 nf vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2  $ 10 uA, Vdsat near 0.1 V
XMF2 f2 nf vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
XMC1 o1 vcn f1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XMC2 pref vcn f2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XMP1 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2  $ 0.5 uA/um, o1 stays above the cascodes at ss_cold
XMP2 pref o1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

* follower bias: nf copies pb into the folding sinks, vcn puts f1 and f2 near 0.2 V
XTB nf pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNF nf nf vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
XTC vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNCB vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA/um, one overdrive above nf

* floor: below vfl (0.25 V) the amplifier input moves from vctrl to vfl, so x stays at vfl.
* In the window the input is a closed switch to vctrl and I_u is untouched.
XRF1 vdd vfl vss sky130_fd_pr__res_high_po w=0.35 l=680
XRF2 vfl vss vss sky130_fd_pr__res_high_po w=0.35 l=109
XT2 tail2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA from pb
XM5 cmpa vctrl tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XM6 cmpb vfl tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XM7 cmpa cmpa vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2  $ lvt load, the pair keeps its Vds at 0.25 V in
XM8 cmpb cmpa vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XFIp floor cmpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak pull-up, trips near 0.5 V
XFIn floor cmpb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIp normal floor vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNIn normal floor vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSWN vctrl normal vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWF vfl floor vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference leg, I_ref = vctrl / R_b, gv one lvt Vgs above x
XMX gv pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7  $ 4 units, 0.36 uA/um at vctrl 0.5 V
XNB gv gv x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7  $ 0.36 uA/um at vctrl 0.5 V
XRB x vss vss sky130_fd_pr__res_high_po w=0.69 l={rb_len}

* dn reference: XNC copies XNB, so XNR sees the drain voltage of the dn sinks
XMC t pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XNC t gv dr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XNR dr t vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7  $ 4 units, 0.7 uA/um

* dump buffer. Between pulses the on bits' up and dn currents meet at dump, so the buffer carries
* their mismatch, but while one side is steered to vctrl it must take the other side's whole
* current, up to 7 units x 6 (80 uA at 0.65 V and tt). Dump must sit within a few mV of vctrl,
* since every mV there is about 0.2 fC a cycle shared through the source nodes. The input pair is PMOS
* lvt to keep its tail in saturation at 0.65 V and ss_hot. The second stage is class A, a
* current source above an NMOS, so it sources at most its bias (111 to 113 uA, 1.2 times the
* largest step, 93 uA at ff_cold) and sinks without limit.
XBT bt pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ 18 uA, two copies of pb
XBV bo vctrl bt bt sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48  $ 80 um2 a side, moderate inversion
XBD ba dump bt bt sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XBMA ba ba vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=6 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ 72 um2: at 18 um2 its mismatch gave 2.6 mV of offset at 1 sigma, now 1.8
XBMB bo ba vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=6 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XBO dump bo vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32  $ 12 x XBMA's current a square, so bo sits at ba and the pair's drains match
XBS dump pb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06  $ 12 copies of pb

* Miller compensation, 1 pF: 10 to 16 MHz of loop bandwidth and 57 to 61 degrees at every corner
* over the window. The 1.5 kohm puts the zero in the left half plane.
XBR bo bz vss sky130_fd_pr__res_high_po w=0.69 l=2
XBC bz dump sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Dump also holds the parked gear, whose up and dn currents cancel to their mismatch of a few uA;
* a second buffer for a separate park node would only add its own offset and 140 uA.
XCD0 dump vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  $ 2 pF in all, so a 10 ns pulse in gear moves dump by under 100 mV
XCD1 dump vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* gear delayed by about 3 ns: the logic moves gear one gate delay after a ref edge, while the
* detector's pulses run, and a steering edge then sends its switches' charge straight into vctrl
* (10 fC at N = 8); 3 ns later the pump is idle and that charge goes to dump
XJ1p gj gear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ1n gj gear vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRJ gj gr vss sky130_fd_pr__res_high_po w=0.35 l=33  $ 30 kohm
XCJ vss gr vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 130 fF, 4 ns with the resistor
XJ2p gdl gr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJ2n gdl gr vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gear steering per bit: g_i = gdl and m_i (gb_i its complement), so an off bit keeps its gear parked
XQ0pa gb0 gdl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ0pb gb0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ0na gb0 gdl q0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ0nb q0 m0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ0ip g0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ0in g0 gb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ1pa gb1 gdl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ1pb gb1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ1na gb1 gdl q1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ1nb q1 m1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ1ip g1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ1in g1 gb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2pa gb2 gdl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2pb gb2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2na gb2 gdl q2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2nb q2 m2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2ip g2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ2in g2 gb2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQ3pa gb3 gdl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ3pb gb3 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ3na gb3 gdl q3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ3nb q3 m3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ3ip g3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XQ3in g3 gb3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* up dac on m = N/2, bits of 1, 1, 5 and 7 units: Icp is 5, 6, 6, 7 and 7 units at N = 8, 10,
* 12, 14 and 16, not N/2. With I_u following vctrl the loop gain goes as (Icp / N) vring K_ring,
* and vring K_ring = f dln f / dln vring grows with f = N x 50 MHz: the measured log slope falls
* from 3.4 to 3.8 at 400 MHz to 2.4 to 3.2 at 800 MHz over ss_hot, tt and ff_cold, so Icp rises
* by 7/5 from N = 8 to 16 instead of 2. Gear adds 5 units to each unit of a bit (Icp x 6, sized
* in the loop model for relock time against the margin while geared). A unit's gear part is five
* fingers of the unit's own 4/2, as the dn gear is five of its 2/4, so x6 holds on both sides by
* construction. The gear units always run and are steered: into the bit's drain while gear and
* the bit are high, else to dump. No node floats and no gate or source moves at a gear edge (a
* switched source kept charge that reached vctrl for five cycles; drains steered to the rails
* kicked pref and t by 40 to 60 mV through their gate-drain capacitance, which took 100 ns to
* settle). The steering switches have no dummies, because a dummy of 2/3 the switch's width added
* its capacitance to the bit's drain and so to the source node that every pulse switches. Their
* edge charge now goes to dump, and the buffer's recovery leaves 0.4 to 0.6 fC on vctrl in the
* gear end's cycle and 0.2 to 0.5 fC in the next over the corners, against 0.3 and 0.1 at tt
* with the dummies and the copy leg.
XU0 du0 pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit 4/2, 0.36 uA/um at 0.5 V, Vdsat 0.2 V
XG0 gu0 pref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74  $ 5 units of gear, always on
XGS0 gu0 g0 du0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ gear on: into the bit's drain
XGO0 gu0 gb0 dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ not geared: to dump
XSU0 du0 m0 sup vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ 0.6 um per unit, under 20 mV in gear
XU1 du1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG1 gu1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XGS1 gu1 g1 du1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGO1 gu1 gb1 dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSU1 du1 m1 sup vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU2 du2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XG2 gu2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=2 nf=25 ad=15.08 as=15.08 pd=111.54 ps=111.54
XGS2 gu2 g2 du2 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.61 as=2.61 pd=19.74 ps=19.74
XGO2 gu2 gb2 dump vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSU2 du2 m2 sup vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=20 ad=1.74 as=1.914 pd=17.8 ps=19.58
XU3 du3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XG3 gu3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=2 nf=35 ad=20.88 as=20.88 pd=154.44 ps=154.44
XGS3 gu3 g3 du3 vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=3.48 as=3.48 pd=26.32 ps=26.32
XGO3 gu3 gb3 dump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSU3 du3 m3 sup vss sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.15 nf=28 ad=2.436 as=2.61 pd=24.92 ps=26.7

* dn dac, the same weights and gear. Its switches stay regular-vt because an off bit's drain
* floats at 0 V, where an lvt switch from sdn would leak into the sink at 105 C.
XD0 dd0 t vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit 2/4, long L for 0.3 V of headroom
XGD0 gn0 t vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74  $ 5 units of gear, always on
XGDS0 gn0 g0 dd0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ gear on: from the bit's drain
XGDO0 gn0 gb0 dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ not geared: from dump
XSD0 dd0 m0 sdn vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XD1 dd1 t vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGD1 gn1 t vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XGDS1 gn1 g1 dd1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XGDO1 gn1 gb1 dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSD1 dd1 m1 sdn vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XD2 dd2 t vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XGD2 gn2 t vss vss sky130_fd_pr__nfet_01v8 w=50 l=4 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54
XGDS2 gn2 g2 dd2 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=5 ad=2.61 as=2.61 pd=19.74 ps=19.74
XGDO2 gn2 gb2 dump vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSD2 dd2 m2 sdn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=20 ad=1.74 as=1.914 pd=17.8 ps=19.58
XD3 dd3 t vss vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
XGD3 gn3 t vss vss sky130_fd_pr__nfet_01v8 w=70 l=4 nf=35 ad=10.44 as=10.44 pd=82.44 ps=82.44
XGDS3 gn3 g3 dd3 vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=7 ad=3.48 as=3.48 pd=26.32 ps=26.32
XGDO3 gn3 gb3 dump vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD3 dd3 m3 sdn vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 nf=28 ad=2.436 as=2.61 pd=24.92 ps=26.7

* steering, the same lvt switches on both sides so their charge kicks match
XSUV sup uon vctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 6 mV at 22 uA at tt
XSUD sup uoff dump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XSDV sdn don vctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XSDD sdn doff dump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* switch drive, en low parks both sources on dump. Strong NOR pull-ups and weak NAND pull-downs
* make the on edges lead, so each pair overlaps briefly and sup and sdn never float.
XIEp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIEn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XUONpa uonm enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide series pull-up, on edge leads
XUONpb uon upb uonm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUONna uon upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUONnb uon enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUOFFpa uoff up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUOFFpb uoff en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUOFFna uoff up uoffm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak series pull-down, off edge lags
XUOFFnb uoffm en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDONpa donm enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDONpb don dnb donm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDONna don dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDONnb don enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDOFFpa doff dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDOFFpb doff en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDOFFna doff dn doffm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDOFFnb doffm en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire load, estimated until drawn
Cw_pref pref vss 30f
Cw_t t vss 20f
Cw_x x vss 3f
Cw_f1 f1 vss 2f
Cw_f2 f2 vss 2f
Cw_o1 o1 vss 2f
Cw_nf nf vss 3f
Cw_vcn vcn vss 3f
Cw_tail1 tail1 vss 2f
Cw_tail2 tail2 vss 2f
Cw_vfl vfl vss 2f
Cw_vin vin vss 2f
Cw_cmpa cmpa vss 2f
Cw_cmpb cmpb vss 2f
Cw_floor floor vss 2f
Cw_normal normal vss 2f
Cw_gv gv vss 5f
Cw_dr dr vss 2f
Cw_dump dump vss 15f
Cw_bt bt vss 3f
Cw_ba ba vss 3f
Cw_bo bo vss 3f
Cw_bz bz vss 2f
Cw_sup sup vss 5f
Cw_sdn sdn vss 5f
Cw_enb enb vss 3f
Cw_uon uon vss 3f
Cw_uoff uoff vss 3f
Cw_don don vss 3f
Cw_doff doff vss 3f
Cw_vctrl vctrl vss 5f
Cw_du0 du0 vss 2f
Cw_dd0 dd0 vss 2f
Cw_gu0 gu0 vss 2f
Cw_gn0 gn0 vss 2f
Cw_du1 du1 vss 2f
Cw_dd1 dd1 vss 2f
Cw_gu1 gu1 vss 2f
Cw_gn1 gn1 vss 2f
Cw_du2 du2 vss 2f
Cw_dd2 dd2 vss 2f
Cw_gu2 gu2 vss 2f
Cw_gn2 gn2 vss 2f
Cw_du3 du3 vss 2f
Cw_dd3 dd3 vss 2f
Cw_gu3 gu3 vss 2f
Cw_gn3 gn3 vss 2f
Cw_gj gj vss 2f
Cw_gdl gdl vss 3f
Cw_gb0 gb0 vss 2f
Cw_g0 g0 vss 3f
Cw_gb1 gb1 vss 2f
Cw_g1 g1 vss 3f
Cw_gb2 gb2 vss 2f
Cw_g2 g2 vss 3f
Cw_gb3 gb3 vss 2f
Cw_g3 g3 vss 3f

.ends cp
