* Injection buffer
.subckt injection_buffer tankp tankn outp outn g0 g1 g2 g3 en ib vdd vss

* trim bit inverters
XMinvn0 g0_b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp0 g0_b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn1 g1_b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp1 g1_b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn2 g2_b g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp2 g2_b g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMinvn3 g3_b g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMinvp3 g3_b g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* trimmed mirror input
* The gain follows (18.25 + code)/(25 - code) in current. The units' gm rises
* faster than the square root of their current at low density, so this law puts
* the largest steps at both ends and gives 9 dB of range with steps of 0.58 to
* 0.66 dB. Each code step takes 1 um diode units out of the mirror and puts
* 4 um output units in. Every unit has its own source switch so that both sides
* see the same drop.
XMdiode ib ib diodes vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=10 mult=10 ad=0.1562 as=0.1562 pd=1.389 ps=1.389
XMdiodeswitch diodes vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=10 mult=10 ad=0.1562 as=0.1562 pd=1.389 ps=1.389
XMdiode0 ib ib diode0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiodeswitch0 diode0 g0_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode1 ib ib diode1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2 mult=2 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMdiodeswitch1 diode1 g1_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.145 as=0.29 pd=1.29 ps=2.58
XMdiode2 ib ib diode2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 mult=4 ad=0.145 as=0.2175 pd=1.29 ps=1.935
XMdiodeswitch2 diode2 g2_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.145 as=0.2175 pd=1.29 ps=1.935
XMdiode3 ib ib diode3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 mult=8 ad=0.145 as=0.1812 pd=1.29 ps=1.613
XMdiodeswitch3 diode3 g3_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.145 as=0.1812 pd=1.29 ps=1.613

* gate bias and phase lead
* The 205 ohm shunts against about 0.84 pF at the gates lead the copy by 37 degrees
* at 1.6 GHz, which cancels the lag of the cascode's source pole so that lock sits
* near zero detuning. gbias is a virtual ground for the differential copy.
XRbias ib gbias vss sky130_fd_pr__res_high_po_0p35 l=7
XCbias gbias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRleadp gatep gbias vss sky130_fd_pr__res_high_po_5p73 l=2.4
XRleadn gaten gbias vss sky130_fd_pr__res_high_po_5p73 l=2.4

* input coupling
* The small MIM against the slices' gate capacitance and the lead resistors passes
* about 0.17 of the tank swing, which sets the copy gain and keeps the gates linear.
* Units are 0.5 um long so that their gm follows their current closely.
XCinp tankp gatep sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
XCinn tankn gaten sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6

* output units, p side
XMoutp midp gatep outpsource vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=73 mult=73 ad=0.145 as=0.1488 pd=1.29 ps=1.324
XMoutswitchp outpsource vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=19 mult=19 ad=0.3053 as=0.3053 pd=2.411 ps=2.411
XMoutp0 midp gatep outp0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 mult=4 ad=0.145 as=0.2175 pd=1.29 ps=1.935
XMoutswitchp0 outp0 g0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoutp1 midp gatep outp1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 mult=8 ad=0.145 as=0.1812 pd=1.29 ps=1.613
XMoutswitchp1 outp1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMoutp2 midp gatep outp2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=16 mult=16 ad=0.145 as=0.1631 pd=1.29 ps=1.451
XMoutswitchp2 outp2 g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.29 as=0.435 pd=2.29 ps=3.435
XMoutp3 midp gatep outp3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=32 mult=32 ad=0.145 as=0.1541 pd=1.29 ps=1.371
XMoutswitchp3 outp3 g3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.29 as=0.3625 pd=2.29 ps=2.862

* output units, n side
XMoutn midn gaten outnsource vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=73 mult=73 ad=0.145 as=0.1488 pd=1.29 ps=1.324
XMoutswitchn outnsource vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=19 mult=19 ad=0.3053 as=0.3053 pd=2.411 ps=2.411
XMoutn0 midn gaten outn0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=4 mult=4 ad=0.145 as=0.2175 pd=1.29 ps=1.935
XMoutswitchn0 outn0 g0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMoutn1 midn gaten outn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=8 mult=8 ad=0.145 as=0.1812 pd=1.29 ps=1.613
XMoutswitchn1 outn1 g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.29 as=0.58 pd=2.29 ps=4.58
XMoutn2 midn gaten outn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=16 mult=16 ad=0.145 as=0.1631 pd=1.29 ps=1.451
XMoutswitchn2 outn2 g2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.29 as=0.435 pd=2.29 ps=3.435
XMoutn3 midn gaten outn3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=32 mult=32 ad=0.145 as=0.1541 pd=1.29 ps=1.371
XMoutswitchn3 outn3 g3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.29 as=0.3625 pd=2.29 ps=2.862

* cascode gate
* en drives the cascode gates through an RC so that they are a quiet AC ground
* when on and turn the copy off when low.
XRcascode en cascode vss sky130_fd_pr__res_high_po_0p35 l=7
XCcascode cascode vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* output cascodes
* small drains keep the load on the summing node low
XMcascodep outp cascode midp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=0.725 as=0.9062 pd=5.29 ps=6.612
XMcascoden outn cascode midn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8 mult=8 ad=0.725 as=0.9062 pd=5.29 ps=6.612

* wire loads, 0.1 fF per um of route
Cwgatep gatep vss 10f
Cwgaten gaten vss 10f
Cwmidp midp vss 10f
Cwmidn midn vss 10f
Cwcascode cascode vss 10f

.ends injection_buffer
