* Loop filter
.subckt loop_filter vtune preset vdd vss

* main capacitor and zero
* 4.0 kohm with 20 pF puts the zero near 2 MHz, below the locked crossover
* More resistance lifts the flat loop gain above the zero and the loop rings in lock
XR1 vtune c1 vss sky130_fd_pr__res_high_po_0p35 l=3.3
XC1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* shunt capacitor, C1/10
XC2 vtune vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* preset inverter
XMIP preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mid-supply divider, powered only while preset is high
* 2.2 kohm source for 20 pF settles within 10 mV in 0.3 us
* Regular-Vt top switch: an lvt one leaks enough at ff_hot to float mid near vdd while
* preset is low, and the lvt preset switches then leak 2 to 3 uA into vtune.
XMDP dtop preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XRDT dtop mid vss sky130_fd_pr__res_high_po_0p35 l=3.6
XRDB mid dbot vss sky130_fd_pr__res_high_po_0p35 l=3.6
XMDN dbot preset vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* preset switches
* one onto C1 directly, because charging it through R1 alone would take 1.6 us
* lvt PMOS so that the gate conducts at mid-supply at 1.62 V and -40 C
XMCN c1 preset mid vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMCP c1 preset_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMVN vtune preset mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMVP vtune preset_b mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* wire loads, estimated
Cwmid mid vss 10f
Cwc1 c1 vss 20f
.ends loop_filter
