* Free-running frequency of the drawn oscillator core with its coils

.param vdd=1.8
Vdd vdd 0 {vdd}

* core with its coils and the wiring outside it
Xcore tankp tankn vtune osc_en ramp b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 ib vdd 0 ilo_core
Xcoilp vdd tankp coil l=2n
Xcoiln vdd tankn coil l=2n
Cwirep tankp 0 50f
Cwiren tankn 0 50f

* 50 uA reference, enable high
Ibias vdd ib 50u
Vhigh high 0 {vdd}
Rosc osc_en high 500

* tuning voltage and bank code through their source resistance
Vtune tune 0 {0.7*vdd}
Rtune vtune tune 1k
Vbank bank 0 0
Rb0 b0 bank 500
Rb1 b1 bank 500
Rb2 b2 bank 500
Rb3 b3 bank 500
Rb4 b4 bank 500
Rb5 b5 bank 500
Rb6 b6 bank 500
Rb7 b7 bank 500
Rb8 b8 bank 500
Rb9 b9 bank 500
Rb10 b10 bank 500
Rb11 b11 bank 500
Rb12 b12 bank 500
Rb13 b13 bank 500
Rb14 b14 bank 500

* A transient has no noise, so the tank starts 100 mV out of balance.
.ic v(tankp)={vdd+0.05} v(tankn)={vdd-0.05}

.options method=trap
.control
set num_threads=1
save v(tankp) v(tankn) v(vdd)

* Run once per setting and count whole periods over the last 20 ns
* Every measure starts at -1, since a failed one keeps its old value.
let setting = 0
while setting lt 2
  if setting eq 1
    let supply = v(vdd)[0]
    alter vbank dc = supply
    alter vtune dc = 0.3*supply
  end
  tran 15p 150n
  let tank = v(tankp) - v(tankn)
  let first = -1
  let eleventh = -1
  let last = -1
  meas tran first when tank=0 rise=1 td=130n
  meas tran eleventh when tank=0 rise=11 td=130n
  meas tran last when tank=0 rise=last td=130n
  if first lt 0 | eleventh lt 0 | last lt eleventh
    echo "core: fewer than 11 rising crossings in the last 20 ns"
    quit 1
  end
  let periods = floor((last - first)/((eleventh - first)/10) + 0.5)
  let frequency_ghz = periods/(last - first)/1e9
  if setting eq 0
    echo "f_high_ghz = $&frequency_ghz"
  else
    echo "f_low_ghz = $&frequency_ghz"
  end
  let setting = setting + 1
end
.endc
.end
