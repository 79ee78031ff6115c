* Locked oscillator core
.subckt ilo_core tankp tankn vtune osc_en ramp b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 ib vdd vss

* tail mirror
* 2 um fingers, 40 in the tail for 2.0 mA from 50 uA
XMbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail tail tailgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=40 mult=40 ad=0.29 as=0.3045 pd=2.29 ps=2.405

* enable buffer
XMinvn1 enable_b osc_en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMinvp1 enable_b osc_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMinvn2 enable enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMinvp2 enable enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* tail ramp
* The tail gate charges from the mirror through Rramp with no DC current, so the
* final tail current is the mirror's own. The pull-down empties it when osc_en is low.
XRramp ib tailgate vss sky130_fd_pr__res_high_po_0p35 l=30
XCramp tailgate vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XMrelease tailgate enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp output
* same R and C as the tail gate, so the ramp tracks the tail
XRout enable ramp vss sky130_fd_pr__res_high_po_0p35 l=30
XCout ramp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* cross-coupled pair
* 48 fingers of 5 um for start-up at the lowest code
XMpairp tankp tankn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=48 mult=48 ad=0.725 as=0.7552 pd=5.29 ps=5.51
XMpairn tankn tankp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=48 mult=48 ad=0.725 as=0.7552 pd=5.29 ps=5.51

* varactor biases
* Taps at about 0.27, 0.42, 0.51 and 0.66 of the supply from about 40 uA. The two
* lower groups add the Vgs of a 20-unit replica at about 3 uA, so their steps sit
* near 0.27 and 0.42 vdd.
XRtop vdd tap4 vss sky130_fd_pr__res_high_po_0p35 l=14.71
XRtap43 tap4 tap3 vss sky130_fd_pr__res_high_po_0p35 l=6.8
XRtap32 tap3 tap2 vss sky130_fd_pr__res_high_po_0p35 l=3.56
XRtap21 tap2 tap1 vss sky130_fd_pr__res_high_po_0p35 l=6.56
XRbottom tap1 vss vss sky130_fd_pr__res_high_po_0p35 l=9.67
XRfeed1 vdd bias1 vss sky130_fd_pr__res_high_po_0p35 l=200
XMreplica1 bias1 bias1 tap1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=20 mult=20 ad=0.725 as=0.7703 pd=5.29 ps=5.621
XRfeed2 vdd bias2 vss sky130_fd_pr__res_high_po_0p35 l=200
XMreplica2 bias2 bias2 tap2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=20 mult=20 ad=0.725 as=0.7703 pd=5.29 ps=5.621

* shifted tuning node
* The upper groups' gates would need more than the supply above vtune, so their
* channels sit one Vgs below vtune on a follower and their gates on plain taps,
* which puts their steps near 0.58 and 0.73 vdd.
XMfollower vdd vtune shift vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=20 mult=20 ad=0.725 as=0.7703 pd=5.29 ps=5.621
XRload shift vss vss sky130_fd_pr__res_high_po_0p35 l=7.3

* varactor groups
* Each coupling MIM is about 50 times its group's largest capacitance, so a vtune
* step reaches the gate by under 2% and the 300 kohm feed costs little Q.
* The upper groups have 14 units against 12, because the follower widens their steps.
XCcouplep1 tankp gatep1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9 mult=9
XRgatep1 bias1 gatep1 vss sky130_fd_pr__res_high_po_0p35 l=300
XMvarp1 vtune gatep1 vtune vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=12 mult=12 ad=0.725 as=0.7703 pd=5.29 ps=5.621
XCcouplen1 tankn gaten1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9 mult=9
XRgaten1 bias1 gaten1 vss sky130_fd_pr__res_high_po_0p35 l=300
XMvarn1 vtune gaten1 vtune vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=12 mult=12 ad=0.725 as=0.7703 pd=5.29 ps=5.621
XCcouplep2 tankp gatep2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9 mult=9
XRgatep2 bias2 gatep2 vss sky130_fd_pr__res_high_po_0p35 l=300
XMvarp2 vtune gatep2 vtune vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=12 mult=12 ad=0.725 as=0.7703 pd=5.29 ps=5.621
XCcouplen2 tankn gaten2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9 mult=9
XRgaten2 bias2 gaten2 vss sky130_fd_pr__res_high_po_0p35 l=300
XMvarn2 vtune gaten2 vtune vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=12 mult=12 ad=0.725 as=0.7703 pd=5.29 ps=5.621
XCcouplep3 tankp gatep3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9 mult=9
XRgatep3 tap3 gatep3 vss sky130_fd_pr__res_high_po_0p35 l=300
XMvarp3 shift gatep3 shift vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=14 mult=14 ad=0.725 as=0.7703 pd=5.29 ps=5.621
XCcouplen3 tankn gaten3 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9 mult=9
XRgaten3 tap3 gaten3 vss sky130_fd_pr__res_high_po_0p35 l=300
XMvarn3 shift gaten3 shift vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=14 mult=14 ad=0.725 as=0.7703 pd=5.29 ps=5.621
XCcouplep4 tankp gatep4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9 mult=9
XRgatep4 tap4 gatep4 vss sky130_fd_pr__res_high_po_0p35 l=300
XMvarp4 shift gatep4 shift vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=14 mult=14 ad=0.725 as=0.7703 pd=5.29 ps=5.621
XCcouplen4 tankn gaten4 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9 mult=9
XRgaten4 tap4 gaten4 vss sky130_fd_pr__res_high_po_0p35 l=300
XMvarn4 shift gaten4 shift vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=14 mult=14 ad=0.725 as=0.7703 pd=5.29 ps=5.621

