* LNA summing stage
.subckt lna_sum ap an outp outn ib vdd vss

* gate bias reference
* one finger of the input devices
XMref ib ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 6 kohm isolates the gate resistors from ib
XRbias ib vg vss sky130_fd_pr__res_high_po_0p35 l=5
XCbias vg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* p side
* 1 pF coupling against 40 fF of gate
XCcp ap gp sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 11 kohm gate bias
XRbp vg gp vss sky130_fd_pr__res_high_po_0p35 l=10
* 1.55 mA, about 13 mS, which offsets the higher gain to node A so that the copy-to-main ratio at the summing load holds
* drawn as m copies of the reference finger because a multi-finger device mirrors 30 to 50% high in this kit
XMinp mp gp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=31 mult=31 ad=0.22 as=0.22 pd=1.79 ps=1.79
* cascode for reverse isolation from the summing node
XMcp outp vdd mp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9

* n side
XCcn an gn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRbn vg gn vss sky130_fd_pr__res_high_po_0p35 l=10
XMinn mn gn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=31 mult=31 ad=0.22 as=0.22 pd=1.79 ps=1.79
XMcn outn vdd mn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9

* summing load
* about 530 ohm damps the 25 nH coils to a Q near 1, so the stage rises under 3 dB from 1.0 GHz to its peak near 1.85 GHz
* The tank carries no MIM of its own, because added capacitance would raise its Q. The mixer's 250 fF and the wiring tune it.
XRsh outp outn vss sky130_fd_pr__res_high_po_1p41 l=1.1

* wire loads, about 0.1 fF/um
Cwoutp outp vss 20f
Cwoutn outn vss 20f
Cwmp mp vss 2f
Cwmn mn vss 2f
Cwgp gp vss 3f
Cwgn gn vss 3f
.ends lna_sum
