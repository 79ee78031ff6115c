Design review of the kaplock plan
=================================

The plan was reviewed before any circuit was designed, by hand calculation only. Each row gives the failing case that was shown, its severity, the fix that the design carries, and the run that covers it. Findings DR-1 to DR-11 come from the first review. Findings SR-1 and SR-2 come from a second reading of the plan. Findings FC-1 to FC-14 come from the review of the first circuit on transistors, and their runs are those of the sign-off run that the README's results table names. Findings WC-1, WC-3, WC-4 and WC-9 come from the review of the whole circuit, PR-2 from the review of the revised plan, and DS-1 from a reading of the datasheet against the benches; their runs are those of the same sign-off run (CI run of c6e3cae) unless the row names another. Status is ``done`` where the covering run exists and passes, ``open`` where it does not exist yet or misses.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 20 5

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - At tt the residual's phase (summing load, detector error) parks the tank 14 to 80 MHz from the interferer in acquisition, so a step of osc_en leaves the oscillator free-running.
     - blocks suppression and lock time
     - The detector reads node A during acquisition and the ramp and the residual only when sense is high. osc_en ramps the tail through an RC. The loop filter keeps its zero.
     - handover bench at tt (project row ``handover_suppression``)
     - done at tt (29.8 dB after the handover); the extreme corners locked in five of six cases (design notes)
   * - DR-2
     - The acquisition loop is 8 to 100 times weaker than the locked loop, so the search ends on code 8.
     - blocks lock time
     - A limiter drives the detector's LO port, and the pump's transconductance follows the ramp.
     - model bench at every corner (``crossover_*_mhz`` and ``margin_*_deg`` in acquisition, along the ramp, at the sense step and in lock)
     - done for the search: every corner locks within 4 us, and the phase margin is 78.2 degrees or more at every point. The acquisition crossover is 0.36 to 4.8 MHz against 1.5 to 3 MHz (listed in signoff/pending)
   * - DR-3
     - The lock range at -35 dBm is 2 to 5 MHz with 1 mA of injection.
     - blocks lock time and loop margin
     - ilo_injection gives 21.8 mS per side from 3.6 mA, and lna_input gives 16 dB to node A.
     - tune bench, lock range on each side at every corner (project rows ``lock_range_low`` and ``lock_range_high``)
     - done (31.7 MHz or more on each side at every corner)
   * - DR-4
     - A code step after lock breaks the lock that it corrects.
     - blocks lock time
     - Search window inside a wider tracking window, retries with preset, and no code change while osc_en is high.
     - logic bench (retry and code checks), model bench's lock-time sweep with every code edge within 2 MHz (``post_lock_retries``)
     - done: the logic bench passes, and at most one retry occurs in the sweep at any corner
   * - DR-5
     - Every exit from lock is one-way.
     - blocks the function after a loss of lock
     - aux_en gates osc_en inside the macro (enable_gate) and holds band_select in reset. Varactor gate stays within vdd + 0.45 V.
     - logic bench (aux_en cycle, flag after lock, persisting flag), model bench (``relock_step_us``, ``relock_aux_us``)
     - done: relock within 2.5 us after a 50 MHz step and after an aux_en cycle at every corner. An interferer that leaves the band still leaves locked high (listed in signoff/pending)
   * - DR-6
     - The cancel bench cannot tell an unlocked oscillator from a cancelled one.
     - blocks the suppression rows
     - Preset from free-running runs of the same netlist, a DFT window of 200 ns, and a lock check (period within 1e-4 over the window and each half, vtune still within 2 mV) before every DFT.
     - measurement tests ``lock_refuses_beat``, ``lock_refuses_offset``, ``lock_refuses_drift``, and the cancel bench at every corner
     - done
   * - DR-7
     - The model leaves out what decides acquisition.
     - false pass of lock time
     - The model holds the tank's envelope with an amplitude-dependent conductance, f0 at small and large swing and with the tail on, the detector's error and offset at both LO drives, and the ramp.
     - model bench (``acquisition_vtune_v``, ``lock_time_us``, ``suppression_error_db``), handover bench at tt
     - open: the model's locked suppression lies within 0.13 to 2.28 dB of the transistors' at four corners and 3.54 dB at ss_hot (model_agreement unmet there, listed). The model's vtune at the end of acquisition, 0.897 V at tt on bank code 6, is not yet compared with the handover bench on the same code
   * - DR-8
     - A linear 4-bit trim cannot give 0.5 dB steps over 12 dB.
     - loses margin
     - injection_buffer uses a ratio mirror whose gain follows (19 + code)/(28 - code).
     - trim bench (.ac at 16 codes, project rows ``trim_range`` and ``trim_step``), and the cancel bench's suppression at the chosen code and both neighbours
     - range met (9.07 dB or more), step out of reach (0.65 to 0.68 dB)
   * - DR-9
     - The CPU budget was miscounted.
     - loses margin against 30 minutes
     - The trim code comes from one locked run and the buffer's gains, and each bench sets its minutes.
     - CPU times from signoff's logs in the design notes, ``make time-cancel``
     - done for the trim prediction; the cancel bench now takes 19 to 33 minutes a corner or sample (summed ngspice run times, CI run of c6e3cae), with 600 ns locked runs
   * - DR-10
     - The level stretch row cannot be met at one trim code.
     - stretch only
     - None now. An amplitude loop belongs with the later envelope control.
     - model bench's level sweep (``suppression_range_db``, stretch)
     - done as a record: 4.1 to 5.5 dB at the ends of -40 to -30 dBm, unmet as the finding predicted
   * - DR-11
     - Window, detector and pump headroom at 1.62 V.
     - loses margin
     - Ratiometric thresholds, AC-coupled detector inputs, pump compliance over the tracking window.
     - comparator and pump block runs, the search thresholds seen by the tune bench at every corner
     - done (every comparator threshold within 1.2 mV at every corner, comparator block run)
   * - SR-1
     - The tank's swing returns through ilo_injection's gate-drain capacitance to node A and moves the phase null during the ramp.
     - blocks acquisition at some corners
     - ilo_injection is cascoded. Tank-to-node-A feedthrough is -55.6 dB at 1.6 GHz (block run, tt). The model must carry it.
     - feedthrough bench at every corner (project row ``tank_feedthrough``), model (not built)
     - done (-55.4 dB or less at every corner)
   * - SR-2
     - The summing load's phase enters the detector's error when it reads the residual, so the locked loop can lose its null.
     - blocks suppression at a weak interferer or a high code
     - The locked input network of the detector adds a phase offset to its 90 degrees (theta_lock) that stands for the copy path from tank to output.
     - cancel bench, and the model (not built)
     - done (copy within -2.6 to +5.0 degrees of the main path at the chosen code, every corner and sample)
   * - FC-1
     - The varactor's C-V step sat at vtune = vdd - Vth, at the top of the window at 1.98 V, so the locked loop slewed into the flat part at ff_cold.
     - blocks suppression at ff_cold and ff_hot
     - Varactor gates AC-coupled through 42 um MIMs and fed through 21 kohm from half the supply plus the Vgs of a 20-unit replica. The bank was re-centred, and after the extraction the fixed MOS capacitance was reduced.
     - tune bench at every corner (project row ``varactor_centring``, figure ``varactor_offset``), cancel bench at every corner
     - done (steepest slope 0.007 to 0.026 vdd from mid-window, cancel bench locks at every corner and sample)
   * - FC-2
     - A limiting detector was thought to lose its gain near the null with the desired tones present.
     - blocks suppression at ss_cold, ff_hot and two samples
     - Both signal stages degenerated, linear from the uncancelled interferer to the trimmed residual. The detector bench showed that the first circuit's gain did not collapse either. The remaining slow locked loop is listed as ``locked_loop_settling``.
     - detector bench at every corner (project row ``detector_gain_ratio``), cancel bench at every corner and sample
     - done (gain ratio 1.00 to 1.13, suppression 28.3 dB or more at every corner and 21.0 dB or more in every sample, one rerun from where the first lock ended at ff_hot and at sample 2)
   * - FC-3
     - The cancel bench took 18.5 to 23.9 CPU-minutes a corner.
     - loses margin against the CI time
     - Trim from one locked run and the buffer's gains from an .ac run of injection_buffer, then one run at the predicted code and at most one more. Neighbours only at the nominal typical run.
     - CPU times in the design notes
     - done for the first circuit; the cancel bench now takes 19 to 33 minutes a corner or sample (CI run of c6e3cae)
   * - FC-4
     - The stability bench loaded the LNA with capacitors.
     - false confidence
     - Both feedback resistors are broken inside the whole macro with every block attached, at aux_en low and high, in differential and common mode.
     - stability bench at every corner (row ``amplifier_stability``)
     - done (136.9 degrees or more, the differential loop stays below unity gain except at ff_cold)
   * - FC-5
     - A failed operating point passed the benches' log check.
     - possible false pass
     - meas/log.tcl refuses a log with the line 'Transient op started'.
     - measurement test ``log_refuses_transient_op``
     - done
   * - FC-6
     - The first LNA stage was not peaked.
     - misses the staggered peaks
     - A 52 nH coil and 270 fF a side at node A peak lna_input near 1.25 GHz, and damped 25 nH coils peak lna_sum near 1.83 GHz.
     - band bench at every corner (project row ``band_flatness``)
     - done (2.24 to 2.39 dB)
   * - FC-7
     - A design note said that the MIM corner is not simulated.
     - misleads the tank budget
     - The note is corrected: signoff's corners move the MIM by +11.5% and -11%.
     - none beyond a reading
     - done
   * - FC-8
     - The handover had no record beyond typical, and the acquisition-to-lock shift was never printed.
     - missing evidence for DR-1 and DR-4
     - The tune bench prints ``shift_mhz``, and ``make handover-corners`` runs ss_cold, ss_hot and ff_hot at 1.50 and 1.70 GHz.
     - tune bench at every corner, handover runs in the design notes
     - done for the evidence: shift -6.8 to -13.7 MHz; the handover locked at five of six extreme cases and failed at ff_hot, 1.50 GHz (listed in signoff/pending)
   * - FC-9
     - Both trim rows can hold only with exactly equal steps.
     - loses a row by arithmetic
     - The mirror law was fitted to the units' gm. The range holds and the step row is out of reach with its best figure.
     - trim bench at every corner, four attempts in doc/records
     - range met (9.07 to 9.29 dB), step out of reach (0.65 to 0.68 dB)
   * - FC-10
     - The ramp is too fast for the loop, so the handover rests on the lock range.
     - blocks lock at ss_hot
     - The acquisition error is held to 3 degrees by the detector bench, and the lock range is measured with a chirp wide enough for the shift.
     - handover runs at the extreme corners, detector and tune benches, the model's lock-time sweep
     - open: acquisition error plus shift stays within half the lock range at every corner, and the model's sweep locks every frequency within 4 us, but the handover at ff_hot and 1.50 GHz did not settle before the pump was changed, and has not been run since
   * - FC-11
     - The limiter's delay enters the acquisition error.
     - blocks the handover if lost
     - The degenerated signal stages keep the limiter's loads and pairs, and two 3.2 fF MOS capacitors put back the gate capacitance that the degeneration removes.
     - detector bench at every corner (project row ``detector_acquisition_error``)
     - done (0.09 to 2.31 degrees at every corner); misses at three crossed corners of the passives (listed in signoff/pending)
   * - FC-12
     - The sense step multiplies the loop gain.
     - blocks the locked crossover
     - The step measures 1.02 to 1.56, not 3 to 6, because the locked network attenuates more. The pump's acquisition tail doubled and the locked pair was sized for the first circuit's locked current per radian.
     - detector bench (``sense_step_ratio``), the model's crossover and margin at the sense step
     - done: 79.1 to 115.6 degrees at the sense step over the corners, with the locked transconductance now 0.4 of the acquisition one
   * - FC-13
     - Two design documents disagreed with the design.
     - misleads the next designer
     - DR-11's row is corrected, and the plan describes the fast ramp.
     - none beyond a reading
     - done
   * - FC-14
     - Mismatch samples overstated the mismatch of every m-array.
     - misleads the trim and the mismatch row
     - Every device copied with m carries mult of the same value, and the extraction of ilo_core gives each merged array its mult.
     - cancel bench's ``trim_code`` at each sample
     - done (trim codes 4 to 8 over the samples, every sample cancels, 21.0 dB or more)
   * - WC-1
     - The pump's output mirrors left about 1.7 uA of offset 0.2 vdd from mid-window, 1.0 to 1.6 degrees of static error that the model, fitted at mid-window, did not have.
     - blocks model_agreement
     - The NMOS mirror's input is held at vtune by a rail-to-rail amplifier, and every matched device of the pump is an m copy of one finger. The model carries the pump's offset as a cubic in vtune from a DC sweep of the pump at rest, and the detector's null on the trimmed residual as its locked offset.
     - pump bench at every corner (project rows ``pump_offset_lock``, ``pump_offset_acquisition``, ``pump_compliance``, ``pump_headroom``), model bench (``pump_offset_low_ua``, ``pump_offset_high_ua``, ``copy_phase_transistor_deg``, ``copy_phase_model_deg``, row ``model_agreement``)
     - open: the pump's offset is 0.03 to 0.21 uA over the tracking window at every corner, under 0.15 degrees; the model's agreement is 0.13 to 2.28 dB at four corners and 3.54 dB at ss_hot, from the copy's amplitude (listed in signoff/pending)
   * - WC-3
     - The varactor gates' bias passed 7 to 20% of a vtune step onto the gate and let it leak away over about 80 ns, a slow pole-zero pair inside the locked loop, and the tune bench read inside that transient.
     - blocks the first lock's settling
     - Coupling MIMs about 50 times each varactor group's largest capacitance and 300 kohm gate feeds, so that under 2% of a vtune step reaches a gate. The tune bench holds vtune from the start of each threshold's run.
     - tune bench at every corner (``step_creep_mhz``, project row ``step_creep``), cancel bench's ``reruns`` at every corner and sample
     - open: the step creep is 0.035 to 0.090 MHz at every corner, but the first locked run needed its rerun at ff_hot, where the locked crossover lies below the filter's zero, and at mismatch sample 2 of tt (listed in signoff/pending)
   * - WC-4
     - The tuning slope at the tracking thresholds was under 2% of its peak, so a lock near the window's edge crawled.
     - blocks lock time
     - The varactor is four groups whose steps sit near 0.27, 0.42, 0.58 and 0.73 vdd, the upper two on a follower of vtune.
     - tune bench at every corner (``slope_*_mhz_per_v``, project rows ``slope_ratio`` and ``edge_slope_ratio``), the tuning and overlap rows on the extracted core
     - done: slope_ratio 0.69 to 0.89 and edge_slope_ratio 0.43 to 0.61, with the tuning, overlap and start-up rows met on the extracted core; make model-sweep has not run since
   * - WC-9
     - Near the band's lower edge at ff_cold the loop ran vtune to 0.10 V, outside the tracking window, and the cancel bench accepted the lock; at ff_hot the copy settled 5.5 degrees off.
     - possible false pass, and lost suppression near the band's edge
     - The lock check refuses a final vtune outside the tracking window. The loop filter's divider switch is regular-Vt, which removes 2 to 3 uA of leak into vtune at ff_hot, and the pump's offset and compliance are fixed as WC-1 says. The detector bench prints its locked null at 1.50, 1.60 and 1.70 GHz.
     - measurement tests ``lock_refuses_vtune_outside_window``, ``lock_window_edges`` and ``lock_window_garbled``; filter bench (project rows ``filter_zero`` and ``filter_leak``); detector bench (``null_spread_deg``, project row ``detector_null_spread``); ``make band-edges`` in the datasheet
     - open: the lock check refuses a vtune outside the window, and the leak and the pump's compliance are fixed; the null still moves 17.3 to 20.6 degrees over the band (listed in signoff/pending, one attempt on the detector bench in doc/records), and make band-edges locked inside the window at 1.50 and 1.70 GHz at every corner, 26.7 to 34.9 dB, four of its ten runs after a rerun (datasheet)
   * - PR-2
     - Varactor groups that meet a fifth of the peak slope at the thresholds still let the loop gain vary about 5:1, and the spread curve moves capacitance swing outside the search thresholds.
     - loses margin in dwell, settling and overlap
     - Slope within 2:1 over the search window and at least a third of its peak at the tracking thresholds, the varactor and its coupling MIMs grown for the overlap, the centring figure read at half the capacitance swing, the dwell and settling counted at the lowest slope (design notes).
     - tune bench at every corner (project rows ``slope_ratio``, ``edge_slope_ratio``, ``tuning_overlap``, ``varactor_centring``)
     - done for the slopes, the overlap and the centring; the recount at the lowest slope, in the design notes, finds the search dwell and the lock dwell short at ff_hot (listed in signoff/pending with the acquisition crossover)
   * - DS-1
     - A grounded balun centre tap pulls rf_inp and rf_inn off lna_input's bias; a floating secondary leaves its common-mode loop less margin.
     - misleads a user
     - The ports table and the margin row state the drive.
     - noise and stability benches
     - done
