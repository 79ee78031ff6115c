# kaplock

kaplock is a SKY130 analog hard macro for wideband receivers. It amplifies a 1.0 to 2.0 GHz band and removes one strong narrowband interferer from it before the mixer, by phase-aligned injection-locked-oscillator feed-forward cancellation. An NMOS cross-coupled LC oscillator locks to the interferer, an injection buffer feeds an inverted copy of the tank into the LNA's summing node, and a phase-alignment loop tunes the oscillator so that the copy arrives in phase with the interferer. The technique follows the published 0.18 um design ("Interference Cancellation in Broadband Wireless Systems Utilizing Phase Aligned Injection-Locked Oscillators"), with lumped coils of Q 10 outside the core, a switched MIM bank, an inversion-mode nfet_01v8 varactor in four AC-coupled groups whose steps spread over the tuning window, and a band centred on 1.6 GHz. The oscillator core, ilo_core, is drawn in Magic from the kit's device generators and simulated as extracted. A synthesisable band-select search (band_select) finds the bank code from the window comparator's flags and hands over to the loop, and a Verilog-A system model, fitted at each corner from block runs, shows lock time over the whole band. doc/datasheet.md is the user guide.

```
             +-----------+ node A +---------+     summing load (coils)
rf_inp/n --->| lna_input |---+--->| lna_sum |-------+---------------------> out_p/n
             +-----------+   |    +---------+       ^            |
                             |                      | copy       | residual
                             |  +---------------+   |            |
                             +->| ilo_injection |   |            |
                             |  +-------+-------+   |            |
                             |          | tank      |            |
                             |  +-------v-------+  +------------------+
                             |  |   ilo_core    |->| injection_buffer |<-- gain[3:0]
                             |  | bank, varactor|  +------------------+
                             |  +--+--------^---+
                             |     | tank   | vtune        bank[14:0], osc_en
                             |  +--v--------+---+
                             +->| phase_detector|<-- residual, selected by sense
                                +-------+-------+
                                        | detp/detn
                                +-------v-------+      +-------------------+  flag_hi, flag_lo
                                |  charge_pump  |      | window_comparator |-------------------+
                                +-------+-------+      +---------^---------+                   |
                                +-------v-------+                |                   +---------v---------+
                                |  loop_filter  |---- vtune -----+--> ilo_core       | band_select (RTL) |<-- clk, rst_n, aux_en
                                +---------------+                                    +---------+---------+
                                                  bank[14:0], preset, osc_en, sense <----------+
```

## Results

All figures below come from one run, `signoff run` on both configurations inside `.ci/run` on a clean clone of commit 72ba825 (2026-12-21, empty HOME, nothing else running, `102 passed, 0 failed`). In the benches of the whole macro, ilo_core is simulated as extracted from its drawn layout (parasitic capacitance, parallel fingers merged) and every other block is on its schematic with estimated wire loads, so signoff prints these rows as met "on the schematic". The block benches (feedthrough, detector, trim, pump, filter) hold no oscillator core and are schematic only. The model rows come from the system model, fitted at each corner from block runs of the same netlists, and the agreement row sets it against one transistor cancellation at the model's own codes. The logic rows come from the RTL beside the model, and the flow rows from the routed logic at the kit's slow and fast Liberty. The source column says which. The mismatch run has five fixed-seed samples at tt.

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

