* LNA noise figure
.include ../spice/coil.spice
.include ../spice/lna_input.spice
.include ../spice/lna_sum.spice

.param vdd=1.8
Vdd vdd 0 {vdd}

* bias references
* 50 uA each, later from the bias block
Iinput vdd ib_input 50u
Isum vdd ib_sum 50u

* source, DC block and pads
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp sp_block 50 noisy=0
Rsn sn sn_block 50 noisy=0
Cblockp sp_block rf_inp 100p
Cblockn sn_block rf_inn 100p
Cpadp rf_inp 0 150f
Cpadn rf_inn 0 150f

* two LNA stages
Xinput rf_inp rf_inn ap an ib_input vdd 0 lna_input
Xsum ap an outp outn ib_sum vdd 0 lna_sum

* stand-ins for ilo_injection and phase_detector on node A
Cstand_ap ap 0 200f
Cstand_an an 0 200f

* summing load coils
Xcoilp vdd outp coil l=12n q=10 fq=1.6g
Xcoiln vdd outn coil l=12n q=10 fq=1.6g

* stand-ins for injection_buffer and phase_detector on the summing output
Cstand_outp outp 0 150f
Cstand_outn outn 0 150f

* mixer load
Rmixer outp outn 2k
Cmixerp outp 0 250f
Cmixern outn 0 250f

.control
set num_threads=1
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
