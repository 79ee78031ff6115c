* Phase detector: gain per radian in lock, sense step, static error in acquisition, locked null over the band
.include ../spice/coil.spice
.include ../spice/lna_input.spice
.include ../spice/lna_sum.spice
.include ../spice/ilo_injection.spice
.include ../spice/injection_buffer.spice
.include ../spice/phase_detector.spice
.include ../spice/charge_pump.spice

* The detector sits between the real blocks of its nets, as in spice/kaplock.spice, so keep
* the coils, wire loads and mixer load here in step with it. The tank is stood in for by its
* loss at resonance, 170 ohm per side to vdd, driven by a Norton current at the interferer's frequency.

* Reference of the acquisition error. The loop must null the detector where the tank is at resonance
* with the interferer. There the tank's impedance is real, so its voltage is in phase with the Norton
* current that ilo_injection drives into it. The bench reads that current (ilo_injection's outputs
* shorted to vdd through Vscp and Vscn) against node A in an AC run, then measures in each transient
* segment the tank's and node A's phases by one-bin DFTs: the error is the tank's phase against node A
* at the detector's null less the Norton current's phase against node A.

.param vdd=1.8
Vdd vdd 0 {vdd}

* bench references, 50 uA each, standing in for the bias block's outputs
Iinput vdd ib_input 50u
Isum vdd ib_sum 50u
Iinjection vdd ib_injection 50u
Ibuffer vdd ib_buffer 50u
Idetector vdd ib_detector 50u
Ipump vdd ib_pump 50u

* controls
Ven en 0 {vdd}
Vsense sense 0 0
Vramp ramp 0 0
Vlow low 0 0
Vhigh high 0 {vdd}
Vvtune vtune 0 {vdd/2}

* RF source as in the cancel bench: -35 dBm at 1.60 GHz (1.50 and 1.70 GHz in the band-edge runs),
* -60 dBm at 1.30 and 1.90 GHz, 100 ohm differential through the balun's DC block and the pads.
* Vac carries the AC calibration. v(fint) is the interferer's frequency in GHz, set between runs.
Vfint fint 0 1.6
Bsp emf_p acp v = 7.9527e-3*sin(6.283185307e9*v(fint)*time) + 4.4721e-4*sin(8.1681408993e9*time + 0.7) + 4.4721e-4*sin(1.1938052084e10*time + 2.1)
Bsn emf_n acn v = -7.9527e-3*sin(6.283185307e9*v(fint)*time) - 4.4721e-4*sin(8.1681408993e9*time + 0.7) - 4.4721e-4*sin(1.1938052084e10*time + 2.1)
Vacp acp 0 dc 0 ac 0
Vacn acn 0 dc 0 ac 0 180
Rsp emf_p balun_p 50
Rsn emf_n balun_n 50
Cbp balun_p rf_inp 100p
Cbn balun_n rf_inn 100p
Cpp rf_inp 0 150f
Cpn rf_inn 0 150f

* node A
Xinput rf_inp rf_inn ap an ib_input vdd 0 lna_input
* coil across node A, as in the top level
XLinput ap an coil l=52n
Cwap ap 0 15f
Cwan an 0 15f
* the injection's outputs are shorted to vdd: their current is the tank's Norton drive in acquisition
Xinjection ap an itankp itankn en ib_injection vdd 0 ilo_injection
Vscp itankp vdd 0
Vscn itankn vdd 0

* summing output
Xsum ap an out_p out_n ib_sum vdd 0 lna_sum
* summing coils, as in the top level
XLsum_p vdd out_p coil l=25n
XLsum_n vdd out_n coil l=25n
Cwoutp out_p 0 20f
Cwoutn out_n 0 20f
Rload out_p out_n 2k
Clp out_p 0 250f
Cln out_n 0 250f
* injection_buffer at code 10 as a load; its inputs sit on a quiet stand-in of the tank,
* which the calibration drives to read the copy path's phase
Xbuffer dtankp dtankn out_p out_n low high low high en ib_buffer vdd 0 injection_buffer
Vdtp dtankp vdd dc 0 ac 0
Vdtn dtankn vdd dc 0 ac 0 180
* the copy of the locked cases, a Norton current into the summing output
Bcopy out_n out_p i = v(env)*v(camp)*sin(6.283185307e9*v(fint)*time + v(cph) + v(pbase) + v(pstep)*v(stair))
Iaccopy out_n out_p dc 0 ac 0

