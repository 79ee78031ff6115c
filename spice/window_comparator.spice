* Window comparator
.subckt window_comparator vtune sense flag_hi flag_lo ib vdd vss

* sense inverter
XMSP sense_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN sense_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* threshold ladder, ten equal steps of 0.1 vdd
* 10 x 11.5 kohm draws about 16 uA at 1.8 V
XRL0 vdd t9 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XRL1 t9 t8 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XRL2 t8 t7 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XRL3 t7 t6 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XRL4 t6 t5 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XRL5 t5 t4 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XRL6 t4 t3 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XRL7 t3 t2 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XRL8 t2 t1 vss sky130_fd_pr__res_high_po_0p35 l=10.75
XRL9 t1 vss vss sky130_fd_pr__res_high_po_0p35 l=10.75

* threshold select
* upper: 0.7 vdd searching, 0.8 vdd tracking
XMU7N t7 sense_b thi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU7P t7 sense thi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU8N t8 sense thi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU8P t8 sense_b thi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lower: 0.3 vdd searching, 0.2 vdd tracking
XML3N t3 sense_b tlo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML3P t3 sense tlo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2N t2 sense tlo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2P t2 sense_b tlo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias
* diode of five units, each tail one unit of 10 uA
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBQ pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* upper comparator, NMOS pair for thresholds near vdd
XMT1 ch ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1 hm vtune ch vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH2 ho thi ch vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH3 hm hm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH4 ho hm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second stage, twice XMH4 so that it balances at 10 uA with no systematic offset
XMH5 h2 ho vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMH6 h2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH7 flag_hi h2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH8 flag_hi h2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lower comparator, PMOS pair for thresholds near vss
XMT2 cl pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML1 lm tlo cl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML2 lo vtune cl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML3 lm lm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML4 lo lm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage, twice XML4 so that it balances at 10 uA with no systematic offset
XML5 l2 lo vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML6 l2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML7 flag_lo l2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8 flag_lo l2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated
Cwthi thi vss 5f
Cwtlo tlo vss 5f
.ends window_comparator
