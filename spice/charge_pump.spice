* Charge pump
.subckt charge_pump detp detn ramp vtune en ib vdd vss

* en inverter
XMIP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode, 16 units of 3.1 uA
XMD0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* locked pair, degenerated
* The detector's gain steps up by only 1.02 to 1.56 when sense rises, so the pair keeps
* about 0.17 mA/V through 6.8 kohm, for 36 uA per radian of locked tank phase at tt.
XMTL1 cl1t ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTL2 cl2t ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL1 cl1 en cl1t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSL2 cl2 en cl2t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 pa detp cl1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN2 pb detn cl2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRdeg cl1 cl2 vss sky130_fd_pr__res_high_po_0p35 l=5.8

* acquisition tail, 17 units, about 0.55 mA/V with the locked pair
* The linear detector has half the limiting one's acquisition gain, so the tail nearly
* doubled to keep about 120 uA per radian of tank phase at tt.
* its reference is stolen by XMR as ramp rises, so Gm falls to the locked pair's
XMA0 pa0 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1 pa0 pa0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA2 na0 pa0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA3 na0 na0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR na0 ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTA ct na0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=17 mult=17 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail switch
XMSW cs en ct vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* acquisition pair
* wide and long, weak inversion, so Gm follows the tail current
XMP1 pa detp cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN1 pb detn cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* mirrors to vtune
* lvt PMOS keeps the pair's drains high at 1.62 V
* L = 6 um and weak inversion hold the output current over the tracking window
XMPA pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XMPO vtune pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XMPC nm pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=6 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XMNM nm nm vss vss sky130_fd_pr__nfet_01v8 w=30 l=6 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMNO vtune nm vss vss sky130_fd_pr__nfet_01v8 w=30 l=6 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* off state
* mirror gates are clamped so vtune floats on the filter with only leakage
XMOA pa en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOB pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOC nm en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads, estimated
Cwvtune vtune vss 20f
Cwcs cs vss 5f
.ends charge_pump