* tank at resonance
Rtp vdd tankp 170
Rtn vdd tankn 170
Cwtankp tankp 0 20f
Cwtankn tankn 0 20f
Blo tankn tankp i = v(env)*v(lamp)*sin(6.283185307e9*v(fint)*time + v(lph) + v(pbase) + v(pstep)*v(stair))
Iaclo tankn tankp dc 0 ac 0

* detector and pump
Xdetector ap an out_p out_n tankp tankn sense detp detn en ib_detector vdd 0 phase_detector
Cwdetp detp 0 10f
Cwdetn detn 0 10f
Xpump detp detn ramp vtune en ib_pump vdd 0 charge_pump

* Amplitudes and phases of the Norton drives, set by the .control between runs.
* The phase steps once a segment: 60 ns to settle, then segments of 40 ns whose last 20 ns are read.
Venv env 0 pwl(0 0 2n 1)
Vlamp lamp 0 0
Vlph lph 0 0
Vcamp camp 0 0
Vcph cph 0 0
Vpbase pbase 0 0
Vpstep pstep 0 0
Vstair stair 0 pwl(0 0 100n 0 100.1n 1 140n 1 140.1n 2 180n 2 180.1n 3 220n 3 220.1n 4 260n 4 260.1n 5)

* detector output, differential
Bdet qd 0 v = v(detp)-v(detn)

* one-bin DFT products: A sin(wt + p) averages to A cos(p)/2 against sin and A sin(p)/2 against cos
* the interferer's products follow v(fint); every segment holds whole periods at 1.5, 1.6 and 1.7 GHz
Btanks qts 0 v = (v(tankp)-v(tankn))*sin(6.283185307e9*v(fint)*time)
Btankc qtc 0 v = (v(tankp)-v(tankn))*cos(6.283185307e9*v(fint)*time)
Bnodeas qas 0 v = (v(ap)-v(an))*sin(6.283185307e9*v(fint)*time)
Bnodeac qac 0 v = (v(ap)-v(an))*cos(6.283185307e9*v(fint)*time)
Bouts qos 0 v = (v(out_p)-v(out_n))*sin(6.283185307e9*v(fint)*time)
Boutc qoc 0 v = (v(out_p)-v(out_n))*cos(6.283185307e9*v(fint)*time)
Blows qls 0 v = (v(out_p)-v(out_n))*sin(8.1681408993e9*time)
Blowc qlc 0 v = (v(out_p)-v(out_n))*cos(8.1681408993e9*time)
Bupps qus 0 v = (v(out_p)-v(out_n))*sin(1.1938052084e10*time)
Buppc quc 0 v = (v(out_p)-v(out_n))*cos(1.1938052084e10*time)

.options method=trap

.control
set num_threads=1
save v(vdd) v(ap) v(an) v(out_p) v(out_n) v(tankp) v(tankn) i(vscp) i(vscn) i(vvtune) v(qd) v(qts) v(qtc) v(qas) v(qac) v(qos) v(qoc) v(qls) v(qlc) v(qus) v(quc)

