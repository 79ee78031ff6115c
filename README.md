# kaplock

kaplock is a SKY130 analog hard macro for wideband receivers. It amplifies a 1.0 to 2.0 GHz band and removes one strong narrowband interferer from it before the mixer, by phase-aligned injection-locked-oscillator feed-forward cancellation. An NMOS cross-coupled LC oscillator locks to the interferer, an injection buffer feeds an inverted copy of the tank into the LNA's summing node, and a phase-alignment loop tunes the oscillator so that the copy arrives in phase with the interferer. The technique follows the published 0.18 um design ("Interference Cancellation in Broadband Wireless Systems Utilizing Phase Aligned Injection-Locked Oscillators"), with lumped coils of Q 10 outside the core, a switched MIM bank, an inversion-mode nfet_01v8 varactor and a band centred on 1.6 GHz. doc/datasheet.md describes the design and what changed.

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
                                +-------v-------+      +-------------------+
                                |  charge_pump  |      | window_comparator |--> flag_hi, flag_lo
                                +-------+-------+      +---------^---------+
                                +-------v-------+                |
                                |  loop_filter  |---- vtune -----+--> ilo_core, vtune pin
                                +---------------+
```

## Results

All figures below come from one run, `signoff run signoff/kaplock.toml` inside `.ci/run` on a clean clone (the CI run of commit 97a5573 on 2026-12-19, with an empty HOME), on the schematic with lumped coils and estimated wire loads. No figure is from an extracted layout and none is from the model, which is not built yet.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| suppression, -35 dBm at 1.60 GHz | at least 12 dB | 37.2 dB (trim code 10) | 35.6 dB at ss_hot; no figure at ss_cold, ff_cold, ff_hot | open |
| suppression, 5 mismatch samples at tt | at least 12 dB | | 29.4 dB (sample 1); no figure for samples 2 and 5 | open |
| gain at 1.3 GHz, loop locked | at least 10 dB | 21.6 dB | 20.8 dB at ss_hot; no figure at ss_cold, ff_cold, ff_hot | open |
| gain at 1.9 GHz, loop locked | at least 10 dB | 26.6 dB | 26.2 dB at ss_hot; no figure at ss_cold, ff_cold, ff_hot | open |
| noise figure at 1.3 GHz | at most 7 dB | 4.26 dB | 5.48 dB at ff_hot | met |
| power, locked and cancelling | at most 40 mW (tt) | 32.4 mW | | met |
| lowest tuning frequency | at most 1.45 GHz | 1.385 GHz | 1.441 GHz at ff_cold | met on the schematic |
| highest tuning frequency | at least 1.75 GHz | 1.843 GHz | 1.799 GHz at ss_hot | met on the schematic |
| overlap of adjacent codes | at least 10 MHz | 31.4 MHz | 21.7 MHz at ss_hot | met on the schematic |
| oscillator start-up | at most 200 ns | 109 ns | 164 ns at ss_hot | met on the schematic |
| LNA feedback phase margin | at least 45 deg | 139 deg | 130 deg at ss_cold | met |
| lock range below and above, -35 dBm | at least 10 MHz (own row) | 25.7 and 36.8 MHz | 22.6 MHz at ff_cold, 28.2 MHz at ff_hot | met |
| handover suppression | at least 12 dB (own row, tt) | 36.6 dB | | met |
| other tones in the tank after handover | at least 30 dB down (own row, tt) | 101.9 dB | | met |
| tank to node A feedthrough | at most -40 dB (own row) | -59.5 dB | -56.0 dB at ff_hot | met |
| trim range of injection_buffer | at least 9 dB (own row) | 8.37 dB | 8.32 dB at ss_cold | open |
| largest trim step | at most 0.6 dB (own row) | 0.62 dB | 0.64 dB at ss_hot | open |
| lock time, model agreement, loop phase margin | model rows | | | not built |
| logic bench, reset, slack, violations | logic and flow rows | | | not built |

The verdict of that run is SIGNOFF OPEN: every miss is listed with its reason in signoff/pending, which the test command prints. ilo_core is not drawn yet, so the tuning and start-up rows, which the specification judges on the extracted oscillator, are met on the schematic only.

## Set-up

You need the tools that this machine provides: ngspice 45, the SKY130 PDK under `PDK_ROOT`, tclsh, make, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from signoff is a sign-off. `SIGNOFF OPEN` means that every failing item is on signoff/pending.

Run the cancellation at the typical corner and print its figures:

```
make cancel
```

Run the measurement tests and then `signoff run` on every configuration in signoff/, which ends with a line `N passed, N failed`:

```
make test
```

Other targets: `make bench BENCH=tune CORNER=ss_hot` runs one bench at one corner, `make time-cancel` times one cancel run at ss_hot, and `make handover-corners` runs the handover at ss_cold and ff_hot.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, spice/coil.spice for the lumped coil and spice/kaplock.spice for the top level |
| benches/ | ngspice decks (noise, stability, trim) and Tcl benches (cancel, tune, handover) |
| meas/ | Tcl measurements: raw-file reader, one-bin DFT, lock check, tuning and trim figures |
| signoff/ | the configuration, the locked limits and the list of open items |
| tests/ | measurement tests, their cases and the planted faults |
| doc/ | datasheet, design review table and design notes |