The drawn core alone (`signoff run signoff/ilo_core.toml`, same CI run) ends SIGNOFF PASS: zero DRC errors in KLayout's deck and Magic's full rules, an LVS match, and its core bench at every corner; the varactor groups and their coupling MIMs bring its area to 0.157 mm2. The planted faults were caught: the LNA's load (noise figure), the drawn core (LVS), band_select's retry (logic bench) and the loop filter's zero resistor, now read by the filter bench's zero from the block alone instead of the model's loop phase margin at five corners. The run took 38.7 minutes of wall time and 247 CPU-minutes on 8 cores with nothing else running; the tune bench (12.9 to 14.3 minutes a corner, summed from its ngspice runs' logged times), the cancel bench (5.6 to 10.0 an instance) and the handover (9.5) take most of it. The CI run of c6e3cae, on the same circuit with two cancel runs of make band-edges beside it, took 113.5 minutes. Every figure of that run repeated here except the oscillator's start-up and step creep, which move with the order in which Magic writes the extracted core (signoff/pending, extraction_order). The tune bench also prints the shift from acquisition to lock, -6.8 to -13.7 MHz, and the cancel bench the copy's phase against the main path at the chosen code, -1.52 to -0.69 degrees over the corners and -2.63 to +5.04 degrees over the samples. The first locked run needed its rerun at ff_hot and at sample 2, where vtune still moved more than 2 mV over its window 400 ns after the preset. The verdict of the macro's run is SIGNOFF OPEN: every open item is listed with its reason in signoff/pending, which the test command prints. The trim step is unmet at every corner and stands out of reach with four recorded attempts in doc/records. The model's agreement with the transistors is unmet at ss_hot, from a 0.2 dB difference in the copy's amplitude. The detector's locked null spread is unmet, with one attempt recorded that is not yet in the netlist. The stretch rows are printed and gate nothing: suppression at typical is met, and the level range is not, as the design review predicted.

## Set-up

You need the tools that this machine provides: ngspice 45 with its Icarus bridge for d_cosim, Icarus Verilog, OpenVAF, Magic, KLayout, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, the SKY130 PDK under `PDK_ROOT`, tclsh, make, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from signoff is a sign-off. `SIGNOFF OPEN` means that every failing item is on signoff/pending.

Run the cancellation at the typical corner and print its figures:

```
make cancel
```

Run the measurement tests, build the model and the RTL, and then run `signoff run` on every configuration in signoff/, which ends with a line `N passed, N failed`:

```
make test
```

Both commands first draw ilo_core with Magic (`make layout`), which you can also run alone, and `make layout-plot` draws its picture. `make model` compiles the system model with OpenVAF and `make rtl` compiles band_select and its reset test with Icarus. Other targets: `make bench BENCH=tune CORNER=ss_hot` runs one bench at one corner, `make model-sweep` runs the model bench with a finer sweep of frequency and level, `make model-defaults` writes the typical fit into the model's defaults, `make flow` runs band_select through the stock flow, `make time-cancel` times one cancel run at ss_hot, `make handover-corners` runs the handover at ss_cold, ss_hot and ff_hot with the interferer at 1.50 and 1.70 GHz, `make band-edges` runs the cancellation with the interferer at 1.50 and 1.70 GHz at every corner, `make crossed` runs each block's shortest bench at the crossed corners, and `make plots` draws the datasheet's plots from the last sign-off run (gnuplot).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, spice/coil.spice for the lumped coil and spice/kaplock.spice for the top level |
| benches/ | ngspice decks (noise, band, stability, trim, feedthrough, detector, core), Tcl benches (cancel, tune, handover, pump, filter, model) with the model's fits and runs, and the crossed-corner and band-edge scripts |
| meas/ | Tcl measurements: raw-file reader, ngspice log check, one-bin DFT, lock check, resonance and tuning slope, tuning and trim figures, and the model's fitting arithmetic |
| model/ | the Verilog-A system model and the script that writes its defaults |
| rtl/ | band_select, the band-select logic |
| tb/ | band_select's reset test, its d_cosim wrapper and the logic bench |
| flow/ | the flow script of band_select through the stock OpenROAD flow on sky130hd |
| layout/ | the Magic script that draws ilo_core, and its extraction for simulation |
| signoff/ | the configurations of the macro and of the drawn core, the locked limits and the list of open items |
| tests/ | measurement, fit and flow report tests with their shared harness, their cases and the planted faults |
| doc/ | datasheet, design review table, design notes, the records of attempts on an unmet row, and plots |
