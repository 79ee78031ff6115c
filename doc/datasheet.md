# kaplock datasheet

kaplock is a SKY130 analog hard macro for wideband receivers. It amplifies a 1.0 to 2.0 GHz band and removes one strong narrowband interferer from it before the mixer, by phase-aligned injection-locked-oscillator feed-forward cancellation. You drive it from a 100 ohm differential source, load it with a passive mixer, and run its band-select logic (band_select) on a 50 MHz clock. This guide describes the design, how you connect and start it, what it achieves at each corner, and how it differs from the published 0.18 um design that it ports.

## Operation

kaplock takes the antenna signal through an off-chip balun and delivers it to the mixer at out_p and out_n. The main path is two pseudo-differential stages with staggered peaks. lna_input is a resistive shunt-feedback stage that matches the input and drives node A, where a 52 nH lumped coil across the two sides and 270 fF of MIM a side peak it near 1.25 GHz. lna_sum is a cascoded transconductor into the summing load, two lumped coils of 25 nH from vdd to the outputs damped by a 530 ohm shunt resistor, which peak near 1.83 GHz. Together they keep the main path flat within 3 dB from 1.0 to 2.0 GHz.

Node A also drives ilo_injection, a cascoded transconductor of 21.8 mS per side into the tank of ilo_core. The tank is two lumped coils of 2 nH (Q 10 at 1.6 GHz) from vdd, a 15-unit thermometer bank of cap_mim_m3_1 with NMOS switches, and inversion-mode nfet_01v8 varactors in four groups. Each group's gate is AC-coupled to the tank through a MIM about 50 times its largest capacitance and fed through 300 kohm from a ratiometric ladder, so that the groups' steps sit near 0.27, 0.42, 0.58 and 0.73 of the supply and the tuning slope holds over the whole tracking window. The two lower groups have their channels on vtune and their gates one replica Vgs above their taps; the two upper groups have their channels on an NMOS follower one Vgs below vtune, so that their gates stay below the supply. The cross-coupled NMOS pair oscillates from a 2 mA tail that ramps up with osc_en. The oscillator locks to the interferer, which it amplifies far more than a desired signal 300 MHz away. injection_buffer turns the tank voltage into a current of opposite sign at the summing load, so the interferer cancels there. Its gain is set by gain[3:0] through a ratio mirror whose current follows (18.25 + code)/(25 - code), which gives 9 dB of range in steps of 0.58 to 0.68 dB.

The copy must arrive with the interferer's amplitude and phase. The amplitude is set by the trim code. The phase is set by the phase-alignment loop. phase_detector multiplies its signal input with the tank voltage shifted by 90 degrees. Its signal input is node A while sense is low (acquisition) and the summing output while sense is high (locked). charge_pump turns the detector's output into a current, and its transconductance falls as the oscillator's tail ramps up, from about 0.63 mA/V in acquisition to 0.25 mA/V in lock at tt (pump bench). An amplifier holds the input of its NMOS output mirror at vtune, so that its output offset stays under 0.35 uA over the tracking window. loop_filter integrates the current onto vtune through 4.2 kohm in series with 20 pF, with 3.4 pF on the node. preset holds vtune at vdd/2. window_comparator flags vtune outside a search window (0.30 vdd to 0.70 vdd) while sense is low and outside a tracking window (0.20 vdd to 0.80 vdd) while sense is high. aux_en low turns the injection path off and gates osc_en inside the macro.

## Operating modes

| mode | aux_en | osc_en | sense | what runs |
|---|---|---|---|---|
| main path only | 0 | 0 | 0 | LNA alone, for the noise figure and the suppression reference |
| acquisition | 1 | 0 | 0 | tail off, the tank is a tuned buffer, detector on node A |
| ramp | 1 | 1 | 0 | tail current rises under the running loop, detector on node A |
| locked | 1 | 1 | 1 | oscillator injection-locked, detector on the residual, cancellation |

## Ports

