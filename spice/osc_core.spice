* Five-stage ring on the regulated supply, level shifter and first clock buffer
.subckt osc_core vring clk vdd vss

* ring stage 1, lvt pull-down with 5 um fingers for the most current per fF
XR1N r1 r5 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
* plain pull-up carries the hot corners and lvt (L 0.35, its shortest) the cold ones, worst FO1 64 ps at 1.2 V
XR1P r1 r5 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XR1Q r1 r5 vring vring sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2

* ring stage 2
XR2N r2 r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XR2P r2 r1 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XR2Q r2 r1 vring vring sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2

* ring stage 3
XR3N r3 r2 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XR3P r3 r2 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XR3Q r3 r2 vring vring sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2

* ring stage 4
XR4N r4 r3 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XR4P r4 r3 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XR4Q r4 r3 vring vring sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2

* ring stage 5
XR5N r5 r4 vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XR5P r5 r4 vring vring sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XR5Q r5 r4 vring vring sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2

* shifter bias, 23 uA at tt, 18 to 30 uA over corners
XBP pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XBR pbias vss vss sky130_fd_pr__res_high_po w=0.35 l=30

* The r1 gates (XAO, XBD) are narrower than the r2 gates. The offset centres clk near 50 % duty,
* because the ring's slower rising edges would otherwise hold it at 51 to 55 %.

* Input pairs in lvt (L 0.35, its shortest), twice the plain devices' width: with plain inputs
* the pair's tail left saturation once the ring's crossings rose past about 0.65 V, and clk
* stopped above vring 1.35 V at ss, -40 C (1.45 V at tt, 27 C) on the drawn cell; lvt keeps it
* to 1.5 V there and 1.6 V at ss, 27 C, at 3 % of the ring's speed for the added gate load on r1, r2.

* shifter A, outa high while r2 is above r1, tail 4x the bias
XAT taila pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XAD diodea r2 taila vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XAO outa r1 taila vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96
XAM diodea diodea vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN outa diodea vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shifter B, the mirror image, outb high while r1 is above r2
XBT tailb pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
XBD diodeb r1 tailb vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96
XBO outb r2 tailb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XBM diodeb diodeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN outb diodeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* restore to full swing, P/N 2 for equal edges at 1.8 V
XSAP sharpa outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSAN sharpa outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBP sharpb outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSBN sharpb outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled keepers, quarter strength, so that the two shifters' skews average out
XKAP sharpa sharpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKAN sharpa sharpb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XKBP sharpb sharpa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKBN sharpb sharpa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clock buffer, fan-out about 4 into the 35 fF load
XCP clk sharpa vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.2
XCN clk sharpa vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

.ends osc_core
