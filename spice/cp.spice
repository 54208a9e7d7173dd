* Charge pump, unit current vctrl / (8 R_b), steered to vctrl or dump
.subckt cp up upb dn dnb en gear m0 m1 m2 m3 vctrl pb nb vdd vss

* Gain knob. Icp = N I_u with I_u = vctrl / (8 R_b) plus 1 %, so k R / R_b = 0.0055 at
* rb_len = 193 (R_b = 91.6 kohm) and scales as 1 / R_b. R_b is 0.53 kohm plus 472 ohm per um
* of rb_len at tt. All five R_b units use it, so the x and dump legs stay at vctrl.
* The ring's measured vring x K_ring of 1.3 to 2.6 GHz sets 0.0055, for a 1.7 MHz crossover.
.param rb_len=193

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
XMX gv pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7  $ 4 units, 0.7 uA/um at vctrl 0.5 V
XNB gv gv x vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7  $ 0.7 uA/um at vctrl 0.5 V
XRB x vss vss sky130_fd_pr__res_high_po w=0.69 l={rb_len}

* dn reference: XNC copies XNB, so XNR sees the drain voltage of the dn sinks
XMC t pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XNC t gv dr vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XNR dr t vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7  $ 4 units, 1.4 uA/um

* dump leg, four times the reference leg into R_b / 4
XMD gd pref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2
XND gd gd dump vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2
XRD0 dump vss vss sky130_fd_pr__res_high_po w=0.69 l={rb_len}
XRD1 dump vss vss sky130_fd_pr__res_high_po w=0.69 l={rb_len}
XRD2 dump vss vss sky130_fd_pr__res_high_po w=0.69 l={rb_len}
XRD3 dump vss vss sky130_fd_pr__res_high_po w=0.69 l={rb_len}
XCD dump vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* gear inverter for the up source switches
XIGp gearb gear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIGn gearb gear vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* up dac, bit i has 2^i units and gear adds 5 x 2^i (Icp x 6, sized in the loop model for relock
* time against the margin while geared). The gear's 3.1 um fingers give more current a micron than
* the 4 um units, so their widths are 0.923 of 5/3 of the old ones, for x6 on up as on dn. Two
* thirds of the gear units are switched at the drain and one third at the source. The first hand
* gate charge back as they leave triode and the second take twice as much per unit as they turn on,
* so a gear edge barely moves pref or t.
XU0 du0 pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit 4/2, 0.7 uA/um, Vdsat 0.2 V
XUA0 dua0 pref vdd vdd sky130_fd_pr__pfet_01v8 w=12.31 l=2 nf=4 ad=1.784 as=2.677 pd=13.47 ps=20.2
XUB0 du0 pref sgu0 vdd sky130_fd_pr__pfet_01v8 w=6.153 l=2 nf=2 ad=0.8922 as=1.784 pd=6.733 ps=13.47
XSGU0 sgu0 gearb vdd vdd sky130_fd_pr__pfet_01v8 w=33.33 l=0.5 nf=4 ad=4.833 as=7.25 pd=34.49 ps=51.74
XSUA0 dua0 gear du0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSU0 du0 m0 sup vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ 0.6 um per unit, under 20 mV in gear
XU1 du1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XUA1 dua1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=24.61 l=2 nf=8 ad=3.569 as=4.461 pd=26.93 ps=33.67
XUB1 du1 pref sgu1 vdd sky130_fd_pr__pfet_01v8 w=12.31 l=2 nf=4 ad=1.784 as=2.677 pd=13.47 ps=20.2
XSGU1 sgu1 gearb vdd vdd sky130_fd_pr__pfet_01v8 w=66.67 l=0.5 nf=6 ad=9.667 as=12.89 pd=68.41 ps=91.21
XSUA1 dua1 gear du1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XSU1 du1 m1 sup vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=8 ad=0.696 as=0.87 pd=7.12 ps=8.9
XU2 du2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XUA2 dua2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=49.23 l=2 nf=16 ad=7.138 as=8.03 pd=53.87 ps=60.6
XUB2 du2 pref sgu2 vdd sky130_fd_pr__pfet_01v8 w=24.61 l=2 nf=8 ad=3.569 as=4.461 pd=26.93 ps=33.67
XSGU2 sgu2 gearb vdd vdd sky130_fd_pr__pfet_01v8 w=133.3 l=0.5 nf=12 ad=19.33 as=22.56 pd=136.8 ps=159.6
XSUA2 dua2 gear du2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XSU2 du2 m2 sup vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 nf=16 ad=1.39 as=1.57 pd=14.2 ps=16
XU3 du3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
XUA3 dua3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=98.45 l=2 nf=32 ad=14.28 as=15.17 pd=107.7 ps=114.5
XUB3 du3 pref sgu3 vdd sky130_fd_pr__pfet_01v8 w=49.23 l=2 nf=16 ad=7.138 as=8.03 pd=53.87 ps=60.6
XSGU3 sgu3 gearb vdd vdd sky130_fd_pr__pfet_01v8 w=266.7 l=0.5 nf=24 ad=38.67 as=41.89 pd=273.6 ps=296.4  $ L = 0.5, leaks under 1 nA into du at ff_hot
XSUA3 dua3 gear du3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XSU3 du3 m3 sup vss sky130_fd_pr__nfet_01v8_lvt w=19.2 l=0.15 nf=32 ad=2.78 as=2.96 pd=28.5 ps=30.3