| port | direction | description |
|---|---|---|
| rf_inp, rf_inn | in | RF input, 100 ohm differential through an off-chip balun. Each input sits at lna_input's DC bias, the gate bias that its feedback resistor brings from node A, so couple it through a capacitor (100 pF in the benches) or drive it from a balun secondary that floats. A grounded centre tap must not reach the inputs directly: it pulls them towards ground, off the bias at which the noise figure and gain were taken. |
| out_p, out_n | out | summing output to the mixer (2 kohm differential, 250 fF each side) |
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | in | 50 uA reference current, sunk into the macro |
| aux_en | in | enables the injection path |
| osc_en, sense | in | operating mode, from band_select |
| gain0 to gain3 | in | injection buffer trim, binary |
| bank0 to bank14 | in | thermometer code of the capacitor bank, from band_select |
| preset | in | holds vtune at vdd/2, from band_select |
| vtune | inout | tuning node, for observation |
| flag_hi, flag_lo | out | vtune above or below the active window, to band_select |

band_select (rtl/band_select.sv) sits in your digital domain beside the macro.

| port | direction | description |
|---|---|---|
| clk | in | 50 MHz |
| rst_n | in | asynchronous reset, active low |
| aux_en | in | the macro's aux_en, through a two-flop synchroniser |
| flag_hi, flag_lo | in | from the macro, each through a two-flop synchroniser |
| bank[14:0] | out | thermometer code, to bank0 to bank14 |
| preset, osc_en, sense | out | to the macro |
| locked | out | high after a flag-free dwell in lock |

## Band search and lock

After reset, or while aux_en is low, band_select holds the bank at code 8 with osc_en and sense low and preset high. For each bit from 3 down to 0 it sets the trial code, asserts preset for 80 ns, releases it and lets the acquisition loop run for a dwell of 0.5 us. A flag_hi at the end of the dwell means that the loop wants less capacitance, so the code steps down by 4, 2, 1 and then 1 again, and a flag_lo steps it up. A dwell without a flag ends the search early. osc_en then rises and the tail ramps with a time constant of 14 to 22 ns. sense rises 100 ns later and the comparator widens to its tracking window. locked rises once no flag has been seen for 200 ns.

A flag held for 160 ns after osc_en rose drops sense and osc_en, presets vtune, steps the code by one towards the flag and acquires again. The code never changes while osc_en is high. After three such retries the logic starts a new search from code 8. Taking aux_en low holds the logic in reset and stops the oscillator, and taking it high again starts a new search.

| parameter | cycles | time at 50 MHz |
|---|---|---|
| PRESET_CYCLES | 4 | 80 ns |
| SEARCH_DWELL | 25 | 0.5 us |
| RAMP_CYCLES | 5 | 100 ns |
| LOCK_DWELL | 10 | 200 ns |
| FLAG_DWELL | 8 | 160 ns |
| RETRIES | 3 | |

Note that locked reports a quiet window comparator, not a detected lock. If the interferer leaves the band after lock, the tank beats freely with it, the detector averages to its small offset and vtune drifts too slowly to raise a flag, so locked stays high. Take aux_en low and high again when your receiver sees the interferer move.

## Using kaplock

Feed ibias with 50 uA and clock band_select at 50 MHz. Set gain[3:0] to the trim code for your interferer level. At -35 dBm the codes that the cancel bench chose were 6 to 8 over the corners and 4 to 8 over five mismatch samples at tt. Hold aux_en low for the main path alone, which is also the reference for suppression. Raise aux_en to start a search. The search, the ramp and the lock took at most 3.84 us from reset for an interferer from 1.50 to 1.70 GHz at -35 dBm (model, every corner, 10 MHz steps and every code edge). A finer sweep at tt, on the circuit before the varactor groups, found one frequency, 1.572 GHz, that needed longer (see System model).

The copy's amplitude is set by the oscillator, not by the interferer, so one trim code serves only a narrow range of interferer levels. Over -40 to -30 dBm at the code of -35 dBm, suppression falls to 4.1 to 5.5 dB at the ends of the range (model, every corner). An amplitude loop on the oscillator's tail would remove this limit and is not part of this macro.

