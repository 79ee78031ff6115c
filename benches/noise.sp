* Noise figure at 1.30 GHz
.include ../spice/kaplock.spice

.param vdd=1.8
Vdd vdd 0 {vdd}

* bench reference current into the macro
Ibias vdd ibias 50u

* source, off-chip DC block and pads
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp sp_block 50 noisy=0
Rsn sn sn_block 50 noisy=0
Cblockp sp_block rf_inp 100p
Cblockn sn_block rf_inn 100p
Cpadp rf_inp 0 150f
Cpadn rf_inn 0 150f

* main path only, as after reset: bank code 8, preset high
Vlow low 0 0
Vhigh high 0 {vdd}
Raux aux_en low 500
Rosc osc_en low 500
Rsense sense low 500
Rpreset preset high 500
Rg0 gain0 low 500
Rg1 gain1 low 500
Rg2 gain2 low 500
Rg3 gain3 low 500
Rb0 bank0 high 500
Rb1 bank1 high 500
Rb2 bank2 high 500
Rb3 bank3 high 500
Rb4 bank4 high 500
Rb5 bank5 high 500
Rb6 bank6 high 500
Rb7 bank7 high 500
Rb8 bank8 low 500
Rb9 bank9 low 500
Rb10 bank10 low 500
Rb11 bank11 low 500
Rb12 bank12 low 500
Rb13 bank13 low 500
Rb14 bank14 low 500

Xk rf_inp rf_inn outp outn vdd 0 ibias aux_en osc_en sense gain0 gain1 gain2 gain3
+ bank0 bank1 bank2 bank3 bank4 bank5 bank6 bank7 bank8 bank9 bank10 bank11 bank12 bank13 bank14
+ preset vtune flag_hi flag_lo kaplock

* mixer load and flag loads
Rmixer outp outn 2k
Cmixerp outp 0 250f
Cmixern outn 0 250f
Cflag_hi flag_hi 0 10f
Cflag_lo flag_lo 0 10f

.control
echo "noise: operating point"
op
echo "noise: spot noise at 1.30 GHz"
noise v(outp,outn) Vsp lin 1 1.3e9 1.3e9
setplot noise1
* Add the 290 K noise of both 50 ohm source resistors here, because .noise would take them at the circuit temperature.
let nf = 10*log10(1 + inoise_spectrum^2/(8*1.380649e-23*290*50))
echo "nf_db = $&nf"
.endc
.end
