* Charge pump, unit current vctrl / (8 R_b), steered to vctrl or dump
.subckt cp up upb dn dnb en gear m0 m1 m2 m3 vctrl pb nb vdd vss

* Gain knob. I_u = vctrl / (8 R_b) plus 1 %, so k R / R_b = 0.0058 at rb_len = 184
* (R_b = 87.4 kohm) and scales as 1 / R_b. R_b is 0.53 kohm plus 472 ohm per um of rb_len at tt.
* All five R_b units use it, so the x and dump legs stay at vctrl. Set with the DAC's weights
* below for the model's -3 dB bandwidth of 2 to 4.5 MHz over bands, ratios and corners.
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

* up dac on m = N/2, bits of 1, 1, 5 and 7 units: Icp is 5, 6, 6, 7 and 7 units at N = 8, 10,
* 12, 14 and 16, not N/2. With I_u following vctrl the loop gain goes as (Icp / N) vring K_ring,
* and vring K_ring = f dln f / dln vring grows with f = N x 50 MHz: the measured log slope falls
* from 3.4 to 3.8 at 400 MHz to 2.4 to 3.2 at 800 MHz over ss_hot, tt and ff_cold, so Icp rises
* by 7/5 from N = 8 to 16 instead of 2. Gear adds 5 units to each unit of a bit (Icp x 6, sized
* in the loop model for relock time against the margin while geared). The gear's 3.1 um fingers
* give more current a micron than the 4 um units, so a unit's gear part is 0.923 of five units'
* width (18.46 um), for x6 on up as on dn. Two thirds of the gear units are switched at the drain and one
* third at the source. The first hand gate charge back as they leave triode and the second take
* twice as much per unit as they turn on, so a gear edge barely moves pref or t.
XU0 du0 pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit 4/2, 0.7 uA/um, Vdsat 0.2 V
XUA0 dua0 pref vdd vdd sky130_fd_pr__pfet_01v8 w=12.31 l=2 nf=4 ad=1.784 as=2.677 pd=13.47 ps=20.2
XUB0 du0 pref sgu0 vdd sky130_fd_pr__pfet_01v8 w=6.153 l=2 nf=2 ad=0.8922 as=1.784 pd=6.733 ps=13.47
XSGU0 sgu0 gearb vdd vdd sky130_fd_pr__pfet_01v8 w=33.33 l=0.5 nf=4 ad=4.833 as=7.25 pd=34.49 ps=51.74
XSUA0 dua0 gear du0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSU0 du0 m0 sup vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ 0.6 um per unit, under 20 mV in gear
XU1 du1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUA1 dua1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=12.31 l=2 nf=4 ad=1.784 as=2.677 pd=13.47 ps=20.2
XUB1 du1 pref sgu1 vdd sky130_fd_pr__pfet_01v8 w=6.153 l=2 nf=2 ad=0.8922 as=1.784 pd=6.733 ps=13.47
XSGU1 sgu1 gearb vdd vdd sky130_fd_pr__pfet_01v8 w=33.33 l=0.5 nf=4 ad=4.833 as=7.25 pd=34.49 ps=51.74
XSUA1 dua1 gear du1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSU1 du1 m1 sup vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XU2 du2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XUA2 dua2 pref vdd vdd sky130_fd_pr__pfet_01v8 w=61.53 l=2 nf=20 ad=8.922 as=9.814 pd=67.33 ps=74.06
XUB2 du2 pref sgu2 vdd sky130_fd_pr__pfet_01v8 w=30.76 l=2 nf=10 ad=4.461 as=5.353 pd=33.66 ps=40.4
XSGU2 sgu2 gearb vdd vdd sky130_fd_pr__pfet_01v8 w=166.7 l=0.5 nf=15 ad=25.78 as=25.78 pd=182.4 ps=182.4
XSUA2 dua2 gear du2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XSU2 du2 m2 sup vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=20 ad=1.74 as=1.914 pd=17.8 ps=19.58
XU3 du3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
XUA3 dua3 pref vdd vdd sky130_fd_pr__pfet_01v8 w=86.14 l=2 nf=28 ad=12.49 as=13.38 pd=94.26 ps=101
XUB3 du3 pref sgu3 vdd sky130_fd_pr__pfet_01v8 w=43.07 l=2 nf=14 ad=6.245 as=7.137 pd=47.13 ps=53.86
XSGU3 sgu3 gearb vdd vdd sky130_fd_pr__pfet_01v8 w=233.3 l=0.5 nf=21 ad=35.44 as=35.44 pd=250.8 ps=250.8  $ L = 0.5, leaks under 1 nA into du at ff_hot
XSUA3 dua3 gear du3 vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
XSU3 du3 m3 sup vss sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.15 nf=28 ad=2.436 as=2.61 pd=24.92 ps=26.7