## Results

Every figure below comes from one run, `signoff run` on both configurations inside `.ci/run` on a clean clone of commit 72ba825, which ended `102 passed, 0 failed`. The macro's verdict is SIGNOFF OPEN, with the trim step, the model's agreement at ss_hot and the detector's null spread on signoff/pending, and the drawn core's is SIGNOFF PASS. The source column says whether a figure comes from transistors with ilo_core extracted from its drawn layout and every other block on its schematic, from a block on its schematic alone, from the system model fitted at the same corner, or from the RTL and the routed logic.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|---|---|
| suppression, -35 dBm at 1.60 GHz, at the trim code | at least 12 dB | 30.0 dB (code 7) | 31.9 dB (code 6) | 28.3 dB (code 7) | 35.3 dB (code 7) | 30.7 dB (code 8) | schematic, ilo_core extracted | met |
| suppression, mismatch samples 1 to 5 at tt | at least 12 dB | 28.8, 26.4, 28.9, 21.0, 36.6 dB (codes 7, 7, 8, 4, 6) | | | | | schematic, ilo_core extracted | met |
| gain at 1.3 GHz, loop locked | at least 10 dB | 23.2 dB | 24.7 dB | 22.9 dB | 23.6 dB | 20.9 dB | schematic, ilo_core extracted | met |
| gain at 1.9 GHz, loop locked | at least 10 dB | 22.7 dB | 23.9 dB | 22.0 dB | 23.2 dB | 20.6 dB | schematic, ilo_core extracted | met |
| noise figure at 1.3 GHz | at most 7 dB | 4.12 dB | 3.27 dB | 5.11 dB | 3.20 dB | 5.34 dB | schematic, ilo_core extracted | met |
| power, locked and cancelling | at most 40 mW (tt) | 32.1 mW | | | | | schematic, ilo_core extracted | met |
| lowest tuning frequency (extracted core) | at most 1.45 GHz | 1.349 GHz | 1.295 GHz | 1.295 GHz | 1.408 GHz | 1.406 GHz | schematic, ilo_core extracted | met |
| highest tuning frequency (extracted core) | at least 1.75 GHz | 1.865 GHz | 1.823 GHz | 1.812 GHz | 1.920 GHz | 1.904 GHz | schematic, ilo_core extracted | met |
| overlap of adjacent codes (extracted core) | at least 10 MHz | 29.4 MHz | 23.1 MHz | 18.2 MHz | 41.4 MHz | 35.2 MHz | schematic, ilo_core extracted | met |
| oscillator start-up (extracted core) | at most 200 ns | 118.4 ns | 133.6 ns | 179.9 ns | 86.9 ns | 108.9 ns | schematic, ilo_core extracted | met |
| LNA feedback phase margin, worst loop, each input returned to ground through 50 ohm and 100 pF in series (a floating balun secondary leaves the common-mode loop less margin; that case was not run) | at least 45 deg | 146.7 deg | 136.9 deg | 148.2 deg | 144.4 deg | 149.4 deg | schematic, ilo_core extracted | met |
| lock time from reset, 1.50 to 1.70 GHz, band search included | at most 4 us | 2.89 us | 3.05 us | 3.12 us | 2.13 us | 3.84 us | model | met |
| phase margin of the phase-alignment loop in lock | at least 45 deg | 115.4 deg | 80.4 deg | 116.8 deg | 109.8 deg | 107.0 deg | model | met |
| model against transistors, suppression | at most 3 dB | 1.7 dB | 2.3 dB | 3.5 dB | 1.3 dB | 0.1 dB | model and schematic, ilo_core extracted | unmet at ss_hot |
| suppression at typical (stretch) | at least 20 dB | 32.2 dB | | | | | model | met |
| least suppression over -40 to -30 dBm at one trim code (stretch) | at least 12 dB | 4.7 dB | 5.5 dB | 4.6 dB | 5.5 dB | 4.1 dB | model | unmet |
| failures of the logic bench | none | 0 | | | | | RTL beside the model | met |
| outputs unknown after reset | none | 0 | | | | | RTL, Icarus | met |
| setup slack, 5% derate | at least 0 ns | 13.11 ns at slow, 14.90 ns at fast | | | | | routed logic | met |
| hold slack, 5% derate | at least 0 ns | 0.419 ns at slow, 0.158 ns at fast | | | | | routed logic | met |
| routing and design-rule violations | none | 0 | | | | | routed logic | met |
| handover suppression (own row, tt) | at least 12 dB | 29.8 dB | | | | | schematic, ilo_core extracted | met |
| other tones in the tank after handover (own row, tt) | at least 30 dB down | 72.8 dB | | | | | schematic, ilo_core extracted | met |
| lock range below, -35 dBm (own row) | at least 10 MHz | 49.5 MHz | 57.9 MHz | 50.5 MHz | 56.9 MHz | 40.0 MHz | schematic, ilo_core extracted | met |
| lock range above, -35 dBm (own row) | at least 10 MHz | 41.3 MHz | 46.3 MHz | 37.0 MHz | 47.3 MHz | 31.7 MHz | schematic, ilo_core extracted | met |
| tank to node A feedthrough (own row) | at most -40 dB | -58.9 dB | -61.7 dB | -61.5 dB | -58.0 dB | -55.4 dB | schematic (LNA and ilo_injection) | met |
| vtune at half the varactor's swing, from mid-window (own row) | at most 0.1 vdd | 0.018 | 0.022 | 0.023 | 0.011 | 0.013 | schematic, ilo_core extracted | met |
| least over greatest slope in the search window (own row) | at least 0.5 | 0.866 | 0.803 | 0.852 | 0.690 | 0.892 | schematic, ilo_core extracted | met |
| slope at the weaker tracking threshold over the peak (own row) | at least 0.333 | 0.534 | 0.536 | 0.607 | 0.425 | 0.552 | schematic, ilo_core extracted | met |
| tank's drift from 20 ns to 1 us after a 0.05 vdd vtune step (own row) | at most 0.3 MHz | 0.072 MHz | 0.063 MHz | 0.048 MHz | 0.091 MHz | 0.023 MHz | schematic, ilo_core extracted | met |
| main-path flatness, 1.0 to 2.0 GHz (own row) | at most 3 dB | 2.39 dB | 2.37 dB | 2.35 dB | 2.24 dB | 2.31 dB | schematic, ilo_core extracted | met |
| detector gain ratio, uncancelled to residual (own row) | at most 2 | 1.06 | 1.13 | 1.03 | 1.05 | 1.00 | schematic (detector bench) | met |
| detector acquisition error (own row) | at most 3 deg | 0.90 deg | 2.31 deg | 2.27 deg | 0.86 deg | 0.09 deg | schematic (detector bench) | met |
| detector's locked null, 1.50 to 1.70 GHz, spread (own row) | at most 3 deg | 19.2 deg | 19.5 deg | 20.6 deg | 17.3 deg | 18.0 deg | schematic (detector bench) | unmet |
| pump offset over the tracking window, lock (own row) | at most 0.35 uA | 0.082 uA | 0.124 uA | 0.084 uA | 0.075 uA | 0.028 uA | schematic (pump bench) | met |
| pump offset over the tracking window, acquisition (own row) | at most 0.35 uA | 0.149 uA | 0.208 uA | 0.151 uA | 0.138 uA | 0.062 uA | schematic (pump bench) | met |
| pump transconductance 0.1 V beyond its window (own row) | at most 10% off | 7.8% | 8.9% | 9.4% | 7.7% | 7.0% | schematic (pump bench) | met |
| pump headroom (own row, ss_cold) | at least 100 mV | | 125 mV | | | | schematic (pump bench) | met |
| loop filter zero (own row) | 1 to 3 MHz | 1.86 MHz | 1.55 MHz | 1.46 MHz | 2.43 MHz | 2.28 MHz | schematic (filter bench) | met |
| loop filter leak into vtune (own row) | at most 10 nA | 0.002 nA | 0.002 nA | 0.122 nA | 0.002 nA | 0.457 nA | schematic (filter bench) | met |
| trim range of injection_buffer (own row) | at least 9 dB | 9.10 dB | 9.07 dB | 9.10 dB | 9.24 dB | 9.29 dB | schematic (injection_buffer) | met |
| largest trim step (own row) | at most 0.6 dB | 0.655 dB | 0.651 dB | 0.675 dB | 0.673 dB | 0.663 dB | schematic (injection_buffer) | out of reach |

