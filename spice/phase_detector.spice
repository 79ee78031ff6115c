* Phase detector
.subckt phase_detector ap an outp outn tankp tankn sense detp detn en ib vdd vss

* sense inverter
XMSP sense_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN sense_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode
* two always-on switches copy the drop of the tail switches
XMB0 ib ib bsw1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB1 bsw1 vdd bsw2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 bsw2 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate bias of the first stages
* one Vgs plus about 0.25 V, so the tails keep their Vdsat at 1.62 V and -40 C
XRBT vdd vb vss sky130_fd_pr__res_high_po_0p35 l=19.2
XMBD vb vb vbs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBB vbs vbsw vss sky130_fd_pr__res_high_po_0p35 l=4.3
XMBE vbsw en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCVB vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* acquisition network from node A
* R-C low-pass, tau = R (Cc series Cg) near 57 ps, 30 degrees of lag at 1.6 GHz
XCAP ap xap sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCAN an xan sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRAP xap gap vss sky130_fd_pr__res_high_po_0p69 l=2.36
XRAN xan gan vss sky130_fd_pr__res_high_po_0p69 l=2.36
XCGAP gap vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
XCGAN gan vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
* 100 kohm keeps the bias high-pass near 25 MHz, under 1 degree at 1.5 GHz
XRBAP gap vb vss sky130_fd_pr__res_high_po_0p35 l=99
XRBAN gan vb vss sky130_fd_pr__res_high_po_0p35 l=99

* locked network from the summing output
* theta_lock is set by XRLP/XRLN alone: a longer resistor gives more lag and a larger theta_lock
* l = 5.2 um (5.9 kohm) gives theta_lock = 47 degrees at 1.6 GHz with 0.3 V of LO
XCLP outp xlp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCLN outn xln sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRLP xlp glp vss sky130_fd_pr__res_high_po_0p35 l=5.2
XRLN xln gln vss sky130_fd_pr__res_high_po_0p35 l=5.2
XCGLP glp vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
XCGLN gln vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
XRBLP glp vb vss sky130_fd_pr__res_high_po_0p35 l=99
XRBLN gln vb vss sky130_fd_pr__res_high_po_0p35 l=99

* LO network from the tank
* C-R high-pass, leads the signal network by 90 degrees
* tau is 30% above the signal network's to cancel the quad's own 7 degrees of error
XCTP tankp xtp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCTN tankn xtn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XRTP xtp vb vss sky130_fd_pr__res_high_po_0p69 l=1.86
XRTN xtn vb vss sky130_fd_pr__res_high_po_0p69 l=1.86

* The signal passes two CML stages equal to the LO limiter, so the delays of both
* chains cancel in the product at every corner. Keep both chains and their loads alike.

* limiter, first stage
XRL1P vdd l1n vss sky130_fd_pr__res_high_po_0p69 l=2.86
XRL1N vdd l1p vss sky130_fd_pr__res_high_po_0p69 l=2.86
XML1P l1n xtp tl1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XML1N l1p xtn tl1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMTL1 tl1 ib el1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMEL1 el1 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* limiter, second stage
XRL2P vdd lon vss sky130_fd_pr__res_high_po_0p69 l=2.86
XRL2N vdd lop vss sky130_fd_pr__res_high_po_0p69 l=2.86
XML2P lon l1p tl2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XML2N lop l1n tl2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMTL2 tl2 ib el2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMEL2 el2 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* signal, first stage with the select
XRS1P vdd s1n vss sky130_fd_pr__res_high_po_0p69 l=2.86
XRS1N vdd s1p vss sky130_fd_pr__res_high_po_0p69 l=2.86
XMAP s1n gap ta vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMAN s1p gan ta vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMTA ta ib sa vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSA sa sense_b es1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
* crossed against the acquisition pair because the residual at outp carries the main path inverted
XMLP s1p glp tk vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMLN s1n gln tk vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMTK tk ib sk vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSK sk sense es1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMES1 es1 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* signal, second stage
* the common resistor drops the output common mode by 0.2 V for the Gilbert pair
* and leaves the differential load equal to the limiter's
XRS2C vdd s2top vss sky130_fd_pr__res_high_po_0p69 l=0.47
XRS2P s2top sgn vss sky130_fd_pr__res_high_po_0p69 l=2.86
XRS2N s2top sgp vss sky130_fd_pr__res_high_po_0p69 l=2.86
XMS2P sgn s1p ts2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMS2N sgp s1n ts2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMTS2 ts2 ib es2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 m=6 mult=6 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMES2 es2 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gilbert pair
* 8 um of gate per side, equal to the quad, so both chains see one load
XMGP d1 sgp tg vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMGN d2 sgn tg vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMTG tg ib eg vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMEG eg en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switching quad
XMQ1 detp lop d1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ2 detn lon d1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ3 detn lop d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ4 detp lon d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output loads and 2f filter
* 4.5 kohm and 0.9 pF put the pole near 40 MHz, well above the loop crossover
XRDP vdd detp vss sky130_fd_pr__res_high_po_0p35 l=3.77
XRDN vdd detn vss sky130_fd_pr__res_high_po_0p35 l=3.77
XCDP detp vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCDN detn vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* wire loads, estimated
Cwlop lop vss 10f
Cwlon lon vss 10f
Cwsgp sgp vss 10f
Cwsgn sgn vss 10f
Cwl1p l1p vss 5f
Cwl1n l1n vss 5f
Cws1p s1p vss 5f
Cws1n s1n vss 5f
Cwd1 d1 vss 5f
Cwd2 d2 vss 5f
Cwdetp detp vss 20f
Cwdetn detn vss 20f
.ends phase_detector
