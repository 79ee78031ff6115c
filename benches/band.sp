* Main-path gain from 1.0 to 2.0 GHz
.include ../spice/kaplock.spice

.param vdd=1.8
Vdd vdd 0 {vdd}

* bench reference current into the macro
Ibias vdd ibias 50u

* source, off-chip DC block and pads
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp sp_block 50
Rsn sn sn_block 50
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
echo "band: operating point"
op

* Take every gain over half the source's EMF, which is 0.5 V differential here.
echo "band: gain from 1.0 to 2.0 GHz in 0.1 GHz steps"
ac lin 11 1e9 2e9
if length(frequency) <> 11
  echo "band: the sweep does not hold 11 points"
  quit 1
end
let gain = db(2*v(outp,outn))
let node_a = db(2*v(xk.ap,xk.an))
let gain_1p0_db = gain[0]
let gain_1p1_db = gain[1]
let gain_1p2_db = gain[2]
let gain_1p3_db = gain[3]
let gain_1p4_db = gain[4]
let gain_1p5_db = gain[5]
let gain_1p6_db = gain[6]
let gain_1p7_db = gain[7]
let gain_1p8_db = gain[8]
let gain_1p9_db = gain[9]
let gain_2p0_db = gain[10]
let flatness_db = vecmax(gain) - vecmin(gain)
let node_a_1p6_db = node_a[6]
echo "gain_1p0_db = $&gain_1p0_db"
echo "gain_1p1_db = $&gain_1p1_db"
echo "gain_1p2_db = $&gain_1p2_db"
echo "gain_1p3_db = $&gain_1p3_db"
echo "gain_1p4_db = $&gain_1p4_db"
echo "gain_1p5_db = $&gain_1p5_db"
echo "gain_1p6_db = $&gain_1p6_db"
echo "gain_1p7_db = $&gain_1p7_db"
echo "gain_1p8_db = $&gain_1p8_db"
echo "gain_1p9_db = $&gain_1p9_db"
echo "gain_2p0_db = $&gain_2p0_db"
echo "flatness_db = $&flatness_db"
echo "node_a_1p6_db = $&node_a_1p6_db"

* locate each stage's peak
echo "band: stage peaks and input match from 0.5 to 3 GHz"
ac lin 251 0.5e9 3e9
let stage_input = db(v(xk.ap,xk.an))
let stage_sum = db(v(outp,outn)) - db(v(xk.ap,xk.an))
let s11 = db(2*v(sp_block,sn_block) - 1)
let input_peak = 0
let sum_peak = 0
let s11_worst_db = -1000
let k = 0
while k < length(frequency)
  if stage_input[k] > stage_input[input_peak]
    let input_peak = k
  end
  if stage_sum[k] > stage_sum[sum_peak]
    let sum_peak = k
  end
  if real(frequency[k]) > 0.999e9 & real(frequency[k]) < 2.001e9 & s11[k] > s11_worst_db
    let s11_worst_db = s11[k]
  end
  let k = k + 1
end
let input_peak_ghz = real(frequency[input_peak])/1e9
let sum_peak_ghz = real(frequency[sum_peak])/1e9
echo "input_peak_ghz = $&input_peak_ghz"
echo "sum_peak_ghz = $&sum_peak_ghz"
echo "s11_worst_db = $&s11_worst_db"
.endc
.end
