* LNA feedback stability in the whole macro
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

* aux_en through one of two resistors, switched by the control section
Raux_low aux_en low 500
Raux_high aux_en high 1e12

* acquisition pins: oscillator off, bank code 8, gain code 8
* preset stays high so that vtune has a DC operating point without the loop.
Vlow low 0 0
Vhigh high 0 {vdd}
Rosc osc_en low 500
Rsense sense low 500
Rpreset preset high 500
Rg0 gain0 low 500
Rg1 gain1 low 500
Rg2 gain2 low 500
Rg3 gain3 high 500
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

* loop breaks at lna_input's feedback resistors
* Each copy is the block's own kit device and length, from node A inside the macro to a probe at the input.
* The control section opens both of the block's resistors and closes the loops through the copies instead,
* so that the differential and the common-mode loop are each measured with both sides broken alike.
Xcopy_p xk.ap feedback_p 0 sky130_fd_pr__res_high_po_5p73 l=5.9
Vprobe_p rf_inp feedback_p dc 0 ac 0
Iprobe_p 0 rf_inp dc 0 ac 0
Xcopy_n xk.an feedback_n 0 sky130_fd_pr__res_high_po_5p73 l=5.9
Vprobe_n rf_inn feedback_n dc 0 ac 0
Iprobe_n 0 rf_inn dc 0 ac 0

.control
* keep every resistance, then open both copies
foreach side p n
  let copy_body_{$side} = @r.xcopy_{$side}.x0.rbody[resistance]
  let copy_head_{$side} = @r.xcopy_{$side}.x0.rhead[resistance]
  let block_body_{$side} = @r.xk.xlna_input.xrf{$side}.x0.rbody[resistance]
  let block_head_{$side} = @r.xk.xlna_input.xrf{$side}.x0.rhead[resistance]
  alter @r.xcopy_{$side}.x0.rbody[resistance] = 1e12
  alter @r.xcopy_{$side}.x0.rhead[resistance] = 1e12
end

foreach level 0 1
  * set aux_en
  let aux_low = 500 + $level*1e12
  let aux_high = 500 + (1 - $level)*1e12
  alter raux_low = aux_low
  alter raux_high = aux_high

  echo "stability: aux_en $level, intact block"
  alter vsp acmag = 0.5
  alter vsn acmag = -0.5
  ac lin 11 1e9 2e9
  let intact_a = v(xk.ap,xk.an)
  let intact_out = v(outp,outn)
  set intact_plot = $curplot

  echo "stability: aux_en $level, feedback through the copies"
  foreach side p n
    alter @r.xk.xlna_input.xrf{$side}.x0.rbody[resistance] = 1e12
    alter @r.xk.xlna_input.xrf{$side}.x0.rhead[resistance] = 1e12
    alter @r.xcopy_{$side}.x0.rbody[resistance] = copy_body_{$side}
    alter @r.xcopy_{$side}.x0.rhead[resistance] = copy_head_{$side}
  end
  ac lin 11 1e9 2e9
  let error_a = vecmax(abs(v(xk.ap,xk.an)/{$intact_plot}.intact_a - 1))
  let error_out = vecmax(abs(v(outp,outn)/{$intact_plot}.intact_out - 1))
  echo "largest deviation from the intact gain, node A $&error_a, output $&error_out"
  if error_a > 0.005 | error_out > 0.005
    echo "stability: the copies do not reproduce the block's feedback"
    quit 1
  end
  alter vsp acmag = 0
  alter vsn acmag = 0

  * Drive the n-side probes with sign -1 for the differential loop and +1 for the common-mode loop.
  foreach sign -1 1
    if $sign < 0
      echo "stability: aux_en $level, differential loop"
    else
      echo "stability: aux_en $level, common-mode loop"
    end
    echo "stability: voltage injection"
    alter vprobe_p acmag = 1
    alter vprobe_n acmag = $sign
    ac dec 40 1e6 1e11
    let vx = v(rf_inp) + $sign*v(rf_inn)
    let vy = v(feedback_p) + $sign*v(feedback_n)
    set voltage_plot = $curplot
    alter vprobe_p acmag = 0
    alter vprobe_n acmag = 0

    echo "stability: current injection"
    alter iprobe_p acmag = 1
    alter iprobe_n acmag = $sign
    ac dec 40 1e6 1e11
    let iy = i(vprobe_p) + $sign*i(vprobe_n)
    let ix = 2 - iy
    alter iprobe_p acmag = 0
    alter iprobe_n acmag = 0

    * combine the two injections
    let tv = -{$voltage_plot}.vy/{$voltage_plot}.vx
    let ti = iy/ix
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)

    * Take the margin at every unity crossing and keep the smallest.
    let crossings = 0
    let phase_margin_deg = 1000
    let unity_gain_ghz = 0
    let k = 1
    while k < length(loop_db)
      let above = loop_db[k-1]
      let below = loop_db[k]
      if (above >= 0 & below < 0) | (above < 0 & below >= 0)
        let share = above/(above - below)
        let phase = loop_phase[k-1] + share*(loop_phase[k] - loop_phase[k-1])
        let margin = 180 - abs(phase)
        let crossings = crossings + 1
        if margin < phase_margin_deg
          let phase_margin_deg = margin
          let unity_gain_ghz = real(frequency[k-1] + share*(frequency[k] - frequency[k-1]))/1e9
        end
      end
      let k = k + 1
    end
    let loop_peak_db = vecmax(loop_db)
    echo "loop_peak_db = $&loop_peak_db"

    * A loop whose gain stays below unity at every frequency cannot reach -1 at any phase,
    * so its margin is printed as 180 degrees and its peak gain stands beside it.
    if crossings = 0 & loop_peak_db < 0
      let phase_margin_deg = 180
      echo "no unity crossing from 1 MHz to 100 GHz"
    end
    if phase_margin_deg > 999
      echo "stability: no phase margin was found"
      quit 1
    end
    if crossings > 0
      echo "unity_gain_ghz = $&unity_gain_ghz"
    end
    echo "phase_margin_deg = $&phase_margin_deg"
  end

  * restore the block
  foreach side p n
    alter @r.xcopy_{$side}.x0.rbody[resistance] = 1e12
    alter @r.xcopy_{$side}.x0.rhead[resistance] = 1e12
    alter @r.xk.xlna_input.xrf{$side}.x0.rbody[resistance] = block_body_{$side}
    alter @r.xk.xlna_input.xrf{$side}.x0.rhead[resistance] = block_head_{$side}
  end
end
.endc
.end
