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
* one Vgs plus about 0.35 V, so the first stages' tails stay 0.1 V above their Vdsat at 1.62 V and -40 C
XRBT vdd vb vss sky130_fd_pr__res_high_po_0p35 l=19.2
XMBD vb vb vbs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBB vbs vbsw vss sky130_fd_pr__res_high_po_0p35 l=8.5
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
* theta_lock is set by XRLP/XRLN: a longer resistor gives more lag and a larger theta_lock.
* 25 fF and 3.7 kohm put the locked null within -12 to +16 degrees of the copy over the corners.
XCLP outp xlp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCLN outn xln sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XRLP xlp glp vss sky130_fd_pr__res_high_po_0p35 l=2.7
XRLN xln gln vss sky130_fd_pr__res_high_po_0p35 l=2.7
XCGLP glp vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
XCGLN gln vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2
XRBLP glp vb vss sky130_fd_pr__res_high_po_0p35 l=99
XRBLN gln vb vss sky130_fd_pr__res_high_po_0p35 l=99

* LO network from the tank
* C-R high-pass, leads the signal network by 90 degrees
* tau is 30% above the signal network's to cancel the quad's own 7 degrees of error
* The shunt MIMs and the shorter resistors keep tau and take 20% off the LO at the limiter.
* The limiter's delay shrinks as its overdrive grows (at tt the null moves by about -8 degrees
* from half to twice the acquisition LO), so a smaller LO at acquisition drive narrows the
* spread of the static error over the corners, where the LO at the quad runs from 0.23 V
* (ff_hot) to 0.70 V (ss_cold).
XCTP tankp xtp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XCTN tankn xtn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XRTP xtp vb vss sky130_fd_pr__res_high_po_0p69 l=1.26
XRTN xtn vb vss sky130_fd_pr__res_high_po_0p69 l=1.26
XCXTP xtp vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCXTN xtn vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* The signal passes two stages with the limiter's loads, pairs and tail currents, so the delays
* of both chains cancel in the product. Degenerated to a gain of about 1.5, the stages stay
* linear from the uncancelled interferer down to the trimmed residual.
* Keep both chains and their loads alike.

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
* degenerated pairs with split tails, 150 uA a side and 0.76 kohm between the sources
XRS1P vdd s1n vss sky130_fd_pr__res_high_po_0p69 l=2.86
XRS1N vdd s1p vss sky130_fd_pr__res_high_po_0p69 l=2.86
XMAP s1n gap sap vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMAN s1p gan san vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRSA sap san vss sky130_fd_pr__res_high_po_0p69 l=0.5
XMTAP sap ib sa vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTAN san ib sa vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSA sa sense_b es1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
* crossed against the acquisition pair because the residual at outp carries the main path inverted
XMLP s1p glp skp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMLN s1n gln skn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRSK skp skn vss sky130_fd_pr__res_high_po_0p69 l=0.5
XMTKP skp ib sk vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTKN skn ib sk vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSK sk sense es1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMES1 es1 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* signal, second stage, degenerated like the first
* the common resistor drops the output common mode by 0.1 V, which keeps both the Gilbert pair
* (under the lvt quad) and its tail saturated from ss_cold to ff_hot, and leaves the
* differential load equal to the limiter's
XRS2C vdd s2top vss sky130_fd_pr__res_high_po_2p85 l=1.4
XRS2P s2top sgn vss sky130_fd_pr__res_high_po_0p69 l=2.86
XRS2N s2top sgp vss sky130_fd_pr__res_high_po_0p69 l=2.86
XMS2P sgn s1p s2p vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMS2N sgp s1n s2n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRS2 s2p s2n vss sky130_fd_pr__res_high_po_0p69 l=0.5
XMTS2P s2p ib es2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTS2N s2n ib es2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 m=3 mult=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMES2 es2 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=12 mult=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The degeneration bootstraps part of the second stage's gate capacitance, which the
* limiter's switching second stage presents in full. These MOS capacitors (3.2 fF each)
* put it back, so that the first stage's pole matches the limiter's; they centre the
* static error at acquisition drive over the five corners (-2.3 to +2.2 degrees).
XMCP vss s1p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN vss s1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.37 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gilbert pair
* 8 um of gate per side, equal to the quad, so both chains see one load
XMGP d1 sgp tg vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMGN d2 sgn tg vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMTG tg ib eg vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMEG eg en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switching quad
* lvt devices lift the quad's sources by about 0.1 V, the headroom of the Gilbert pair and its tail
XMQ1 detp lop d1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ2 detn lon d1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ3 detn lop d2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ4 detp lon d2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
