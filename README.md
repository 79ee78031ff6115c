# kaplock

kaplock is a SKY130 analog hard macro for wideband receivers. It amplifies a 1.0 to 2.0 GHz band and removes one strong narrowband interferer from it before the mixer, by phase-aligned injection-locked-oscillator feed-forward cancellation. An NMOS cross-coupled LC oscillator locks to the interferer, an injection buffer feeds an inverted copy of the tank into the LNA's summing node, and a phase-alignment loop tunes the oscillator so that the copy arrives in phase with the interferer. The technique follows the published 0.18 um design ("Interference Cancellation in Broadband Wireless Systems Utilizing Phase Aligned Injection-Locked Oscillators"), with lumped coils of Q 10 outside the core, a switched MIM bank, an AC-coupled inversion-mode nfet_01v8 varactor and a band centred on 1.6 GHz. The oscillator core, ilo_core, is drawn in Magic from the kit's device generators and simulated as extracted. A synthesisable band-select search (band_select) finds the bank code from the window comparator's flags and hands over to the loop, and a Verilog-A system model, fitted at each corner from block runs, shows lock time over the whole band. doc/datasheet.md is the user guide.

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

All figures below come from one run, `signoff run` on both configurations inside `.ci/run` on a clean clone of commit 93c7ff4 (2026-12-20, empty HOME, `87 passed, 0 failed`). In the benches of the whole macro, ilo_core is simulated as extracted from its drawn layout (parasitic capacitance, parallel fingers merged) and every other block is on its schematic with estimated wire loads, so signoff prints these rows as met "on the schematic". The block benches (feedthrough, detector, trim) hold no oscillator core and are schematic only. The model rows come from the system model, fitted at each corner from block runs of the same netlists, and the agreement row sets it against one transistor cancellation at the model's own codes. The logic rows come from the RTL beside the model, and the flow rows from the routed logic at the kit's slow and fast Liberty. The source column says which. The mismatch run has five fixed-seed samples at tt.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|---|---|
| suppression, -35 dBm at 1.60 GHz, at the trim code | at least 12 dB | 30.7 dB (code 7) | 32.4 dB (code 6) | 27.8 dB (code 7) | 33.4 dB (code 7) | 25.2 dB (code 8) | schematic, ilo_core extracted | met |
| suppression, mismatch samples 1 to 5 at tt | at least 12 dB | 38.9, 25.1, 27.2, 27.8, 27.3 dB (codes 7, 8, 8, 5, 6) | | | | | schematic, ilo_core extracted | met |
| gain at 1.3 GHz, loop locked | at least 10 dB | 23.2 dB | 24.7 dB | 22.9 dB | 23.6 dB | 20.9 dB | schematic, ilo_core extracted | met |
| gain at 1.9 GHz, loop locked | at least 10 dB | 22.7 dB | 23.9 dB | 22.0 dB | 23.2 dB | 20.6 dB | schematic, ilo_core extracted | met |
| noise figure at 1.3 GHz | at most 7 dB | 4.12 dB | 3.27 dB | 5.11 dB | 3.20 dB | 5.34 dB | schematic, ilo_core extracted | met |
| power, locked and cancelling | at most 40 mW (tt) | 31.9 mW | | | | | schematic, ilo_core extracted | met |
| lowest tuning frequency (extracted core) | at most 1.45 GHz | 1.363 GHz | 1.307 GHz | 1.308 GHz | 1.422 GHz | 1.421 GHz | schematic, ilo_core extracted | met |
| highest tuning frequency (extracted core) | at least 1.75 GHz | 1.844 GHz | 1.804 GHz | 1.795 GHz | 1.895 GHz | 1.880 GHz | schematic, ilo_core extracted | met |
| overlap of adjacent codes (extracted core) | at least 10 MHz | 29.2 MHz | 25.8 MHz | 20.1 MHz | 37.8 MHz | 32.3 MHz | schematic, ilo_core extracted | met |
| oscillator start-up (extracted core) | at most 200 ns | 118.4 ns | 133.2 ns | 179.4 ns | 87.6 ns | 108.6 ns | schematic, ilo_core extracted | met |
| LNA feedback phase margin, worst loop | at least 45 deg | 146.7 deg | 136.9 deg | 148.2 deg | 144.4 deg | 149.4 deg | schematic, ilo_core extracted | met |
| lock time from reset, 1.50 to 1.70 GHz, band search included | at most 4 us | 3.98 us | 3.19 us | 3.86 us | 3.95 us | 3.57 us | model | met |
| phase margin of the phase-alignment loop in lock | at least 45 deg | 92.8 deg | 49.0 deg | 103.8 deg | 72.4 deg | 107.6 deg | model | met |
| model against transistors, suppression | at most 3 dB | 7.5 dB | 9.4 dB | 12.7 dB | 0.9 dB | 5.3 dB | model and schematic, ilo_core extracted | unmet |
| suppression at typical (stretch) | at least 20 dB | 36.8 dB | | | | | model | met |
| least suppression over -40 to -30 dBm at one trim code (stretch) | at least 12 dB | 4.8 dB | 5.0 dB | 4.4 dB | 5.8 dB | 4.2 dB | model | unmet |
| failures of the logic bench | none | 0 | | | | | RTL beside the model | met |
| outputs unknown after reset | none | 0 | | | | | RTL, Icarus | met |
| setup slack, 5% derate | at least 0 ns | 13.11 ns at slow, 14.90 ns at fast | | | | | routed logic | met |
| hold slack, 5% derate | at least 0 ns | 0.419 ns at slow, 0.158 ns at fast | | | | | routed logic | met |
| routing and design-rule violations | none | 0 | | | | | routed logic | met |
| handover suppression (own row, tt) | at least 12 dB | 30.1 dB | | | | | schematic, ilo_core extracted | met |
| other tones in the tank after handover (own row, tt) | at least 30 dB down | 81.5 dB | | | | | schematic, ilo_core extracted | met |
| lock range below, -35 dBm (own row) | at least 10 MHz | 50.7 MHz | 59.7 MHz | 51.6 MHz | 57.2 MHz | 40.4 MHz | schematic, ilo_core extracted | met |
| lock range above, -35 dBm (own row) | at least 10 MHz | 40.1 MHz | 43.7 MHz | 35.9 MHz | 46.1 MHz | 30.5 MHz | schematic, ilo_core extracted | met |
| tank to node A feedthrough (own row) | at most -40 dB | -58.9 dB | -61.7 dB | -61.5 dB | -58.0 dB | -55.4 dB | schematic (LNA and ilo_injection) | met |
| varactor's steepest slope from mid-window (own row) | at most 0.1 vdd | 0.018 | 0.007 | 0.010 | 0.024 | 0.026 | schematic, ilo_core extracted | met |
| main-path flatness, 1.0 to 2.0 GHz (own row) | at most 3 dB | 2.39 dB | 2.37 dB | 2.35 dB | 2.24 dB | 2.31 dB | schematic, ilo_core extracted | met |
| detector gain ratio, uncancelled to residual (own row) | at most 2 | 1.06 | 1.13 | 1.03 | 1.05 | 1.00 | schematic (detector bench) | met |
| detector acquisition error (own row) | at most 3 deg | 0.91 deg | 2.31 deg | 2.28 deg | 0.86 deg | 0.09 deg | schematic (detector bench) | met |
| trim range of injection_buffer (own row) | at least 9 dB | 9.10 dB | 9.07 dB | 9.10 dB | 9.24 dB | 9.29 dB | schematic (injection_buffer) | met |
| largest trim step (own row) | at most 0.6 dB | 0.655 dB | 0.651 dB | 0.675 dB | 0.673 dB | 0.663 dB | schematic (injection_buffer) | out of reach |

