# Null spread, attempt 1: switched CML delay line in the locked LO

In lock the copy reaches the summing output through injection_buffer and the summing load, which turn it by 14.6 to 17.5 degrees more at 1.70 GHz than at 1.50 GHz, while the detector's LO came from the tank through one C-R and the limiter. The locked null therefore followed the copy's phase and moved 17.3 to 20.6 degrees over the band (detector bench, schematic, every corner). The LO path needs about 250 ps more group delay than the locked signal path, and one RC pole gives at most about 50 ps at 1.6 GHz.

In this attempt phase_detector takes its locked LO from a delay line of six CML stages (50 uA each, 9.8 kohm loads, switched on by sense together with en), fed from the tank through a C-R section and with a second C-R section between stages 3 and 4. The two C-R sections lead by about 75 degrees each with little delay, which sets the locked null near zero at 1.6 GHz. The limiter's first stage has a second pair, crossed and selected by sense like the signal stage's two pairs, that takes the line's output in lock. The acquisition LO keeps its own C-R and pair, so acquisition still matches the node A signal path. The idle locked pair loads the limiter's first stage, so the MOS capacitors on the signal's first stage went from 3.2 to 9 fF (l = 0.37 to 1.06 um) to keep the two chains alike. The stages switch, so their delay follows their loads rather than the LO's amplitude, and their poly loads and gate capacitance lag most at the slow and hot corners, as the copy path does.

The detector bench gave (schematic, runs `det_<corner>_a1`):

| corner | locked null at 1.50 / 1.60 / 1.70 GHz | null spread | gain ratio | acquisition error |
|---|---|---|---|---|
| tt | 0.81 / 1.34 / 1.83 deg | 1.03 deg | 1.06 | 0.61 deg |
| ss_cold | 1.35 / 1.64 / 1.92 deg | 0.56 deg | 1.13 | 1.71 deg |
| ss_hot | 17.76 / 18.16 / 18.47 deg | 0.71 deg | 1.01 | 2.76 deg |
| ff_cold | -17.63 / -17.19 / -16.72 deg | 0.92 deg | 1.05 | 1.58 deg |
| ff_hot | -2.38 / -1.22 / -0.20 deg | 2.19 deg | 1.02 | 0.69 deg |

Before the change the same bench gave (schematic, runs `det_<corner>_base`) a spread of 19.20, 19.49, 20.59, 17.28 and 18.03 degrees and a locked null at 1.60 GHz of 1.93, -5.61, -12.18, 15.90 and 10.06 degrees (tt, ss_cold, ss_hot, ff_cold, ff_hot).

The null spread row holds at every corner, with the gain ratio and the acquisition error rows. The line's delay moves more over the corners than the copy path's phase does, so the locked null at 1.60 GHz now lies between -17.2 and +18.2 degrees over the corners instead of -12.2 and +15.9. It stays inside each corner's former spread, and the largest null anywhere in the band falls at every corner (from 24.7 to 17.6 degrees at ff_cold, from 22.3 to 18.5 degrees at ss_hot). The acquisition error at ss_hot rose from 2.28 to 2.76 degrees. The gain per radian fell by 3 to 8% in acquisition (most at ff_hot, 89.8 to 82.6 mV/rad) and by 2 to 4% in lock, probably from the idle locked pair's load on the limiter's first stage. The sense step at ff_hot rose from 1.56 to 1.65.

The detector bench took 12.6 (tt), 15.0 (ss_cold), 14.7 (ss_hot), 15.8 (ff_cold) and 15.2 (ff_hot) CPU-minutes, the user time of each run with two runs at a time beside other work, against 7.0, 5.3, 5.0, 7.8 and 7.8 CPU-minutes for the same bench before the change. The line's switching edges shorten the time step of every locked run, and the bench aimed its band-edge runs at the 1.60 GHz null turned by the copy path's change of phase, which now lies 8 to 9.5 degrees from the flat null, so each band edge was run twice. The bench now aims them at the 1.60 GHz null itself. It then took 10.3 CPU-minutes at tt and 11.9 at ff_hot and gave the same figures within 0.002 degrees (schematic, runs `det_tt_a1b` and `det_ff_hot_a1b`).

In lock the detector draws 2.01 mA, 0.33 mA more than before the change, and in acquisition 1.66 mA, 0.02 mA less (tt, a transient of the detector alone with the tank driven at 0.27 V a side, schematic). The first C-R loads each tank side with about 13 fF in both modes, about 0.26% of the tank's 4.9 pF a side, which lowers every code's frequency by about 0.13% (2 MHz at 1.6 GHz). The tune bench was not run with this change.

The cancel bench with ilo_core on its schematic locked at tt and ff_cold with this detector and gave 31.7 and 30.6 dB of suppression at code 7, a copy 1.5 and 1.4 degrees off the main path, and 32.5 and 39.5 mW (schematic, runs `cancel_tt_line` and `cancel_ff_cold_line`, 18.5 and 14.8 CPU-minutes). The other corners and the extracted core were not run.

The attempt meets the row at every corner on the detector bench. It is not in the macro's netlist yet: it doubled the detector bench's CPU time, which CI's time budget has not been counted against, its locked null at 1.60 GHz moves more over the corners than before, and the cancel bench with the extracted core, the model, tune and handover benches have not run with it. The row stays open until they have.
