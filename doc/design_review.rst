Design review of the kaplock plan
=================================

The plan was reviewed before any circuit was designed, by hand calculation only. Each row gives the failing case that was shown, its severity, the fix that the design carries, and the run that covers it. Findings DR-1 to DR-11 come from the first review. Findings SR-1 and SR-2 come from a second reading of the plan. Status is ``done`` where the covering run exists and passes, ``open`` where it does not exist yet or misses.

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
     - done at tt (36.6 dB after the handover), extreme corners open
   * - DR-2
     - The acquisition loop is 8 to 100 times weaker than the locked loop, so the search ends on code 8.
     - blocks lock time
     - A limiter drives the detector's LO port, and the pump's transconductance follows the ramp.
     - model bench (not built), pump and detector block runs
     - open
   * - DR-3
     - The lock range at -35 dBm is 2 to 5 MHz with 1 mA of injection.
     - blocks lock time and loop margin
     - ilo_injection gives 21.8 mS per side from 3.6 mA, and lna_input gives 16 dB to node A.
     - tune bench, lock range on each side at every corner (project rows ``lock_range_low`` and ``lock_range_high``)
     - done (22.6 MHz or more on each side at every corner)
   * - DR-4
     - A code step after lock breaks the lock that it corrects.
     - blocks lock time
     - Search window inside a wider tracking window, retries with preset, and no code change while osc_en is high.
     - window_comparator thresholds (block run), logic bench (not built)
     - open
   * - DR-5
     - Every exit from lock is one-way.
     - blocks the function after a loss of lock
     - aux_en gates osc_en inside the macro (enable_gate) and holds band_select in reset. Varactor gate stays within vdd + 0.45 V.
     - logic bench and model runs (not built)
     - open
   * - DR-6
     - The cancel bench cannot tell an unlocked oscillator from a cancelled one.
     - blocks the suppression rows
     - Preset from free-running runs of the same netlist, a DFT window of 200 ns, and a lock check (period within 1e-4 over the window and each half, vtune still within 2 mV) before every DFT.
     - measurement tests ``lock_refuses_beat``, ``lock_refuses_offset``, ``lock_refuses_drift``, and the cancel bench at every corner
     - done
   * - DR-7
     - The model leaves out what decides acquisition.
     - false pass of lock time
     - The model will hold the tank's envelope, the detector's error and both LO drives.
     - model bench (not built)
     - open
   * - DR-8
     - A linear 4-bit trim cannot give 0.5 dB steps over 12 dB.
     - loses margin
     - injection_buffer uses a ratio mirror whose gain follows (19 + code)/(28 - code).
     - trim bench (.ac at 16 codes, project rows ``trim_range`` and ``trim_step``), and the cancel bench's suppression at the chosen code and both neighbours
     - open (8.3 dB range, 0.64 dB step)
   * - DR-9
     - The CPU budget was miscounted.
     - loses margin against 30 minutes
     - The trim code comes from the complex residual of two locked runs, and each bench sets its minutes.
     - CPU times from signoff's logs in the design notes, ``make time-cancel``
     - open (cancel takes 18.5 to 23.9 CPU-minutes a corner)
   * - DR-10
     - The level stretch row cannot be met at one trim code.
     - stretch only
     - None now. An amplitude loop belongs with the later envelope control.
     - model level sweep (not built)
     - open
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
     - done (-56 dB or less at every corner)
   * - SR-2
     - The summing load's phase enters the detector's error when it reads the residual, so the locked loop can lose its null.
     - blocks suppression at a weak interferer or a high code
     - The locked input network of the detector adds a phase offset to its 90 degrees (theta_lock) that stands for the copy path from tank to output.
     - cancel bench, and the model (not built)
     - done at tt (copy within 1.5 degrees at every trim code), open where the cancel bench gives no figure
