* LNA feedback stability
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
Rsp sp sp_block 50
Rsn sn sn_block 50
Cblockp sp_block rf_inp 100p
Cblockn sn_block rf_inn 100p
Cpadp rf_inp 0 150f
Cpadn rf_inn 0 150f

* two LNA stages
Xinput rf_inp rf_inn ap an ib_input vdd 0 lna_input
Xsum ap an outp outn ib_sum vdd 0 lna_sum

* loop break in the p-side feedback
* The block's own feedback resistor is opened below and this copy, of the same kit device and length, closes the loop through the probe.
Xcopy ap feedback 0 sky130_fd_pr__res_high_po_5p73 l=5
Vprobe rf_inp feedback dc 0 ac 0
Iprobe 0 rf_inp dc 0 ac 0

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


* open the copy and take the intact gain
echo "stability: intact block"
let rbody = @r.xcopy.x0.rbody[resistance]
let rhead = @r.xcopy.x0.rhead[resistance]
alter @r.xcopy.x0.rbody[resistance] = 1e12
alter @r.xcopy.x0.rhead[resistance] = 1e12
op
ac lin 1 1.3e9 1.3e9
let intact = v(ap,an)

* swap the block's resistor for the copy
echo "stability: feedback through the copy"
alter @r.xinput.xrfp.x0.rbody[resistance] = 1e12
alter @r.xinput.xrfp.x0.rhead[resistance] = 1e12
alter @r.xcopy.x0.rbody[resistance] = rbody
alter @r.xcopy.x0.rhead[resistance] = rhead
op
ac lin 1 1.3e9 1.3e9
let swapped = v(ap,an)
let copy_error = abs(db(swapped/ac1.intact))
echo "copy error at 1.3 GHz, dB: $&copy_error"
if copy_error > 0.05
  echo "stability: the copy does not match the block's feedback resistor"
  quit 1
end

* inject voltage, then current
echo "stability: double injection"
alter vsp acmag = 0
alter vsn acmag = 0
alter vprobe acmag = 1
ac dec 40 1e6 1e11
let vx1 = v(rf_inp)
let vy1 = v(feedback)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1e6 1e11
let iy2 = i(vprobe)
let ix2 = 1 - iy2

* combine the two injections
let tv = -ac3.vy1/ac3.vx1
let ti = iy2/ix2
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac unity_gain_hz when loop_db=0 fall=LAST
meas ac phase_at_unity find loop_phase when loop_db=0 fall=LAST
let phase_margin = 180 - abs(phase_at_unity)
let unity_gain_ghz = unity_gain_hz/1e9
echo "unity_gain_ghz = $&unity_gain_ghz"
echo "phase_margin_deg = $&phase_margin"
.endc
.end