* Values that live across analyses are declared here, before the first one.
let failed = 0
let sentinel = 1e30
let deg = 180/pi
* residual = M (1 - a e^(j phi)): |1 - a| = 0.02 is a 34 dB null
let a = 0.98
* locked tank swing, 0.27 V on each side (ilo_core, locked)
let vlock = 0.54
* tank loss per side, as Rtp and Rtn
let rtank = 170
* differential EMF of the interferer; the AC calibration drives a differential EMF of 1
let emf = 2*7.9527e-3
* phase step of the fine runs, 1 degree
let delta = pi/180
* Loop polarity: the slope of detp - detn against the tank's phase that the loop needs at its null.
* Acquisition: a tank tuned above the interferer leads its resonant phase, and the loop must then
* lower vtune (more varactor capacitance), so detp - detn must fall as the tank's phase rises.
* Lock: the sign at the null where the copy opposes the interferer. The first circuit, whose handover
* and lock work at tt, gives both signs in this bench at every corner. A wrong sign voids the run.
let acqsign = -1
let locksign = -1
let vddv = 0
* AC calibration, magnitude and phase (rad): index 0 acquisition at 1.6 GHz, 1 lock at 1.6 GHz,
* 2 lock at 1.5 GHz, 3 lock at 1.7 GHz
let fcal = vector(4)
let fcal[0] = 1.6e9
let fcal[1] = 1.6e9
let fcal[2] = 1.5e9
let fcal[3] = 1.7e9
let fac = 0
let ht_m = vector(4)
let ht_p = vector(4)
let ha_m = vector(4)
let ha_p = vector(4)
let hm_m = vector(4)
let hm_p = vector(4)
let is_m = vector(4)
let is_p = vector(4)
let zs_m = vector(4)
let zs_p = vector(4)
let hc_m = vector(4)
let hc_p = vector(4)
* one value per segment of the running transient
let dseg = vector(6)
let pseg = vector(6)
let xseg = vector(6)
let cmd = vector(6)
let tmag = vector(6)
let tphs = vector(6)
let amag = vector(6)
let aphs = vector(6)
let omag = vector(6)
let ophs = vector(6)
let lmag = vector(6)
let umag = vector(6)
let nseg = 6
let tstop = 0
let lampv = 0
let lphv = 0
let campv = 0
let cphv = 0
let pbasev = 0
let pstepv = 0
* results of the runs
let c0acq = 0
let corr = 0
let xnull = 0
let gacq = 0
let pacq = 0
let errstatic = 0
let erroffset = 0
let errtotal = 0
let nodea = 0
let loacq = 0
let c0lock = 0
let alock = 0
let x0lock = 0
let mmain = 0
let alpham = 0
let dtank = 0
let phin = 0
let phi0 = 0
let gunc = 0
let punc = 0
let nullunc = 0
let gres = 0
let pres = 0
let resid = 0
let des13 = 0
let des19 = 0
let lolock = 0
* locked null and gain per radian at the band's edges: index 0 at 1.5 GHz, 1 at 1.7 GHz
let nulledge = vector(2)
let gedge = vector(2)
let aim = 0
let aims = 0
let xoff = 0
let dcopy = 0
let edge = 0
let xm = 0
let dm = 0
let slope = 0
let pslope = 0
let r = 0
let mode = 0
let run = 0

op
let vddv = v(vdd)

* ---------- AC calibration, one source at a time ----------
while mode lt 4
  if mode eq 0
    alter @vsense[dc] = 0
    alter @vramp[dc] = 0
  else
    alter @vsense[dc] = $&vddv
    alter @vramp[dc] = $&vddv
  end
  let fac = fcal[mode]
  * the RF EMF: node A, the main path at the output, and the injection's Norton current
  alter @vacp[acmag] = 0.5
  alter @vacn[acmag] = 0.5
  ac lin 1 $&fac $&fac
  let ha_m[mode] = mag(v(ap)-v(an))
  let ha_p[mode] = ph(v(ap)-v(an))
  let hm_m[mode] = mag(v(out_p)-v(out_n))
  let hm_p[mode] = ph(v(out_p)-v(out_n))
  let is_m[mode] = mag(i(vscp)-i(vscn))
  let is_p[mode] = ph(i(vscp)-i(vscn))
  alter @vacp[acmag] = 0
  alter @vacn[acmag] = 0
  * the tank's Norton current: tank voltage per unit current
  alter @iaclo[acmag] = 1
  ac lin 1 $&fac $&fac
  let ht_m[mode] = mag(v(tankp)-v(tankn))
  let ht_p[mode] = ph(v(tankp)-v(tankn))
  alter @iaclo[acmag] = 0
  * the copy's Norton current: summing output per unit current
  alter @iaccopy[acmag] = 1
  ac lin 1 $&fac $&fac
  let zs_m[mode] = mag(v(out_p)-v(out_n))
  let zs_p[mode] = ph(v(out_p)-v(out_n))
  alter @iaccopy[acmag] = 0
  * the copy path: summing output per unit of tank voltage through injection_buffer
  alter @vdtp[acmag] = 0.5
  alter @vdtn[acmag] = 0.5
  ac lin 1 $&fac $&fac
  let hc_m[mode] = mag(v(out_p)-v(out_n))
  let hc_p[mode] = ph(v(out_p)-v(out_n))
  alter @vdtp[acmag] = 0
  alter @vdtn[acmag] = 0
  let mode = mode + 1
