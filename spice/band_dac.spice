* Band DAC: tapped feedback divider of the ring-supply regulator
.subckt band_dac top fb s0 s1 s2 s3 s4 s5 s6 b0 b1 vdd vss

* The string's ends are set from the drawn ring's measured curve (benches/osc/osc_core_tb.sp on the
* extracted cell): 400 MHz needs vring 0.73 V at its fastest (ff, 105 C) and 800 MHz 1.15 V at
* its slowest (ss, -40 C), with vpre at 0.525 and 0.475 V there. Band 1 at vpre then runs 0.68 V
* (about 310 MHz at ff, 105 C) and band 30 at vpre 1.19 V (about 880 MHz at ss, -40 C), one band
* spare at each end; band 31 asks 1.56 V at vctrl 0.60 V and band 0 0.51 V at 0.40 V.
* upper leg, 17 units of 160 ohm (12.5 kohm in the 78-unit string)
XRH0 top h1 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRH1 h1 h2 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRH2 h2 h3 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRH3 h3 h4 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRH4 h4 h5 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRH5 h5 h6 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRH6 h6 h7 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRH7 h7 h8 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRH8 h8 h9 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRH9 h9 h10 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRH10 h10 h11 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRH11 h11 h12 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRH12 h12 h13 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRH13 h13 h14 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRH14 h14 h15 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRH15 h15 h16 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRH16 h16 t0 vss sky130_fd_pr__res_high_po w=5.73 l=1.53

* tap string, 31 units; band k takes tap tk, so beta = (61 - k) / 78, 0.782 down to 0.385,
* 1.6 % a band at the bottom and 3.3 % at the top
XRT0 t0 t1 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT1 t1 t2 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT2 t2 t3 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT3 t3 t4 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT4 t4 t5 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT5 t5 t6 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT6 t6 t7 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT7 t7 t8 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT8 t8 t9 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT9 t9 t10 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT10 t10 t11 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT11 t11 t12 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT12 t12 t13 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT13 t13 t14 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT14 t14 t15 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT15 t15 t16 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT16 t16 t17 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT17 t17 t18 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT18 t18 t19 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT19 t19 t20 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT20 t20 t21 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT21 t21 t22 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT22 t22 t23 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT23 t23 t24 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT24 t24 t25 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT25 t25 t26 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT26 t26 t27 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT27 t27 t28 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT28 t28 t29 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT29 t29 t30 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRT30 t30 t31 vss sky130_fd_pr__res_high_po w=5.73 l=1.53

* lower leg, 30 units
XRL0 t31 l1 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL1 l1 l2 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL2 l2 l3 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL3 l3 l4 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL4 l4 l5 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL5 l5 l6 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL6 l6 l7 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL7 l7 l8 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL8 l8 l9 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL9 l9 l10 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL10 l10 l11 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL11 l11 l12 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL12 l12 l13 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL13 l13 l14 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL14 l14 l15 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL15 l15 l16 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL16 l16 l17 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL17 l17 l18 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL18 l18 l19 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL19 l19 l20 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL20 l20 l21 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL21 l21 l22 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL22 l22 l23 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL23 l23 l24 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL24 l24 l25 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL25 l25 l26 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL26 l26 l27 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL27 l27 l28 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL28 l28 l29 vss sky130_fd_pr__res_high_po w=5.73 l=1.53
XRL29 l29 vss vss sky130_fd_pr__res_high_po w=5.73 l=1.53