* fixed tank capacitance
* Split between a MIM and an always-inverted NMOS so that the MIM stays
* below 70% of the tank and part of the corner shift is MOS.
XCfixed tankp tankn sky130_fd_pr__cap_mim_m3_1 w=16.2 l=16.2
XMfixedp vss tankp vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=4 mult=4 ad=0.725 as=0.7703 pd=5.29 ps=5.621
XMfixedn vss tankn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=4 mult=4 ad=0.725 as=0.7703 pd=5.29 ps=5.621

* capacitor bank
* Each unit steps about 4.9% of C_min. The 60 um switch keeps the unit's Q near 40,
* and the small PMOS holds the off switch node at vdd so its junction stays reverse biased.
XCunitp0 tankp bankp0 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchp0 bankp0 b0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdp0 bankp0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitn0 tankn bankn0 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchn0 bankn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdn0 bankn0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitp1 tankp bankp1 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchp1 bankp1 b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdp1 bankp1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitn1 tankn bankn1 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchn1 bankn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdn1 bankn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitp2 tankp bankp2 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchp2 bankp2 b2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdp2 bankp2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitn2 tankn bankn2 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchn2 bankn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdn2 bankn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitp3 tankp bankp3 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchp3 bankp3 b3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdp3 bankp3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitn3 tankn bankn3 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchn3 bankn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdn3 bankn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitp4 tankp bankp4 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchp4 bankp4 b4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdp4 bankp4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitn4 tankn bankn4 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchn4 bankn4 b4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdn4 bankn4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitp5 tankp bankp5 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchp5 bankp5 b5 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdp5 bankp5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitn5 tankn bankn5 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchn5 bankn5 b5 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdn5 bankn5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitp6 tankp bankp6 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchp6 bankp6 b6 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdp6 bankp6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitn6 tankn bankn6 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchn6 bankn6 b6 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdn6 bankn6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitp7 tankp bankp7 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchp7 bankp7 b7 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdp7 bankp7 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitn7 tankn bankn7 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchn7 bankn7 b7 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdn7 bankn7 b7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitp8 tankp bankp8 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchp8 bankp8 b8 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdp8 bankp8 b8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitn8 tankn bankn8 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchn8 bankn8 b8 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdn8 bankn8 b8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitp9 tankp bankp9 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchp9 bankp9 b9 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdp9 bankp9 b9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitn9 tankn bankn9 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchn9 bankn9 b9 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdn9 bankn9 b9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitp10 tankp bankp10 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchp10 bankp10 b10 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdp10 bankp10 b10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitn10 tankn bankn10 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchn10 bankn10 b10 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdn10 bankn10 b10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitp11 tankp bankp11 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchp11 bankp11 b11 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdp11 bankp11 b11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitn11 tankn bankn11 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchn11 bankn11 b11 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdn11 bankn11 b11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitp12 tankp bankp12 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchp12 bankp12 b12 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdp12 bankp12 b12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitn12 tankn bankn12 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchn12 bankn12 b12 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdn12 bankn12 b12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitp13 tankp bankp13 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchp13 bankp13 b13 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdp13 bankp13 b13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitn13 tankn bankn13 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchn13 bankn13 b13 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdn13 bankn13 b13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitp14 tankp bankp14 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchp14 bankp14 b14 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdp14 bankp14 b14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCunitn14 tankn bankn14 sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1
XMswitchn14 bankn14 b14 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 mult=12 ad=0.725 as=0.8458 pd=5.29 ps=6.172
XMholdn14 bankn14 b14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ilo_core
