* Charge pump
.subckt charge_pump detp detn ramp vtune en ib vdd vss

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
XMP2 pa detp cl1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 pb detn cl2 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRdeg cl1 cl2 vss sky130_fd_pr__res_high_po_0p35 l=3.5

* acquisition tail, 14 units, about 0.63 mA/V with the locked pair at tt (pump bench)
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
XMP1 pa detp cs vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1 pb detn cs vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* idle current, one unit into each side
* keeps the mirrors and the hold of nm running while en is low, so that Cc already holds
* its working charge when the tails switch on
XMKA pa ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKB pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirrors to vtune
* Wide and short, so that they stay saturated at 0.8 vdd + 0.1 V and 1.62 V with their poles
* above the loop's. Their output conductance leaves no offset, because nm is held at vtune.
XMPA pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 nf=1 m=24 mult=24 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPO vtune pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 nf=1 m=24 mult=24 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 nf=1 m=24 mult=24 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPC nm pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1.5 nf=1 m=24 mult=24 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNM nm ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNO vtune ng vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 m=16 mult=16 ad=1.45 as=1.45 pd=10.58 ps=10.58

* hold of nm at vtune
* Cc makes XMNM a diode above a few MHz, and below that the amplifier moves ng until nm sits
* at vtune, so that each output device sees the drain voltage of its input device.
* Rc damps the hold's own loop. More than about 30 kohm lets nm's capacitance ring.
XCc nc ng sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XRc nm nc vss sky130_fd_pr__res_high_po_0p35 l=20

* amplifier bias, 3.1 uA into each tail
XMFN fb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFD fb fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFM ed fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMED ed ed vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS half of the amplifier, for vtune above about 0.7 V
* The halves hand over inside the window. 100 kohm between split tails keeps the
* transconductance low, so that the hold adds under 2% to the pump's gain above a few MHz,
* while each half can still pull 6 uA through Cc when vtune slews.
XMEA xa nm ea vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMEB xb vtune eb vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMEU ea ed vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMEV eb ed vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRE ea eb vss sky130_fd_pr__res_high_po_0p35 l=100

* PMOS half of the amplifier, for vtune below about 0.8 V
XMFU fa fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFV fc fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRF fa fc vss sky130_fd_pr__res_high_po_0p35 l=100
XMFA yc nm fa vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMFB yb vtune fc vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS half folded into the NMOS half's loads
* Both halves reach ng through the same mirrors, which cancels their drain-voltage errors.
* Folding only one side left 35 mV between nm and vtune at 0.2 vdd.
XMYB yb yb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMYD xa yb vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMYE yc yc vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMYF xb yc vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loads and output into ng
* wide, so that xa and xb stay high enough for the NMOS half at 0.8 vdd + 0.1 V
XMXA xa xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMXB xb xb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMXC ng xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMXD ya xb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 m=8 mult=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMYA ya ya vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMYC ng ya vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads, estimated
Cwvtune vtune vss 20f
Cwcs cs vss 5f
Cwpa pa vss 10f
Cwpb pb vss 10f
Cwnm nm vss 5f
Cwng ng vss 10f
.ends charge_pump