* tap switches, one tap of every segment onto lo0..lo7
* We use nfets alone. In regulation the selected tap sits at vctrl (0.35 to 0.65 V),
* where an nfet with its gate at vdd conducts well. While vring falls after a band
* change a high tap is clipped near vdd - 0.9 V, which only lowers the amplifier's
* overdrive and leaves it pulling the right way. Wider switches lower the tap pole,
* because their junctions load the string more than their resistance saves.
XT0 lo0 d0 t0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.8 kohm at 0.65 V, ss_hot
XT1 lo0 d1 t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 lo0 d2 t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 lo0 d3 t3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4 lo1 d0 t4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT5 lo1 d1 t5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT6 lo1 d2 t6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT7 lo1 d3 t7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT8 lo2 d0 t8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT9 lo2 d1 t9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT10 lo2 d2 t10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT11 lo2 d3 t11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT12 lo3 d0 t12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT13 lo3 d1 t13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT14 lo3 d2 t14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT15 lo3 d3 t15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT16 lo4 d0 t16 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT17 lo4 d1 t17 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT18 lo4 d2 t18 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT19 lo4 d3 t19 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT20 lo5 d0 t20 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT21 lo5 d1 t21 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT22 lo5 d2 t22 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT23 lo5 d3 t23 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT24 lo6 d0 t24 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT25 lo6 d1 t25 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT26 lo6 d2 t26 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT27 lo6 d3 t27 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT28 lo7 d0 t28 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT29 lo7 d1 t29 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT30 lo7 d2 t30 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT31 lo7 d3 t31 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* segment switches, one segment onto fb
* The tap switches sit on the string side so that an LSB change at a segment boundary
* happens behind an open segment switch. In the reverse order fb met the old
* segment's first tap for a moment at every boundary, a 3 to 4 mV wrong-way dip on vring.
XS0 fb sb0 lo0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 0.9 kohm at 0.65 V, ss_hot, middle diffusion on fb
XS1 fb seg1 lo1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS2 fb seg2 lo2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS3 fb seg3 lo3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS4 fb seg4 lo4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS5 fb seg5 lo5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS6 fb seg6 lo6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XS7 fb s6 lo7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* thermometer inverters
XIPS0 sb0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINS0 sb0 s0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPS1 sb1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINS1 sb1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPS2 sb2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINS2 sb2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPS3 sb3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINS3 sb3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPS4 sb4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINS4 sb4 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPS5 sb5 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINS5 sb5 s5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LSB inverters
XIPB0 bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINB0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPB1 bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINB1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* segment decode, seg_j = s(j-1) and not s(j)
* Segments 0 and 7 take sb0 and s6 directly, so they need no gate.
XPAE1 mE1 sb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBE1 seg1 s1 mE1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAE1 seg1 sb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNBE1 seg1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAE2 mE2 sb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBE2 seg2 s2 mE2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAE2 seg2 sb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNBE2 seg2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAE3 mE3 sb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBE3 seg3 s3 mE3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAE3 seg3 sb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNBE3 seg3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAE4 mE4 sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBE4 seg4 s4 mE4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAE4 seg4 sb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNBE4 seg4 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAE5 mE5 sb4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBE5 seg5 s5 mE5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAE5 seg5 sb4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNBE5 seg5 s5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAE6 mE6 sb5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBE6 seg6 s6 mE6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAE6 seg6 sb5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNBE6 seg6 s6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tap decode, one-hot from b1 b0
XPAD0 mD0 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, d lines rise in 0.5 ns at ss_hot
XPBD0 d0 b0 mD0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAD0 d0 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNBD0 d0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAD1 mD1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBD1 d1 bb0 mD1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAD1 d1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNBD1 d1 bb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAD2 mD2 bb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBD2 d2 b0 mD2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAD2 d2 bb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNBD2 d2 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPAD3 mD3 bb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPBD3 d3 bb0 mD3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNAD3 d3 bb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNBD3 d3 bb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire load, estimated until drawn
Cwfb fb vss 10f
Cwd0 d0 vss 10f
Cwd1 d1 vss 10f
Cwd2 d2 vss 10f
Cwd3 d3 vss 10f
Cwlo0 lo0 vss 2f
Cwlo1 lo1 vss 2f
Cwlo2 lo2 vss 2f
Cwlo3 lo3 vss 2f
Cwlo4 lo4 vss 2f
Cwlo5 lo5 vss 2f
Cwlo6 lo6 vss 2f
Cwlo7 lo7 vss 2f
Cwseg1 seg1 vss 2f
Cwseg2 seg2 vss 2f
Cwseg3 seg3 vss 2f
Cwseg4 seg4 vss 2f
Cwseg5 seg5 vss 2f
Cwseg6 seg6 vss 2f
Cwsb0 sb0 vss 2f
Cwsb1 sb1 vss 2f
Cwsb2 sb2 vss 2f
Cwsb3 sb3 vss 2f
Cwsb4 sb4 vss 2f
Cwsb5 sb5 vss 2f
Cwbb0 bb0 vss 2f
Cwbb1 bb1 vss 2f
Cwt0 t0 vss 1f
Cwt1 t1 vss 1f
Cwt2 t2 vss 1f
Cwt3 t3 vss 1f
Cwt4 t4 vss 1f
Cwt5 t5 vss 1f
Cwt6 t6 vss 1f
Cwt7 t7 vss 1f
Cwt8 t8 vss 1f
Cwt9 t9 vss 1f
Cwt10 t10 vss 1f
Cwt11 t11 vss 1f
Cwt12 t12 vss 1f
Cwt13 t13 vss 1f
Cwt14 t14 vss 1f
Cwt15 t15 vss 1f
Cwt16 t16 vss 1f
Cwt17 t17 vss 1f
Cwt18 t18 vss 1f
Cwt19 t19 vss 1f
Cwt20 t20 vss 1f
Cwt21 t21 vss 1f
Cwt22 t22 vss 1f
Cwt23 t23 vss 1f
Cwt24 t24 vss 1f
Cwt25 t25 vss 1f
Cwt26 t26 vss 1f
Cwt27 t27 vss 1f
Cwt28 t28 vss 1f
Cwt29 t29 vss 1f
Cwt30 t30 vss 1f
Cwt31 t31 vss 1f

.ends band_dac
