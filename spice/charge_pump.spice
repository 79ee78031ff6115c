* Charge pump
.subckt charge_pump detp detn ramp vtune en ib vdd vss

* en inverter
XMIP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode, 16 units of 3.1 uA
XMD0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* locked pair, degenerated
* The detector's gain steps up by only 1.02 to 1.56 when sense rises, so the locked Gm is
* kept at about 0.4 of the acquisition Gm. Less let the locked loop creep for microseconds
* where the varactor is flat, more rang at ss_cold (system model, lock time and margin).
XMTL1 cl1t ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL2 cl2t ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=15 mult=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL1 cl1 en cl1t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL2 cl2 en cl2t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 pa detp cl1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN2 pb detn cl2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRdeg cl1 cl2 vss sky130_fd_pr__res_high_po_0p35 l=3.5

* acquisition tail, 14 units, about 1.2 mA/V with the locked pair for about 120 uA
* per radian of tank phase at tt
* its reference is stolen by XMR as ramp rises, so Gm falls to the locked pair's
XMA0 pa0 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1 pa0 pa0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA2 na0 pa0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA3 na0 na0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR na0 ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA ct na0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=14 mult=14 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail switch
XMSW cs en ct vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* acquisition pair
* wide and long, weak inversion, so Gm follows the tail current
XMP1 pa detp cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN1 pb detn cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* mirrors to vtune
* lvt PMOS keeps the pair's drains high at 1.62 V
* L = 3 um keeps the mirrors' poles above 30 MHz, so that the locked loop keeps its margin,
* at about 1.7 uA of output offset at 0.2 vdd from mid-window
XMPA pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=3 nf=6 ad=8.7 as=10.15 pd=62.9 ps=73.6
XMPO vtune pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=3 nf=6 ad=8.7 as=10.15 pd=62.9 ps=73.6
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=3 nf=6 ad=8.7 as=10.15 pd=62.9 ps=73.6
XMPC nm pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=3 nf=6 ad=8.7 as=10.15 pd=62.9 ps=73.6
XMNM nm nm vss vss sky130_fd_pr__nfet_01v8 w=16 l=3 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45
XMNO vtune nm vss vss sky130_fd_pr__nfet_01v8 w=16 l=3 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45

* off state
* mirror gates are clamped so vtune floats on the filter with only leakage
XMOA pa en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOB pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOC nm en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated
Cwvtune vtune vss 20f
Cwcs cs vss 5f
.ends charge_pump
