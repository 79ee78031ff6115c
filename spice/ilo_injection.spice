* Injection transconductor
.subckt ilo_injection ap an tankp tankn en ib vdd vss

* bias mirror
* 1.7 um units, 2 in the diode and 70 per side give 1.75 mA
XMbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 m=2 mult=2 ad=0.2465 as=0.493 pd=1.99 ps=3.98
XRbiasp ib gatep vss sky130_fd_pr__res_high_po_0p35 l=7
XRbiasn ib gaten vss sky130_fd_pr__res_high_po_0p35 l=7

* input coupling
* 1 pF against about 170 fF of gate keeps 85% of node A at the gate
XCinp ap gatep sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCinn an gaten sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* cascode gate
* en drives the cascode gates through an RC so that they are a quiet AC ground
* when on and cut the injection current when off.
XRcascode en cascode vss sky130_fd_pr__res_high_po_0p35 l=7
XCcascode cascode vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* transconductors
* units as in the mirror, 20 mS or more per side
XMinp midp gatep vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 m=70 mult=70 ad=0.2465 as=0.2535 pd=1.99 ps=2.047
XMinn midn gaten vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 m=70 mult=70 ad=0.2465 as=0.2535 pd=1.99 ps=2.047
* cascodes isolate node A from the tank swing
XMcascodep tankp cascode midp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=14 mult=14 ad=0.725 as=0.8286 pd=5.29 ps=6.046
XMcascoden tankn cascode midn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=14 mult=14 ad=0.725 as=0.8286 pd=5.29 ps=6.046

* wire loads, 0.1 fF per um of route
Cwgatep gatep vss 10f
Cwgaten gaten vss 10f
Cwmidp midp vss 5f
Cwmidn midn vss 5f
Cwcascode cascode vss 10f

.ends ilo_injection
