# kaplock

kaplock is a SKY130 analog hard macro for wideband receivers. It amplifies a 1.0 to 2.0 GHz band and removes one strong narrowband interferer from it before the mixer, by phase-aligned injection-locked-oscillator feed-forward cancellation. An NMOS cross-coupled LC oscillator locks to the interferer, an injection buffer feeds an inverted copy of the tank into the LNA's summing node, and a phase-alignment loop tunes the oscillator so that the copy arrives in phase with the interferer. The technique follows the published 0.18 um design ("Interference Cancellation in Broadband Wireless Systems Utilizing Phase Aligned Injection-Locked Oscillators"), with lumped coils of Q 10 outside the core, a switched MIM bank, an inversion-mode nfet_01v8 varactor and a band centred on 1.6 GHz. doc/datasheet.md describes the design and what changed.

```
              +-----------+  node A  +---------+        summing load (coils)
 rf_inp/n --->| lna_input |----+---->| lna_sum |-------------+----------------> out_p/n
              +-----------+    |     +---------+             ^          |
                               |   +---------------+         |          | residual
                               +-->| ilo_injection |         |          v
                               |   +-------+-------+   +-----+------------+   sense
                               |           | tank      | injection_buffer |<-- gain[3:0]
                               |   +-------v-------+   +-----^------------+
                               |   |   ilo_core    |---------+
                               |   | bank, varactor|<-- bank[14:0], osc_en
                               |   +-------+-------+
                               |           | tank           +----------------+
                               +-----------|--------------->| phase_detector |<-- residual
                                           +--------------->| (limiter, R-C) |
                                                            +-------+--------+
                       flag_hi, flag_lo  +-------------------+      | detp/detn
                      <------------------| window_comparator |  +---v---------+
                                         +---------^---------+  | charge_pump |
                                                   |            +---+---------+
                                  vtune <----------+---- loop_filter <--+
```

## Results

RESULTS_TABLE

Figures come from `signoff run signoff/kaplock.toml` as run by the test command on the schematic with lumped coils. No block is drawn yet, so no figure is from an extracted layout. signoff/pending lists every row that is not met and every part that is not built.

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