### Band edges

`make band-edges` runs the cancel bench with the interferer at 1.50 and 1.70 GHz at every corner, each with its own preset, trim and lock (transistors, ilo_core extracted, -35 dBm). It ran on commit c6e3cae's circuit in four batches, beside the CI run of that commit and after it (benches/band_edges.sh with CORNERS and EDGES set), and its summary lines are copied here. A rerun is the cancel bench's fall-back when the first locked run still moves; the power row, judged at tt alone, read 40.2 mW at ff_hot and 1.50 GHz.

| corner | 1.50 GHz: suppression, copy, vtune, code | 1.70 GHz: suppression, copy, vtune, code |
|---|---|---|
| tt | 28.94 dB, -1.54 deg, 0.717 V, code 9, after a rerun | 32.12 dB, -1.36 deg, 0.955 V, code 5 |
| ss_cold | 34.91 dB, -0.95 deg, 0.647 V, code 8 | 31.89 dB, -1.05 deg, 0.632 V, code 4 |
| ss_hot | 31.08 dB, -1.52 deg, 0.699 V, code 9, after a rerun | 26.67 dB, -2.42 deg, 0.678 V, code 4 |
| ff_cold | 31.96 dB, -1.24 deg, 0.855 V, code 9 | 33.96 dB, -1.04 deg, 0.842 V, code 6 |
| ff_hot | 28.70 dB, -0.35 deg, 0.706 V, code 9, after a rerun | 31.09 dB, -1.54 deg, 0.936 V, code 6, after a rerun |

