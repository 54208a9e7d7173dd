* Divide-by-2, true single-phase clock, q high in reset
.subckt div2_tspc clk rstb q vdd vss

* Reset only stops b from discharging, so qb is pulled low on every clk high and q
* rests high, as just after a rising edge. After release q falls on the next clk
* rise (or at once if clk is high) and rises on the one after, so the divider's
* first cycle counts from the last clk rise before the release.
* first stage
XMP1 n1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ top 2.8 GHz at ss_cold with its real load, 1.4x the target
XMP2 a clk n1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMN1 a qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage
XMP3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2 b a n3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88  $ three high, so wider than the pair it was
XMN3 n3 clk n5 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMN3R n5 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

* third stage
XMP4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN4 qb clk n4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN5 n4 b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output
XMPO q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fan-out 5 into the first cell's clock, wider loads qb and lowers the top
XMNO q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire load, estimated until drawn
Ca a vss 1f
Cb b vss 1f
Cqb qb vss 1f
Cq q vss 2f

.ends div2_tspc
