* Pass device, Miller compensation and minimum load of the ring-supply regulator
.subckt reg_pass g vring vdd vss

* pass device
* L = 0.18 rather than minimum: at ff_hot the 0.15 um device needs only 0.38 V of
* gate drive at the minimum load, more than the amplifier can swing towards vdd.
* 16 fingers of 10 um: band 31 at vctrl 0.60 V asks 1.56 V, where the drawn ring draws about
* 1.5 mA at ss, 105 C; 12 fingers left 5.15 mV at the amplifier's inputs there
XMP vring g vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.18 nf=16 ad=23.2 as=26.1 pd=163 ps=186

* miller capacitor and nulling resistor
* Rz is well above 1/gm of the pass device, so its zero sits in the left half plane near
* 100 MHz and adds phase at the loop crossover (40 to 100 MHz over bands and corners).
XCC g cm sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 $ 0.32 pF
XRZ cm vring vss sky130_fd_pr__res_high_po w=2.85 l=40 $ 4.7 kohm

* minimum load, 0.25 mA at tt
XRREF vdd nl vss sky130_fd_pr__res_high_po w=0.69 l=85.4 $ 41 kohm, 25 uA reference
XML1 nl nl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML2 vring nl vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.5 $ x10, saturated down to vring = 0.3 V

* wire load, estimated until drawn
Cwg g vss 5f
Cwcm cm vss 2f
Cwnl nl vss 2f
Cwvring vring vss 20f

.ends reg_pass
