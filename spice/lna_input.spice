* LNA input stage
.subckt lna_input inp inn ap an ib vdd vss

* load current reference
* ib only sets the current of the PMOS loads
XMref ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 100 uA into the PMOS diode
XMmir vbp ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one finger of the loads, 2.7 mA a side
* 0.25 um length because vdd moved the 0.15 um mirror by -26% to +41% over corners
XMpdio vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* keeps vbp quiet under the gate resistors
XCbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* p side
* wide for gm and low flicker noise at 1.3 GHz
XMnp ap inp vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.2 pd=254 ps=264
* load that adds its own gm, 16 mS
* drawn as m copies of the diode finger because a multi-finger device mirrors 30 to 50% high in this kit
XMpp ap gp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 m=28 mult=28 ad=1.16 as=1.16 pd=8.3 ps=8.3
* about 410 ohm for 17 dB to node A and the 50 ohm match of the peaked stage
XRfp ap inp vss sky130_fd_pr__res_high_po_5p73 l=5.9
* 1.2 pF against 330 fF of PMOS gate
XCcp inp gp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 11 kohm gate bias
XRbp vbp gp vss sky130_fd_pr__res_high_po_0p35 l=10

* n side
XMnn an inn vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.2 pd=254 ps=264
XMpn an gn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 m=28 mult=28 ad=1.16 as=1.16 pd=8.3 ps=8.3
XRfn an inn vss sky130_fd_pr__res_high_po_5p73 l=5.9
XCcn inn gn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRbn vbp gn vss sky130_fd_pr__res_high_po_0p35 l=10

* node-A tank
* 270 fF a side with the 52 nH coil across node A in kaplock puts the stage's peak near 1.25 GHz
XCap ap vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5
XCan an vss sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5

* wire loads, about 0.1 fF/um
Cwap ap vss 15f
Cwan an vss 15f
Cwinp inp vss 10f
Cwinn inn vss 10f
Cwgp gp vss 3f
Cwgn gn vss 3f
.ends lna_input
