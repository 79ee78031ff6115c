* Injection buffer trim
.include ../spice/coil.spice
.include ../spice/injection_buffer.spice

.param vdd=1.8
Vdd vdd 0 {vdd}

* bias block stand-in
Ibias vdd ib 50u

* tank stand-in
* The tank is replaced by its 201 ohm loss per side, centred at vdd like the tank.
Vtankp drivep vdd dc 0 ac 0.5
Vtankn driven vdd dc 0 ac 0.5 180
Rtankp drivep tankp 201
Rtankn driven tankn 201

* trim and enable
Eg0 g0 0 vdd 0 0
Eg1 g1 0 vdd 0 0
Eg2 g2 0 vdd 0 0
Eg3 g3 0 vdd 0 0
Een en 0 vdd 0 1

XDUT tankp tankn outp outn g0 g1 g2 g3 en ib vdd 0 injection_buffer

* summing load stand-in
* Coils of 3 nH and 2 pF per side as at the summing node, with the mixer's 2 kohm and 250 fF.
Vsensep outp loadp 0
Vsensen outn loadn 0
XLoadp vdd loadp coil l=3n q=10
XLoadn vdd loadn coil l=3n q=10
Csump loadp 0 1.75p
Csumn loadn 0 1.75p
Cmixp loadp 0 250f
Cmixn loadn 0 250f
Rmix loadp loadn 2k

.control
set num_threads=1
let gain_db = vector(16)
let phase_deg = vector(16)
let gm_ms = vector(16)
let current_ma = vector(16)
let code = 0
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        alter @eg0[gain] = $b0
        alter @eg1[gain] = $b1
        alter @eg2[gain] = $b2
        alter @eg3[gain] = $b3
        op
        let current_ma[code] = -1000*i(vdd)
        ac lin 1 1.6g 1.6g
        let iout = i(vsensep) - i(vsensen)
        let vin = v(tankp) - v(tankn)
        let gain_db[code] = db(iout/vin)
        let phase_deg[code] = 180/pi*cph(iout/vin)
        let gm_ms[code] = 1000*mag(iout/vin)
        let gm_now = gm_ms[code]
        let phase_now = phase_deg[code]
        let current_now = current_ma[code]
        echo "code $&code gm_ms $&gm_now phase_deg $&phase_now current_ma $&current_now"
        let code = code + 1
      end
    end
  end
end
let steps = abs(gain_db[1,15] - gain_db[0,14])
let trim_range = gain_db[15] - gain_db[0]
let trim_step = vecmax(steps)
* phase against code 0, wrapped into -180 to 180 degrees
let relative = phase_deg - phase_deg[0]
let relative = relative - 360*floor((relative + 180)/360)
let trim_spread = vecmax(relative) - vecmin(relative)
echo "trim_range_db = $&trim_range"
echo "trim_step_db = $&trim_step"
echo "trim_phase_spread_deg = $&trim_spread"
.endc
.end
