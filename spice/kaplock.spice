* kaplock top level
.subckt kaplock rf_inp rf_inn out_p out_n vdd vss ibias aux_en osc_en sense
+ gain0 gain1 gain2 gain3 bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 bank8 bank9 bank10 bank11 bank12 bank13 bank14
+ preset vtune flag_hi flag_lo

* bias distribution
Xbias ibias ib_lna_input ib_lna_sum ib_injection ib_core ib_buffer ib_detector ib_pump ib_comparator vdd vss bias

* main path
Xlna_input rf_inp rf_inn ap an ib_lna_input vdd vss lna_input
Xlna_sum ap an out_p out_n ib_lna_sum vdd vss lna_sum
* coil across node A peaks lna_input near 1.25 GHz
XLinput ap an coil l=52n
* summing coils, damped in lna_sum for a broad peak near 1.85 GHz
XLsum_p vdd out_p coil l=25n
XLsum_n vdd out_n coil l=25n

* locked oscillator and copy
Xgate osc_en aux_en osc_on vdd vss enable_gate
Xinjection ap an tankp tankn aux_en ib_injection vdd vss ilo_injection
Xcore tankp tankn vtune osc_on ramp bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 bank8 bank9 bank10 bank11 bank12 bank13 bank14
+ ib_core vdd vss ilo_core
XLtank_p vdd tankp coil l=2n
XLtank_n vdd tankn coil l=2n
Xbuffer tankp tankn out_p out_n gain0 gain1 gain2 gain3 aux_en ib_buffer vdd vss injection_buffer

* phase-alignment loop
Xdetector ap an out_p out_n tankp tankn sense detp detn aux_en ib_detector vdd vss phase_detector
Xpump detp detn ramp vtune aux_en ib_pump vdd vss charge_pump
Xfilter vtune preset vdd vss loop_filter
Xwindow vtune sense flag_hi flag_lo ib_comparator vdd vss window_comparator

* wire loads between blocks
Cwap ap vss 15f
Cwan an vss 15f
Cwtankp tankp vss 20f
Cwtankn tankn vss 20f
Cwramp ramp vss 20f
Cwoutp out_p vss 20f
Cwoutn out_n vss 20f
Cwvtune vtune vss 30f
Cwdetp detp vss 10f
Cwdetn detn vss 10f
.ends kaplock