* dn dac, the same weights and split. Its switches stay regular-vt because an off bit's drain
* floats at 0 V, where an lvt switch from sdn would leak into the sink at 105 C.
XD0 dd0 t vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit 2/4, long L for 0.3 V of headroom
XDA0 dda0 t vss vss sky130_fd_pr__nfet_01v8 w=6.667 l=4 nf=3 ad=1.289 as=1.289 pd=10.05 ps=10.05
XDB0 dd0 t sgd0 vss sky130_fd_pr__nfet_01v8 w=3.333 l=4 nf=2 ad=0.4833 as=0.9667 pd=3.913 ps=7.827
XSGD0 sgd0 gear vss vss sky130_fd_pr__nfet_01v8 w=8.333 l=0.15 nf=2 ad=1.208 as=2.417 pd=8.913 ps=17.83
XSDA0 dda0 gear dd0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD0 dd0 m0 sdn vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XD1 dd1 t vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDA1 dda1 t vss vss sky130_fd_pr__nfet_01v8 w=6.667 l=4 nf=3 ad=1.289 as=1.289 pd=10.05 ps=10.05
XDB1 dd1 t sgd1 vss sky130_fd_pr__nfet_01v8 w=3.333 l=4 nf=2 ad=0.4833 as=0.9667 pd=3.913 ps=7.827
XSGD1 sgd1 gear vss vss sky130_fd_pr__nfet_01v8 w=8.333 l=0.15 nf=2 ad=1.208 as=2.417 pd=8.913 ps=17.83
XSDA1 dda1 gear dd1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD1 dd1 m1 sdn vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XD2 dd2 t vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XDA2 dda2 t vss vss sky130_fd_pr__nfet_01v8 w=33.33 l=4 nf=15 ad=5.156 as=5.156 pd=40.2 ps=40.2
XDB2 dd2 t sgd2 vss sky130_fd_pr__nfet_01v8 w=16.67 l=4 nf=10 ad=2.417 as=2.9 pd=19.57 ps=23.48
XSGD2 sgd2 gear vss vss sky130_fd_pr__nfet_01v8 w=41.67 l=0.15 nf=8 ad=6.042 as=7.552 pd=43.99 ps=54.98
XSDA2 dda2 gear dd2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XSD2 dd2 m2 sdn vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=20 ad=1.74 as=1.914 pd=17.8 ps=19.58
XD3 dd3 t vss vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
XDA3 dda3 t vss vss sky130_fd_pr__nfet_01v8 w=46.67 l=4 nf=21 ad=7.089 as=7.089 pd=55.27 ps=55.27
XDB3 dd3 t sgd3 vss sky130_fd_pr__nfet_01v8 w=23.33 l=4 nf=14 ad=3.383 as=3.867 pd=27.39 ps=31.31
XSGD3 sgd3 gear vss vss sky130_fd_pr__nfet_01v8 w=58.33 l=0.15 nf=10 ad=8.458 as=10.15 pd=61.23 ps=73.48
XSDA3 dda3 gear dd3 vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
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