Every run locked with its final vtune inside the tracking window (0.2 to 0.8 vdd). The first locked run needed its rerun at 1.50 GHz at tt, ss_hot and ff_hot and at 1.70 GHz at ff_hot, where the loop is slowest. On the circuit before the new charge pump and the varactor groups the same target refused the lock at ff_cold and 1.50 GHz, where vtune ran down to 0.099 V, and left vtune creeping at ff_hot and 1.50 GHz (design notes).

## Comparison with the published design

The published design was measured on a chip in a 0.18 um process. kaplock's figures are simulated, so the comparison below places like quantities side by side and says where the definitions differ.

| quantity | published design, measured | kaplock | note |
|---|---|---|---|
| interferer band | 1.35 to 1.56 GHz | 1.50 to 1.70 GHz | kaplock's bank and band search cover the band at every corner |
| suppression of a single tone | better than 20 dB for most frequencies at -20 to -25 dBm, 10 to 20 dB at -30 dBm, 5 to 10 dB at -15 dBm | 28.3 to 35.3 dB at -35 dBm at 1.60 GHz (transistors, every corner, and 21.0 to 36.6 dB over five mismatch samples), 26.7 to 34.9 dB at 1.50 and 1.70 GHz (make band-edges), 4.7 to 23.9 dB over -40 to -30 dBm at one trim code (model, tt) | the published chip chose its best setting at each frequency and level |
| gain | about 18 dB power gain | 20.6 to 24.7 dB voltage gain from half the source EMF at 1.3 and 1.9 GHz, loop locked, every corner | kaplock drives a 2 kohm mixer load, not 50 ohm |
| noise figure | 3.9 to 4.5 dB, aux path off, with a balun of about 1 dB | 3.20 to 5.34 dB at 1.3 GHz from .noise, aux path off, no balun, every corner | |
| cancellation time | cancellation evaluated 5.6 us into a simulation of the whole loop | at most 3.84 us from reset, band search included (model, every corner) | |
| interferer types | single tone, GSM, FM, and AM with an off-chip amplitude loop | single tone | AM cancellation needs the amplitude loop |