* dn dac, the same weights and split. Its switches stay regular-vt because an off bit's drain
* floats at 0 V, where an lvt switch from sdn would leak into the sink at 105 C.
XD0 dd0 t vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit 2/4, long L for 0.3 V of headroom
XDA0 dda0 t vss vss sky130_fd_pr__nfet_01v8 w=6.667 l=4 nf=3 ad=1.289 as=1.289 pd=10.05 ps=10.05
XDB0 dd0 t sgd0 vss sky130_fd_pr__nfet_01v8 w=3.333 l=4 nf=2 ad=0.4833 as=0.9667 pd=3.913 ps=7.827
XSGD0 sgd0 gear vss vss sky130_fd_pr__nfet_01v8 w=8.333 l=0.15 nf=2 ad=1.208 as=2.417 pd=8.913 ps=17.83
XSDA0 dda0 gear dd0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD0 dd0 m0 sdn vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XD1 dd1 t vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XDA1 dda1 t vss vss sky130_fd_pr__nfet_01v8 w=13.33 l=4 nf=6 ad=1.933 as=2.578 pd=15.07 ps=20.1
XDB1 dd1 t sgd1 vss sky130_fd_pr__nfet_01v8 w=6.667 l=4 nf=3 ad=1.289 as=1.289 pd=10.05 ps=10.05
XSGD1 sgd1 gear vss vss sky130_fd_pr__nfet_01v8 w=16.67 l=0.15 nf=4 ad=2.417 as=3.625 pd=17.83 ps=26.74
XSDA1 dda1 gear dd1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XSD1 dd1 m1 sdn vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=8 ad=0.696 as=0.87 pd=7.12 ps=8.9
XD2 dd2 t vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
XDA2 dda2 t vss vss sky130_fd_pr__nfet_01v8 w=26.67 l=4 nf=12 ad=3.867 as=4.511 pd=30.15 ps=35.17
XDB2 dd2 t sgd2 vss sky130_fd_pr__nfet_01v8 w=13.33 l=4 nf=6 ad=1.933 as=2.578 pd=15.07 ps=20.1
XSGD2 sgd2 gear vss vss sky130_fd_pr__nfet_01v8 w=33.33 l=0.15 nf=6 ad=4.833 as=6.444 pd=35.07 ps=46.76
XSDA2 dda2 gear dd2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XSD2 dd2 m2 sdn vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.15 nf=16 ad=1.39 as=1.57 pd=14.2 ps=16
XD3 dd3 t vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.3 ps=22.9
XDA3 dda3 t vss vss sky130_fd_pr__nfet_01v8 w=53.33 l=4 nf=24 ad=7.733 as=8.378 pd=60.29 ps=65.32
XDB3 dd3 t sgd3 vss sky130_fd_pr__nfet_01v8 w=26.67 l=4 nf=12 ad=3.867 as=4.511 pd=30.15 ps=35.17
XSGD3 sgd3 gear vss vss sky130_fd_pr__nfet_01v8 w=66.67 l=0.15 nf=12 ad=9.667 as=11.28 pd=70.15 ps=81.84
XSDA3 dda3 gear dd3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
XSD3 dd3 m3 sdn vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 nf=32 ad=2.78 as=2.96 pd=28.5 ps=30.3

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
Cw_gd gd vss 3f
Cw_dr dr vss 2f
Cw_dump dump vss 10f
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
Cw_dua0 dua0 vss 2f
Cw_dda0 dda0 vss 2f
Cw_sgu0 sgu0 vss 2f
Cw_sgd0 sgd0 vss 2f
Cw_du1 du1 vss 2f
Cw_dd1 dd1 vss 2f
Cw_dua1 dua1 vss 2f
Cw_dda1 dda1 vss 2f
Cw_sgu1 sgu1 vss 2f
Cw_sgd1 sgd1 vss 2f
Cw_du2 du2 vss 2f
Cw_dd2 dd2 vss 2f
Cw_dua2 dua2 vss 2f
Cw_dda2 dda2 vss 2f
Cw_sgu2 sgu2 vss 2f
Cw_sgd2 sgd2 vss 2f
Cw_du3 du3 vss 2f
Cw_dd3 dd3 vss 2f
Cw_dua3 dua3 vss 2f
Cw_dda3 dda3 vss 2f
Cw_sgu3 sgu3 vss 2f
Cw_sgd3 sgd3 vss 2f
Cw_gearb gearb vss 3f

.ends cp