end

* ---------- transients ----------
* run 0: acquisition, six phases 60 degrees apart, to find the null
* run 1: acquisition, three phases 1 degree apart around it: null, gain, error
* run 2: lock, uncancelled interferer, six phases 60 degrees apart
* run 3: lock, uncancelled, three phases around the null: gain_uncancelled
* run 4: lock, trimmed residual, three phases around its null: gain_residual
while run lt 5
  if run eq 0
    alter @vsense[dc] = 0
    alter @vramp[dc] = 0
    * The reference: at resonance the tank is real, so its voltage is R times the injection's
    * Norton current, in phase with it. The tank is driven to that voltage, then turned by the steps.
    let loacq = rtank*is_m[0]*emf
    let lampv = loacq/ht_m[0]
    let lphv = is_p[0] - ht_p[0]
    let campv = 0
    let cphv = 0
    let pbasev = 0
    let pstepv = pi/3
    let nseg = 6
  end
  if run eq 1
    let pbasev = xnull - corr - delta
    let pstepv = delta
    let nseg = 3
  end
  if run eq 2
    alter @vsense[dc] = $&vddv
    alter @vramp[dc] = $&vddv
    * phase 0: the copy (tank through injection_buffer) opposes the main path's interferer
    let lampv = vlock/ht_m[1]
    let lphv = hm_p[1] + pi - hc_p[1] - ht_p[1]
    let campv = 0
    let pbasev = 0
    let pstepv = pi/3
    let nseg = 6
  end
  if run eq 3
    let pbasev = phin - corr - delta
    let pstepv = delta
    let nseg = 3
  end
  if run eq 4
    * copy of a times the measured interferer, turned with the tank through the copy path's phase
    let campv = a*mmain/zs_m[1]
    let cphv = lphv + ht_p[1] + dtank + hc_p[1] - zs_p[1]
    let pbasev = phi0 - corr - delta
  end
  alter @vlamp[dc] = $&lampv
  alter @vlph[dc] = $&lphv
  alter @vcamp[dc] = $&campv
  alter @vcph[dc] = $&cphv
  alter @vpbase[dc] = $&pbasev
  alter @vpstep[dc] = $&pstepv
  let tstop = 60e-9 + 40e-9*nseg
  tran 10p $&tstop 0 10p

  * every segment is read over its last 20 ns, a whole number of periods of every tone and beat
  let k = 0
  while k lt nseg
    let t2 = 100e-9 + 40e-9*k
    let t1 = t2 - 20e-9
    let md = sentinel
    let mp = sentinel
    let mts = sentinel
    let mtc = sentinel
    let mas = sentinel
    let mac = sentinel
    let mos = sentinel
    let moc = sentinel
    let mls = sentinel
    let mlc = sentinel
    let mus = sentinel
    let muc = sentinel
    meas tran md avg v(qd) from=$&t1 to=$&t2 > /dev/null
    meas tran mp avg i(vvtune) from=$&t1 to=$&t2 > /dev/null
    meas tran mts avg v(qts) from=$&t1 to=$&t2 > /dev/null
    meas tran mtc avg v(qtc) from=$&t1 to=$&t2 > /dev/null
    meas tran mas avg v(qas) from=$&t1 to=$&t2 > /dev/null
    meas tran mac avg v(qac) from=$&t1 to=$&t2 > /dev/null
    meas tran mos avg v(qos) from=$&t1 to=$&t2 > /dev/null
    meas tran moc avg v(qoc) from=$&t1 to=$&t2 > /dev/null
    meas tran mls avg v(qls) from=$&t1 to=$&t2 > /dev/null
    meas tran mlc avg v(qlc) from=$&t1 to=$&t2 > /dev/null
    meas tran mus avg v(qus) from=$&t1 to=$&t2 > /dev/null
    meas tran muc avg v(quc) from=$&t1 to=$&t2 > /dev/null
    let miss = (md eq sentinel) + (mp eq sentinel) + (mts eq sentinel) + (mtc eq sentinel) + (mas eq sentinel) + (mac eq sentinel) + (mos eq sentinel) + (moc eq sentinel) + (mls eq sentinel) + (mlc eq sentinel) + (mus eq sentinel) + (muc eq sentinel) + (t2 gt tstop)
    if miss gt 0
      echo "error: $&miss measures did not run in run $&run, segment $&k"
      let failed = failed + 1
    end
    let dseg[k] = md
    * current out of vtune into the pump, so the pump's output current is its negative
    let pseg[k] = -mp
    let cmd[k] = pbasev + pstepv*k
    let tmag[k] = 2*mag(mts + j(mtc))
    let tphs[k] = ph(mts + j(mtc))
    let amag[k] = 2*mag(mas + j(mac))
    let aphs[k] = ph(mas + j(mac))
    let omag[k] = 2*mag(mos + j(moc))
    let ophs[k] = ph(mos + j(moc))
    let lmag[k] = 2*mag(mls + j(mlc))
    let umag[k] = 2*mag(mus + j(muc))
    let k = k + 1
  end

  * the phase of each segment, from the tank's and the signal's measured phases
  if run lt 2
    * tank against node A, less the resonant tank's phase against node A (AC, the injection's current)
    let xseg = tphs - aphs - (is_p[0] - ha_p[0])
  end
  if (run eq 2) + (run eq 3)
    * tank against the output's interferer, so that phase 0 puts the copy against it
    let xseg = tphs - ophs - pi + hc_p[1]
  end
  if run eq 4
    * the output carries the residual now, so the tank is read against the interferer of run 2
    let xseg = tphs - alpham - pi + hc_p[1]
  end
  let xseg = ph(cos(xseg) + j(sin(xseg)))

  if (run eq 0) + (run eq 2)
    * first harmonic and mean over six phases: D = c0 + A cos(x - x0)
    let c0 = mean(dseg)
    let c1 = 2*mean(dseg*cos(xseg))
    let s1 = 2*mean(dseg*sin(xseg))
    let amp = sqrt(c1*c1 + s1*s1)
    let x0 = ph(c1 + j(s1))
    let r = -c0/amp
    if abs(r) ge 1
      echo "error: the detector's output has no null in run $&run"
      let failed = failed + 1
      let r = 0
    end
    * the null whose slope has the loop's sign
    if run eq 0
      let xnull = x0 - acqsign*ph(r + j(sqrt(1 - r*r)))
      let xnull = ph(cos(xnull) + j(sin(xnull)))
      let c0acq = c0
      let nodea = mean(amag)
    else
      let phin = x0 - locksign*ph(r + j(sqrt(1 - r*r)))
      let phin = ph(cos(phin) + j(sin(phin)))
      let c0lock = c0
      let alock = amp
      let x0lock = x0
      let mmain = mean(omag)
      let alpham = ph(mean(cos(ophs)) + j(mean(sin(ophs))))
      let des13 = mean(lmag)
      let des19 = mean(umag)
      let lolock = mean(tmag)
      * the tank's phase against the phase that its Norton drive was meant to give
      let dtank = tphs - (lphv + ht_p[1] + cmd)
      let dtank = ph(mean(cos(dtank)) + j(mean(sin(dtank))))
      * null of the residual, from the same fit taken as linear:
      * the copy adds -a times the interferer's output at phase 0
      let r = (a*amp*cos(x0) - c0)/amp
      if abs(r) ge 1
        let r = 0
      end
      let phi0 = x0 - locksign*ph(r + j(sqrt(1 - r*r)))
      let phi0 = ph(cos(phi0) + j(sin(phi0)))
    end
    * offset of the measured phases from the commanded ones, to aim the fine runs
    let corr = xseg - cmd
    let corr = ph(mean(cos(corr)) + j(mean(sin(corr))))
  else
    * straight line through the three phases of a fine run
    let xv = xseg[0,2]
    let dv = dseg[0,2]
    let pv = pseg[0,2]
    let xm = mean(xv)
    let dm = mean(dv)
    let slope = mean((xv - xm)*(dv - dm))/mean((xv - xm)*(xv - xm))
    let pslope = mean((xv - xm)*(pv - mean(pv)))/mean((xv - xm)*(xv - xm))
    if run eq 1
      if slope*acqsign le 0
        echo "error: the acquisition null has the wrong slope for the loop"
        let failed = failed + 1
      end
      let gacq = abs(slope)
      let pacq = abs(pslope)
      * the null, and its split into the static error and the offset over the gain
      let errtotal = xm - dm/slope
      let erroffset = -c0acq/slope
      let errstatic = errtotal - erroffset
    end
    if run eq 3
      if slope*locksign le 0
        echo "error: the locked null has the wrong slope for the loop"
        let failed = failed + 1
      end
      let gunc = abs(slope)
      let punc = abs(pslope)
      let nullunc = xm - dm/slope
    end
    if run eq 4
      if slope*locksign le 0
        echo "error: the residual's null has the wrong slope for the loop"
        let failed = failed + 1
      end
      let gres = abs(slope)
      let pres = abs(pslope)
      let resid = omag[1]
    end
  end
  let run = run + 1
