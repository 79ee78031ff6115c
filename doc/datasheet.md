# kaplock datasheet

## Operation

kaplock takes a 1.0 to 2.0 GHz signal from a 100 ohm differential source and delivers it to a passive mixer at out_p and out_n, with one strong narrowband interferer removed. The main path is two pseudo-differential stages with staggered peaks. lna_input is a resistive shunt-feedback stage that matches the input and drives node A, where a 52 nH lumped coil across the two sides and 270 fF of MIM a side peak it near 1.25 GHz. lna_sum is a cascoded transconductor into the summing load, two lumped coils of 25 nH from vdd to the outputs damped by a 530 ohm shunt resistor, which peak near 1.83 GHz. Together they keep the main path flat within 3 dB from 1.0 to 2.0 GHz.

Node A also drives ilo_injection, a cascoded transconductor of 21.8 mS per side into the tank of ilo_core. The tank is two lumped coils of 2 nH (Q 10 at 1.6 GHz) from vdd, a 15-unit thermometer bank of cap_mim_m3_1 with NMOS switches, and inversion-mode nfet_01v8 varactors on vtune. The varactor gates are AC-coupled to the tank through MIMs and biased at half the supply plus the Vgs of a replica, so that the varactor's steepest slope sits mid-window at every supply. The cross-coupled NMOS pair oscillates from a 2 mA tail that ramps up with osc_en. The oscillator locks to the interferer, which it amplifies far more than a desired signal 300 MHz away. injection_buffer turns the tank voltage into a current of opposite sign at the summing load, so the interferer cancels there. Its gain is set by gain[3:0] through a ratio mirror whose current follows (18.25 + code)/(25 - code), which gives 9 dB of range in steps of 0.58 to 0.68 dB.

The copy must arrive with the interferer's amplitude and phase. The amplitude is set by the trim code. The phase is set by the phase-alignment loop. phase_detector multiplies its signal input with the tank voltage shifted by 90 degrees. Its signal input is node A while sense is low (acquisition) and the summing output while sense is high (locked), where its locked input network adds the phase of the copy path from tank to output. charge_pump turns the detector's output into a current, whose transconductance falls as the oscillator's tail ramps up, and loop_filter integrates it onto vtune through a series R-C with a small shunt capacitor. preset holds vtune at vdd/2. window_comparator flags vtune outside a search window (0.30 vdd to 0.70 vdd) while sense is low and outside a tracking window (0.20 vdd to 0.80 vdd) while sense is high. aux_en low turns the injection path off and gates osc_en inside the macro.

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
| rf_inp, rf_inn | in | RF input, 100 ohm differential through an off-chip balun |
| out_p, out_n | out | summing output to the mixer (2 kohm differential, 250 fF each side) |
| vdd, vss | supply | 1.62 to 1.98 V |
| ibias | in | 50 uA reference current from the bench, sunk into the macro |
| aux_en | in | enables the injection path |
| osc_en, sense | in | operating mode |
| gain0 to gain3 | in | injection buffer trim, binary |
| bank0 to bank14 | in | thermometer code of the capacitor bank, high adds a unit |
| preset | in | holds vtune at vdd/2 |
| vtune | inout | tuning node, for a preset and for observation |
| flag_hi, flag_lo | out | vtune above or below the active window |

## Blocks

| block | current at 1.8 V, tt | what sets it |
|---|---|---|
| lna_input | 5.4 mA | input match, 16 dB to node A, noise figure |
| lna_sum | 3.1 mA | 1.55 mA a side into the summing load |
| ilo_core | 2.0 mA tail | start-up at the highest code, swing about 0.25 V each side |
| ilo_injection | 3.6 mA | lock range at -35 dBm |
| injection_buffer | 0.3 to 1.1 mA with the code | copy equal to the main path's interferer current |
| phase_detector | 1.7 mA | two CML chains, limiter on the LO, Gilbert quad |
| charge_pump, window_comparator, bias | 0.7 mA | 50 uA references |

## What changed from the published design

The published design was built in a 0.18 um process with on-chip spirals. kaplock keeps its principle and its loop and changes the following.

- The coils are lumped, with Q 10 at 1.6 GHz, and stay outside the drawn core, because the PDK has no inductor model for simulation and Magic extracts no inductance.
- The coarse tuning is a 15-unit thermometer bank of switched cap_mim_m3_1, so that a band-select search can place the tank within the varactor's range at every corner.
- The varactor is an inversion-mode nfet_01v8, the device that the PDK models over corners, with its gate AC-coupled to the tank and biased from a replica.
- The band is centred on 1.6 GHz with an interferer from 1.50 to 1.70 GHz, inside a 1.0 to 2.0 GHz receive band.
- The loop's detector reads node A while it acquires and the residual once locked, and the oscillator's tail ramps under the running loop, so that the hand-over from a tuned buffer to a locked oscillator is continuous.

## Figures

![Output spectrum at tt](plots/spectrum.png)

![Tuning range of each code at tt](plots/tuning.png)

![Layout of ilo_core](plots/ilo_core_layout.png)

The first two plots are drawn by `make plots` (doc/plots/plots.tcl with gnuplot) from the raw files of the cancel and tune benches at tt in the sign-off run that the README's table names, with ilo_core extracted and the other blocks on the schematic. The layout picture is drawn by `make layout-plot` (doc/plots/layout.py) from the GDS that layout/ilo_core.tcl writes. The bank's 15 units of each side stand in a row along the top with a dummy at each end, mirrored about the centre, with the coupling MIMs, the pair and the varactors in the middle and the ramp and bias at the sides.

The signed-off rows and their figures at every corner are in the results table of the README, from one whole sign-off run, with ilo_core extracted and the other blocks on the schematic. The figures below come from the benches named beside them at tt, on the schematic, unless they say otherwise.

| block | figure | value |
|---|---|---|
| lna_input | gain from half the source EMF to node A at 1.6 GHz | 17.0 dB (band bench) |
| lna_input, lna_sum | peaks of the two stages | 1.23 and 1.83 GHz (band bench) |
| lna_input | worst input match from 1 to 2 GHz | -10.5 dB or better at every corner (band bench) |
| ilo_injection | transconductance per side | 21.8 mS at 1.82 mA (block runs while designing, not kept) |
| ilo_core | drawn area, extracted wiring capacitance | 43,680 um2, about 2.5 pF over all nets (`signoff run signoff/ilo_core.toml`) |
| ilo_core | core with its coils at code 0, vtune 0.7 vdd | 1.854 GHz or more at every corner, extracted (core bench) |
| injection_buffer | trim range and largest step | 9.07 to 9.29 dB, 0.65 to 0.68 dB over the corners (trim bench) |
| phase_detector | gain per radian, uncancelled and trimmed residual | 297 and 315 mV/rad (detector bench) |
| phase_detector | acquisition error, static plus offset | 0.9 degrees, at most 2.3 at any corner (detector bench) |
| charge_pump | current per radian of tank phase, acquisition and locked | about 122 and 36 uA/rad (detector bench) |
| loop_filter | C1, R1, C2 | 20 pF, 4.0 kohm, 2 pF (sizes of the schematic) |
| window_comparator | thresholds at every corner | within 1.2 mV of 0.2, 0.3, 0.7 and 0.8 vdd (block runs while designing, not kept) |

The trim step misses its 0.6 dB at every corner, and signoff/pending keeps it with its records. The design notes list what else is open, with causes.
