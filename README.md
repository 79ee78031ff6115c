# kaplock

kaplock is a SKY130 analog hard macro for wideband receivers. It amplifies a 1.0 to 2.0 GHz band and removes one strong narrowband interferer from it before the mixer, by phase-aligned injection-locked-oscillator feed-forward cancellation. An NMOS cross-coupled LC oscillator locks to the interferer, an injection buffer feeds an inverted copy of the tank into the LNA's summing node, and a phase-alignment loop tunes the oscillator so that the copy arrives in phase with the interferer. The technique follows the published 0.18 um design ("Interference Cancellation in Broadband Wireless Systems Utilizing Phase Aligned Injection-Locked Oscillators"), with lumped coils of Q 10 outside the core, a switched MIM bank, an AC-coupled inversion-mode nfet_01v8 varactor and a band centred on 1.6 GHz. The oscillator core, ilo_core, is drawn in Magic from the kit's device generators and simulated as extracted. doc/datasheet.md describes the design and what changed.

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

RESULTS_TABLE

## Set-up

You need the tools that this machine provides: ngspice 45, Magic, the SKY130 PDK under `PDK_ROOT`, tclsh, make, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from signoff is a sign-off. `SIGNOFF OPEN` means that every failing item is on signoff/pending.

Run the cancellation at the typical corner and print its figures:

```
make cancel
```

Run the measurement tests and then `signoff run` on every configuration in signoff/, which ends with a line `N passed, N failed`:

```
make test
```

Both commands first draw ilo_core with Magic (`make layout`), which you can also run alone, and `make layout-plot` draws its picture. Other targets: `make bench BENCH=tune CORNER=ss_hot` runs one bench at one corner, `make time-cancel` times one cancel run at ss_hot, `make handover-corners` runs the handover at ss_cold, ss_hot and ff_hot with the interferer at 1.50 and 1.70 GHz, and `make crossed` runs each block's shortest bench at the crossed corners.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a file, spice/coil.spice for the lumped coil and spice/kaplock.spice for the top level |
| benches/ | ngspice decks (noise, band, stability, trim, feedthrough, detector, core) and Tcl benches (cancel, tune, handover), and the crossed-corner script |
| meas/ | Tcl measurements: raw-file reader, ngspice log check, one-bin DFT, lock check, resonance and tuning slope, tuning and trim figures |
| layout/ | the Magic script that draws ilo_core, and its extraction for simulation |
| signoff/ | the configurations of the macro and of the drawn core, the locked limits and the list of open items |
| tests/ | measurement tests, their cases and the planted faults |
| doc/ | datasheet, design review table, design notes, the records of attempts on an unmet row, and plots |
