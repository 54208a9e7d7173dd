* Feedback divider, fb = clk / 2M with M = 4 to 8 from m[3:0]
.subckt divider clk m0 m1 m2 m3 rst fb vdd vss

* reset
Xrstinv rst vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1

* The prescaler's reset ends only while clk is low. The whole divider rests as it is just
* after an fb rise (fb high), so the first fb rise comes N clk periods after the last
* clk rise before the release.
XMRP1 rsa rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRP2 rstb2 clk rsa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRN rstb2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* divide by 2 ahead of the cells
Xpre clk rstb2 f1 vdd vss div2_tspc

* cell chain, the third cell only for M = 8
Xcell1 f1 f2 mo2 fb p0 rstb vdd vss mmd23
Xcell2 f2 f3 mi2 mo2 p1 rstb vdd vss mmd23
Xcell3 f3 f4 vdd mo3 vss rstb3 vdd vss mmd23

* m is sampled while fb is high and passed on only if it still matches m after fb falls.
* A change that lands on the sample gives a mixed word, which the compare holds back a cycle.
* m2 is not needed, since it is set for every M from 4 to 7.
Xsample_gate fb rst vss vss vdd vdd sample sky130_fd_sc_hd__or2_1
Xs0 m0 sample vss vss vdd vdd s0 sky130_fd_sc_hd__dlxtp_1
Xs1 m1 sample vss vss vdd vdd s1 sky130_fd_sc_hd__dlxtp_1
Xs3 m3 sample vss vss vdd vdd s3 sky130_fd_sc_hd__dlxtp_1

* compare with m
Xeq0 s0 m0 vss vss vdd vdd e0 sky130_fd_sc_hd__xnor2_1
Xeq1 s1 m1 vss vss vdd vdd e1 sky130_fd_sc_hd__xnor2_1
Xeq3 s3 m3 vss vss vdd vdd e3 sky130_fd_sc_hd__xnor2_1
Xeq e0 e1 e3 vss vss vdd vdd differ sky130_fd_sc_hd__nand3_1

* program latches, open in reset, or while mo2 is low, the compare agrees and fb fell
* at least 0.3 ns ago. The cells rest with modout high in reset, so reset must open them.
Xfb_delay fb vss vss vdd vdd fbd sky130_fd_sc_hd__dlygate4sd3_1
Xhold mo2 fbd differ rstb vss vss vdd vdd hold sky130_fd_sc_hd__o31a_1
Xp0 s0 hold vss vss vdd vdd p0 sky130_fd_sc_hd__dlxtn_1
Xp1 s1 hold vss vss vdd vdd p1 sky130_fd_sc_hd__dlxtn_1
Xp3 s3 hold vss vss vdd vdd p3 sky130_fd_sc_hd__dlxtn_1

* cell count switches on the rise of mo2, with the program bits
Xchain_gate mo2 rst vss vss vdd vdd chain sky130_fd_sc_hd__or2_1
Xc3 p3 chain vss vss vdd vdd m3c sky130_fd_sc_hd__dlxtp_1

* range extension
Xcell3_hold rst m3c vss vss vdd vdd rstb3 sky130_fd_sc_hd__nor2b_1
Xext mo3 m3c vss vss vdd vdd mi2 sky130_fd_sc_hd__or2b_1

* wire load, estimated until drawn
Cf1 f1 vss 3f
Cf2 f2 vss 2f
Cf3 f3 vss 2f
Cf4 f4 vss 1f
Cmo2 mo2 vss 4f
Cmo3 mo3 vss 2f
Cmi2 mi2 vss 2f
Crstb rstb vss 3f
Crstb2 rstb2 vss 1f
Csample sample vss 3f
Chold hold vss 3f
Cdiffer differ vss 2f

.ends divider