end

* ---------- locked null at the band's edges ----------
* Lock, uncancelled, at 1.5 and then 1.7 GHz: three phases 1 degree apart, aimed at the null of
* 1.6 GHz turned by the copy path's change of phase. A straight line through them finds a null
* 10 degrees away within 0.1 degree, so only an aim more than 5 degrees off is run again around it.
* The model bench edits a copy of this deck by the exact text of the runs above (their step and
* their drive), so the same lines are written differently here.
alter vsense dc = $&vddv
alter vramp dc = $&vddv
alter vcamp dc = 0
alter vpstep dc = $&delta
let nseg = 3
let tstop = 60e-9 + 40e-9*nseg
while edge lt 2
  let mode = edge + 2
  let fac = fcal[mode]/1e9
  alter vfint dc = $&fac
  let lampv = vlock/ht_m[mode]
  let lphv = hm_p[mode] + pi - hc_p[mode] - ht_p[mode]
  alter vlamp dc = $&lampv
  alter vlph dc = $&lphv
  * the copy path's change of phase within half a turn, for the first aim
  let dcopy = ph(cos(hc_p[mode] - hc_p[1]) + j(sin(hc_p[mode] - hc_p[1])))
  if aims eq 0
    let aim = nullunc + dcopy
  end
  let pbasev = aim - corr - delta
  alter vpbase dc = $&pbasev
  tran 10ps $&tstop 0 10ps

  let k = 0
  while k lt nseg
    let t2 = 100e-9 + 40e-9*k
    let t1 = t2 - 20e-9
    let md = sentinel
    let mts = sentinel
    let mtc = sentinel
    let mos = sentinel
    let moc = sentinel
    meas tran md avg v(qd) from=$&t1 to=$&t2 > /dev/null
    meas tran mts avg v(qts) from=$&t1 to=$&t2 > /dev/null
    meas tran mtc avg v(qtc) from=$&t1 to=$&t2 > /dev/null
    meas tran mos avg v(qos) from=$&t1 to=$&t2 > /dev/null
    meas tran moc avg v(qoc) from=$&t1 to=$&t2 > /dev/null
    let miss = (md eq sentinel) + (mts eq sentinel) + (mtc eq sentinel) + (mos eq sentinel) + (moc eq sentinel) + (t2 gt tstop)
    if miss gt 0
      echo "error: $&miss measures did not run at the band's edge $&edge, segment $&k"
      let failed = failed + 1
    end
    let dseg[k] = md
    let xseg[k] = ph(mts + j(mtc)) - ph(mos + j(moc)) - pi + hc_p[mode]
    let k = k + 1
  end
  let xseg = ph(cos(xseg) + j(sin(xseg)))

  * straight line through the three phases, each within half a turn of the aim
  let xv = aim + ph(cos(xseg[0,2] - aim) + j(sin(xseg[0,2] - aim)))
  let dv = dseg[0,2]
  let xm = mean(xv)
  let dm = mean(dv)
  let slope = mean((xv - xm)*(dv - dm))/mean((xv - xm)*(xv - xm))
  if slope*locksign le 0
    echo "error: the locked null at the band's edge $&edge has the wrong slope for the loop"
    let failed = failed + 1
  end
  let gedge[edge] = abs(slope)
  let nulledge[edge] = xm - dm/slope
  let xoff = deg*(nulledge[edge] - aim)
  let aims = aims + 1
  if (abs(xoff) gt 5) * (aims lt 2)
    echo "band's edge $&edge: the null lies $&xoff degrees from its aim, so the run is repeated around it"
    let aim = nulledge[edge]
  else
    let aims = 0
    let edge = edge + 1
  end