The published design's figures are from chapter 5 of "Interference Cancellation in Broadband Wireless Systems Utilizing Phase Aligned Injection-Locked Oscillators" (sections 5.1 to 5.3), and its simulated cancellation time from section 4.6.

## What changed from the published design

kaplock keeps the published design's principle and its loop, and changes the following.

- The coils are lumped, with Q 10 at 1.6 GHz, and stay outside the drawn core, because the PDK has no inductor model for simulation and Magic extracts no inductance.
- The coarse tuning is a 15-unit thermometer bank of switched cap_mim_m3_1, so that a band-select search can place the tank within the varactor's range at every corner.
- The varactor is an inversion-mode nfet_01v8, the device that the PDK models over corners, split into four groups whose gates are AC-coupled to the tank and biased at stepped levels, so that the tuning slope holds over the whole tracking window.
- The band is centred on 1.6 GHz with an interferer from 1.50 to 1.70 GHz, inside a 1.0 to 2.0 GHz receive band.
- The loop's detector reads node A while it acquires and the residual once locked, and the oscillator's tail ramps under the running loop, so that the hand-over from a tuned buffer to a locked oscillator is continuous.
- band_select finds the bank code from the window comparator's flags, where the published chip's measurements used the best digital tuning setting at each frequency (section 5.1).

## System model

model/kaplock.va holds the tank's complex envelope in a frame that turns at the interferer's frequency, with its centre against code and vtune at small and large swing, its loss and an amplitude-dependent negative conductance for the tuned buffer, the threshold and injection lock. It also holds the tail ramp, the feedthrough from the tank to node A, the detector's gain, static error and offset at both LO drives in both modes, the pump, the loop filter and the window comparator. It has no events, and band_select runs beside it in ngspice through d_cosim.

The model bench (benches/model.tcl) fits every parameter at its corner from runs of the blocks, with ilo_core extracted. It trims the gain code, sweeps the interferer from 1.50 to 1.70 GHz in 10 MHz steps and 2 MHz to each side of every code edge, sweeps the level, steps the interferer by 50 MHz and cycles aux_en after lock, linearises the loop in acquisition, along the ramp, at the sense step and in lock, and runs one transistor cancellation at its own codes for the agreement row. model/defaults.tcl writes the typical fit into the model's defaults, which the logic bench uses.

The model bench prints these figures besides its rows (CI run of commit 72ba825, model fitted at each corner). Crossovers and margins come from .ac runs of the model with the loop broken at the varactor's control, around operating points taken from a handover run at the trimmed codes. The ramp's worst margin is taken over five points of the tail's share around the threshold of oscillation. The pump's offset is the fitted cubic at the tracking window's thresholds, and the copy's phase is that of the transistor run and of the model at the same bank and gain codes.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| trimmed gain code, bank code at 1.60 GHz | 7, 6 | 6, 4 | 7, 4 | 7, 8 | 8, 8 |
| acquisition crossover and margin | 1.39 MHz, 116 deg | 4.80 MHz, 122 deg | 0.96 MHz, 114 deg | 2.12 MHz, 118 deg | 0.36 MHz, 96 deg |
| worst margin along the ramp | 109.5 deg | 78.2 deg | 99.9 deg | 112.0 deg | 100.0 deg |
| crossover and margin at the sense step | 4.5 MHz, 115.6 deg | 10.7 MHz, 79.1 deg | 4.1 MHz, 113.9 deg | 6.6 MHz, 110.5 deg | 1.3 MHz, 107.0 deg |
| locked crossover | 4.5 MHz | 10.5 MHz | 3.7 MHz | 6.8 MHz | 1.3 MHz |
| pump offset at 0.2 and 0.8 vdd, lock | 0.071, 0.035 uA | 0.141, 0.098 uA | 0.075, 0.046 uA | 0.068, 0.027 uA | 0.027, 0.009 uA |
| copy's phase, transistors and model | -1.20, -0.95 deg | -1.03, -0.95 deg | -0.82, -1.24 deg | -0.67, -0.38 deg | -1.23, -1.30 deg |
| suppression, transistors and model | 30.5, 32.2 dB | 32.4, 34.7 dB | 29.1, 32.7 dB | 35.5, 34.1 dB | 31.0, 30.8 dB |
| most retries after lock in the sweep | 1 | 1 | 1 | 0 | 1 |
| relock after a 50 MHz step | 1.45 us | 1.93 us | 1.74 us | 0.81 us | 2.08 us |
| relock after aux_en is cycled | 2.43 us | 1.93 us | 2.14 us | 0.83 us | 1.53 us |
| vtune at the end of acquisition | 0.897 V | 0.660 V | 0.709 V | 0.969 V | 0.968 V |

