* Bias distribution
.subckt bias ibias ib_lna_input ib_lna_sum ib_injection ib_core ib_buffer ib_detector ib_pump ib_comparator vdd vss

* reference diode
* L = 2 um on every mirror device for output resistance
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* transfer to the PMOS rail
* lvt PMOS keeps pgate above 0.7 V at 1.62 V and -40 C, so XMN1 stays saturated
XMN1 pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* outputs, 50 uA each
* Vov near 0.2 V leaves 0.4 V of margin with the far end at 1.0 V and vdd at 1.62 V
XMP1 ib_lna_input pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMP2 ib_lna_sum pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMP3 ib_injection pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMP4 ib_core pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMP5 ib_buffer pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMP6 ib_detector pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMP7 ib_pump pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XMP8 ib_comparator pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* wire loads, estimated
* each output runs about 300 um to its block
Cwgate pgate vss 30f
Cwlna_input ib_lna_input vss 30f
Cwlna_sum ib_lna_sum vss 30f
Cwinjection ib_injection vss 30f
Cwcore ib_core vss 30f
Cwbuffer ib_buffer vss 30f
Cwdetector ib_detector vss 30f
Cwpump ib_pump vss 30f
Cwcomparator ib_comparator vss 30f
.ends bias