The drawn core alone (`signoff run signoff/ilo_core.toml`, same CI run) ends SIGNOFF PASS: zero DRC errors in KLayout's deck and Magic's full rules, an LVS match, and its core bench at 1.854 GHz or more at every corner against 1.75 GHz. The planted faults were caught: the LNA's load (noise figure), the drawn core (LVS), band_select's retry (logic bench) and the loop filter's zero resistor (the model's loop phase margin). The tune bench also prints the shift from acquisition to lock, -5.7 to -13.4 MHz, and the cancel bench the copy's phase against the main path at the chosen code, -1.4 to +2.8 degrees over the corners and samples. No cancel run needed its rerun from where the first locked run ended. The start-up figures move by up to 2 ns from one run to the next (133.2 and 179.4 ns at ss_cold and ss_hot here, 134.0 and 177.8 ns in the CI run of 45ebb1b), because each starts from a small kick, and every other figure repeated exactly in both runs. The verdict of the macro's run is SIGNOFF OPEN: every open item is listed with its reason in signoff/pending, which the test command prints. The trim step is unmet at every corner and stands out of reach with four recorded attempts in doc/records. The model's agreement with the transistors is unmet at four corners. The stretch rows are printed and gate nothing: suppression at typical is met, and the level range is not, as the design review predicted.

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

Both commands first draw ilo_core with Magic (`make layout`), which you can also run alone, and `make layout-plot` draws its picture. `make model` compiles the system model with OpenVAF and `make rtl` compiles band_select and its reset test with Icarus. Other targets: `make bench BENCH=tune CORNER=ss_hot` runs one bench at one corner, `make model-sweep` runs the model bench with a finer sweep of frequency and level, `make model-defaults` writes the typical fit into the model's defaults, `make flow` runs band_select through the stock flow, `make time-cancel` times one cancel run at ss_hot, `make handover-corners` runs the handover at ss_cold, ss_hot and ff_hot with the interferer at 1.50 and 1.70 GHz, `make crossed` runs each block's shortest bench at the crossed corners, and `make plots` draws the datasheet's plots from the last sign-off run (gnuplot).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, spice/coil.spice for the lumped coil and spice/kaplock.spice for the top level |
| benches/ | ngspice decks (noise, band, stability, trim, feedthrough, detector, core), Tcl benches (cancel, tune, handover, model) with the model's fits and runs, and the crossed-corner script |
| meas/ | Tcl measurements: raw-file reader, ngspice log check, one-bin DFT, lock check, resonance and tuning slope, tuning and trim figures, and the model's fitting arithmetic |
| model/ | the Verilog-A system model and the script that writes its defaults |
| rtl/ | band_select, the band-select logic |
| tb/ | band_select's reset test, its d_cosim wrapper and the logic bench |
| flow/ | the flow script of band_select through the stock OpenROAD flow on sky130hd |
| layout/ | the Magic script that draws ilo_core, and its extraction for simulation |
| signoff/ | the configurations of the macro and of the drawn core, the locked limits and the list of open items |
| tests/ | measurement, fit and flow report tests with their shared harness, their cases and the planted faults |
| doc/ | datasheet, design review table, design notes, the records of attempts on an unmet row, and plots |