The acquisition crossover lies outside the plan's 1.5 to 3 MHz at three corners, and at ff_hot the locked crossover, 1.3 MHz, lies below the loop filter's zero, so the locked loop settles slowest there. At ss_hot the copy's amplitude differs by 0.2 dB between the transistors and the model, which misses the agreement row there.

`make model-sweep` runs the model bench with 2 MHz steps over the band and 1 dB steps of level from -45 to -25 dBm. It has not run on the present circuit. Its run at tt, on the circuit of commit 45ebb1b, with the single varactor, swept 129 interferer frequencies. All but one locked within 3.98 us. At 1.572 GHz the search left code 8, vtune crept in lock from 1.25 to 1.44 V over 3.4 us where the varactor is flat, the flag at the top of the tracking window cost a retry, and suppression had not settled within 1 dB after 5.9 us, so this sweep's lock time is a failure at that frequency. Retries occurred from 1.572 to 1.587 GHz and from 1.687 to 1.700 GHz. Over the level range, suppression at the trim code of -35 dBm was 12 dB or more only from -37 to -32 dBm, fell to 4.8 dB at -40 dBm and 6.2 dB at -25 dBm, and was negative at -43 dBm and below, where the copy exceeds the interferer.

## Figures

![Main-path gain over the band at every corner](plots/gain.png)

![Tuning range of each code at tt](plots/tuning.png)

![Suppression and lock time over the band, model at tt](plots/suppression.png)

![Suppression over the interferer level, model at tt](plots/level.png)

![Band search and lock from reset, model at tt](plots/lock.png)

![Output spectrum at tt](plots/spectrum.png)

![Layout of ilo_core](plots/ilo_core_layout.png)

`make plots` draws all but the layout picture (doc/plots/plots.tcl with gnuplot) from the outputs of the sign-off run that the results name: the band bench at every corner, the tune and cancel benches at tt with ilo_core extracted, and the model bench at tt. `make layout-plot` draws the layout picture (doc/plots/layout.py) from the GDS that layout/ilo_core.tcl writes. The bank's 15 units of each side stand in a row along the top with a dummy at each end, mirrored about the centre. Below them lie the pair, the varactor row, whose groups each share the centre as centroid, the bias ladder and its replicas at the sides, and at the bottom the 72 coupling MIM units of 30 um, nine for each varactor gate, which take most of the core's 0.157 mm2.

## Open items

signoff/pending lists what is not met, with causes: the trim step (0.65 to 0.68 dB against 0.6 dB, out of reach with its records), the model's agreement with the transistors at ss_hot (3.5 dB, from the copy's amplitude), the detector's locked null over the band (17.3 to 20.6 degrees, one attempt recorded), the shift of vtune from acquisition to lock, the acquisition crossover and the dwells at ff_hot, the first lock that still needs its rerun at ff_hot and at one mismatch sample, the copy's static error of about a degree in lock, the 2 MHz lock-time sweep not yet rerun, the missing lock detector, the detector's acquisition error at three crossed corners, and one handover at ff_hot. doc/design_notes.md keeps each failure met while designing, with its cause and fix.