end

* ---------- figures ----------
let gain_unc = 1000*gunc
let gain_res = 1000*gres
let gain_ratio = gunc/gres
if gres gt gunc
  let gain_ratio = gres/gunc
end
let acq_err = deg*(abs(errstatic) + abs(erroffset))
let acq_static = deg*errstatic
let acq_offset = deg*erroffset
let gain_acq = 1000*gacq
let sense_step = gunc/gacq
let pump_acq = 1e6*pacq
let pump_unc = 1e6*punc
let pump_res = 1e6*pres
let locked_null = deg*nullunc
let null_low = deg*nulledge[0]
let null_high = deg*nulledge[1]
let nulls = vector(3)
let nulls[0] = null_low
let nulls[1] = locked_null
let nulls[2] = null_high
let null_spread = vecmax(nulls) - vecmin(nulls)
* Phase of the tank from its injection current at which the copy opposes the main path, from the
* AC runs: the locked tank must sit there, which sets how far the loop detunes it
let tlock = vector(3)
let tlock[0] = ph(cos(hm_p[2] + pi - hc_p[2] - is_p[2]) + j(sin(hm_p[2] + pi - hc_p[2] - is_p[2])))
let tlock[1] = ph(cos(hm_p[1] + pi - hc_p[1] - is_p[1]) + j(sin(hm_p[1] + pi - hc_p[1] - is_p[1])))
let tlock[2] = ph(cos(hm_p[3] + pi - hc_p[3] - is_p[3]) + j(sin(hm_p[3] + pi - hc_p[3] - is_p[3])))
let tlock = deg*tlock
let tlock_low = tlock[0]
let tlock_mid = tlock[1]
let tlock_high = tlock[2]
let gain_low = 1000*gedge[0]
let gain_high = 1000*gedge[1]
* the copy path at the band's edges within half a turn of its phase at 1.6 GHz
let copy_mid = deg*hc_p[1]
let copy_low = copy_mid + deg*ph(cos(hc_p[2] - hc_p[1]) + j(sin(hc_p[2] - hc_p[1])))
let copy_high = copy_mid + deg*ph(cos(hc_p[3] - hc_p[1]) + j(sin(hc_p[3] - hc_p[1])))
let nodea_mv = 1000*nodea
let main_mv = 1000*mmain
let des13_mv = 1000*des13
let des19_mv = 1000*des19
let resid_mv = 1000*resid
let loacq_mv = 1000*loacq
let lolock_mv = 1000*lolock
echo "node_a_mv = $&nodea_mv"
echo "output_interferer_mv = $&main_mv"
echo "output_desired_1p3_mv = $&des13_mv"
echo "output_desired_1p9_mv = $&des19_mv"
echo "output_residual_mv = $&resid_mv"
echo "tank_acquisition_mv = $&loacq_mv"
echo "tank_locked_mv = $&lolock_mv"
echo "gain_uncancelled_mv_per_rad = $&gain_unc"
echo "gain_residual_mv_per_rad = $&gain_res"
echo "gain_ratio = $&gain_ratio"
echo "gain_acquisition_mv_per_rad = $&gain_acq"
echo "sense_step_ratio = $&sense_step"
echo "pump_acquisition_ua_per_rad = $&pump_acq"
echo "pump_uncancelled_ua_per_rad = $&pump_unc"
echo "pump_residual_ua_per_rad = $&pump_res"
echo "locked_null_deg = $&locked_null"
echo "locked_null_1p5_deg = $&null_low"
echo "locked_null_1p7_deg = $&null_high"
echo "null_spread_deg = $&null_spread"
echo "copy_path_1p5_deg = $&copy_low"
echo "copy_path_deg = $&copy_mid"
echo "copy_path_1p7_deg = $&copy_high"
echo "tank_lock_phase_1p5_deg = $&tlock_low"
echo "tank_lock_phase_deg = $&tlock_mid"
echo "tank_lock_phase_1p7_deg = $&tlock_high"
echo "gain_uncancelled_1p5_mv_per_rad = $&gain_low"
echo "gain_uncancelled_1p7_mv_per_rad = $&gain_high"
echo "acquisition_static_deg = $&acq_static"
echo "acquisition_offset_deg = $&acq_offset"
echo "acquisition_error_deg = $&acq_err"
if failed gt 0
  echo "error: $&failed checks failed, so the figures above are void"
  quit 1
end
quit 0
.endc
.end
