# Design notes

These notes keep each design failure met while building kaplock, with its cause and its fix. Every figure names the run that produced it and comes from the schematic unless it says otherwise.

## Device models

**Multi-finger devices give wrong currents.** In this PDK's ngspice models a device drawn with `nf` is binned by its total width but evaluated per finger. A w=240 nf=48 device drew 14% more current than 48 single fingers, a mirror from a one-finger diode into a multi-finger device ran 30 to 55% high (lna_sum drew 5.0 mA at ff_cold), and w=6 nf=6 stopped ngspice on a negative mobility. Mirrored and matched devices are therefore drawn as `m` copies of one finger, with the diffusion of the whole device shared out over the copies.

**Sheet resistance of res_high_po.** res_high_po_0p35 is about 1003 ohm per um of length plus about 717 ohm of head resistance (about 350 ohm per square), not the 2 kohm per square of the extra-high resistor. Every block was sized from simulated values.

**PMOS threshold at -40 C.** pfet_01v8 needs about 1.4 V of source-gate voltage for 50 uA at ss, 1.62 V, -40 C, so a plain PMOS mirror left the bias block's NMOS in triode and every output 7% low (bias block run, ss_cold). The bias mirrors and the pump's mirrors use pfet_01v8_lvt, which needs L of 0.35 um or more.

**MIM corners.** An earlier note here said that no run sees the MIM's spread, because the process sections of sky130.lib.spice (tt, ss, ff) keep the capacitor nominal. That was wrong for this project's runs. signoff's corner headers load the kit's MIM and poly-resistor corners as well, so ss_cold and ss_hot raise cap_mim_m3_1 by 11.5% per area and ff_cold and ff_hot lower it by 11%, and the tuning rows have always seen that spread. Only a hand-made deck that loads `.lib ss` misses it.

## LNA

**Supply sensitivity of the load mirror.** lna_input's 0.15 um PMOS load mirror moved by -26% to +41% over the corners, because the supply sets the load's drain voltage. A length of 0.25 um brought the current to 4.8 to 6.0 mA over the corners (LNA block runs, all five corners).

**Flicker noise at 1.3 GHz.** The nfet models still show large flicker noise at 1.3 GHz at L = 0.15 um, and the first noise figure was 5.6 dB. A 240 um input device and more feedback resistance, so a higher first-stage gain, brought it to 4.3 dB (noise bench, tt).

**Sign of the loop-break current ratio.** The first stability run read 317 degrees because the current-injection ratio had the wrong sign. With the ratio corrected the low-frequency loop phase is near 0 degrees.

**First stage not peaked.** In the first circuit lna_input was flat (16.4 dB at 1.3 GHz, 15.4 dB at 1.9 GHz), and the main path rose by 9 dB from 1.0 to 2.0 GHz (band bench, every corner, 8.7 to 9.0 dB of flatness).

**First stage peaked through its feedback.** A coil alone across node A raised lna_input's gain at 1.3 GHz by only 0.2 dB (hand sweeps, tt), because node A sees about 150 ohm through the feedback and 0.7 pF, a Q below 1. The shunt feedback also passes only about half of any load peaking to the gain from the source to node A, and it loosens the input match away from the peak. 270 fF of MIM a side at node A, a 52 nH coil across it and Rf raised to 410 ohm give a peak at 1.17 to 1.30 GHz. The gain to node A at 1.6 GHz rose by 0.75 dB and S11 stays at -10.5 dB or better (band bench, every corner).

**Damping the summing load moved the trim.** The first flattening attempt lowered lna_sum's shunt resistor and raised its gm, and reached 1.5 dB of flatness, but it moved the copy-to-main ratio at the summing node by 2.3 dB, about four trim codes (hand runs, tt). The copy lands on the same load, so the ratio depends only on the gain to node A times lna_sum's gm. The fix keeps that product (1.55 mA a side) and removes lna_sum's 160 fF tank MIMs, so that the mixer's 250 fF sets the lowest Q for a given impedance. 25 nH coils and a 530 ohm shunt give a broad peak near 1.83 GHz. The ratio moved by at most 0.2 dB at any corner, and the main path is flat within 2.2 to 2.4 dB from 1.0 to 2.0 GHz (band bench, every corner). lna_sum peaks at 1.82 to 1.83 GHz rather than 1.9 GHz, because a higher peak lowers the 1.0 GHz end.

**A one-sided break misread a loop that the node-A coil couples.** Breaking only the p-side feedback, as the first stability bench did, read a unity crossing at 12 MHz with 144 degrees (hand run, tt). At low frequency the coil ties the broken side to the other side's node A, which mixes the differential and common-mode loops. The bench now breaks both sides alike inside the whole macro, at aux_en low and high, and drives them differentially and in common mode. The differential loop's gain peaks at -0.75 to -2.1 dB and never reaches unity except at ff_cold, where it crosses at 2.1 MHz with 158.6 degrees, so the bench prints 180 degrees for it, with its peak gain beside it in the log. The common-mode loop keeps 137 to 149 degrees (stability bench, every corner).

## Oscillator and copy path

**MIM share of the tank.** The first tank needed about 68% of C_min as fixed MIM. Part of it was moved into an NMOS kept in inversion, so the MIM stays under the plan's 70% and part of the corner shift is MOS capacitance.

**Trim range.** 0.15 um units in injection_buffer gave gm in proportion to current^0.35 and a 6.1 dB range. 0.5 um units raised the exponent to 0.64. Even with gm exactly in proportion to current, the ratio mirror gives at best 9.05 dB with a largest step of 0.62 dB. The plan's budget of 9 dB in 15 steps of at most 0.6 dB is at the arithmetic limit (15 x 0.6 = 9.0), so one of the two always misses slightly.

**Trim steps, three more attempts.** The units' exponent is not constant. It falls from about 0.84 at the lowest code, where each unit carries about 1.9 uA, to about 0.62 at the highest (trim bench, tt), so a mirror law that is symmetric in current puts the largest steps at the low end. Three laws were run through the trim bench at every corner:

| law (current) | range | largest step | result |
|---|---|---|---|
| (19 + code)/(28 - code), first circuit | 8.32 to 8.5 dB | 0.61 to 0.64 dB | both rows missed |
| 5(12 + code)/(27 - code) | 10.1 to 10.4 dB | 0.84 to 0.90 dB | steep first steps |
| (22 + code)/(26 - code) | 8.14 to 8.36 dB | 0.58 to 0.61 dB | step met at three corners, range missed |
| (18.25 + code)/(25 - code) | 9.05 to 9.30 dB | 0.650 to 0.675 dB | range met, kept |

The last law was chosen from a fit of the exponent against the units' current, and it meets the range at every corner. Its steps run from 0.58 dB in the middle to 0.66 dB at both ends. trim_step stays out of reach with this best figure, because 9 dB in 15 steps of at most 0.6 dB needs every step to be exactly 0.6 dB. The input MIMs grew from 10 um to 10.6 um so that the copy matches the main path near code 8 at tt.

**Ramp against start-up.** An oscillator's amplitude follows its tail current, so 90% amplitude within 200 ns of osc_en (the oscillator_startup row) needs the tail at about 90% by then. The plan's 1 us ramp would give 800 ns or more. The ramp was sized to the locked row instead, with a time constant of about 25 to 30 ns, and the handover relies on the loop following that faster ramp.

**Copy path phase.** In the first integrated run (cancel bench flow, tt, runs `locked_8` with vtune held) the copy lagged the main path by 30 degrees at zero detuning, mostly from the pole at the buffer's cascode source. The loop then had to detune the tank by about 15 MHz, where the varactor is nearly flat, and vtune crept towards the supply. A 205 ohm shunt at the buffer's gates (against about 0.84 pF) now leads the copy by 37 degrees at 1.6 GHz (trim bench, tt), at a cost of 0.6 dB of copy gain, which a larger input MIM restores.

## Loop

**Limiter delay in the detector.** The first cut had the limiter on the LO path only. Its two stages lagged 38 degrees, and the null sat 35 degrees off with a gain of 16 mV/rad (detector block run, tt). The signal now passes through two CML stages equal to the limiter, so both delays cancel, and the gain rose to 146 mV/rad. The quad's remaining 7.6 degrees of error is trimmed by making the LO C-R's time constant 30% longer than the signal network's.

**Pump output current over the window.** With L = 2 um mirrors the pump's output current changed by up to 28% across the tracking window (pump block run, tt). L = 6 um devices in weak inversion reduced this to 12%, still above the 10% budget, because a cascode would cost the 0.22 V of headroom at the top of the window at 1.62 V.

**Comparator offset.** A single-stage comparator followed by inverters showed a systematic offset of -12 to -23 mV at tt and never found the lower tracking threshold at ff_hot. A second gain stage sized at twice the mirror device balances at the tail current, and every threshold is now within 1.2 mV (comparator block run, all corners).

**Preset speed.** Charging C1 through R1 would take about 1.6 us to settle. The preset switch therefore connects to C1's top plate as well as to vtune.

**Locked loop slewed for a microsecond.** The detector reads the whole main-path interferer (about 140 mV differential at the output) in lock, not the 5 to 20 mV of the plan, so it saturates far from the null, and the pump's locked tail of 3 uA slewed vtune at 0.15 V/us. After a free-running preset the locked runs had not settled after 700 ns (runs `locked_8`, tt). The lock range is wide (node A carries 50 mV differential at -35 dBm, not the plan's 22 mV), so the locked phase slope is only about 2 rad/V, and the locked pump now runs at the full 31 uA, close to the acquisition value. A second attempt with ten locked units rang (next note). The locked pump is now a separate pair degenerated by 12.7 kohm, which carries 31 uA for slew and keeps 0.09 mA/V (pump block run, tt), and the loop settles within about 200 ns at tt (run `locked_4`, code 6). At ff_hot it still creeps by about 3 mV per 100 ns after 400 ns, and at ff_cold it slews towards the flat part of the varactor (same runs at those corners).

**Preset sweep not settled.** The first free-running sweep stepped vtune every 30 ns after a 60 ns start, and read 1.600 GHz at a vtune where a held run gave 1.566 GHz. The preset then sat at the edge of lock. The sweep now waits 100 ns for start-up and 40 ns at each level, and agrees with held runs within 3 MHz.

**Integration error shifted the oscillator.** With gear integration at a 25 ps step the free-running tank ran 1.8% (28 MHz) below the value that a 5 ps step gives, and the tuning bench, at 10 ps, disagreed with the cancel bench's preset sweep by 25 MHz (code 7, tt). Trapezoidal integration at 25 ps is within 0.4% and at 15 ps within 0.1% of the 5 ps result. Every transient now uses trapezoidal integration, the cancel and handover runs at 25 ps (their preset sweep and locked runs share one step, so the preset and the lock agree), and the tuning and lock-range runs at 15 ps.

**Locked loop rang at a steeper part of the varactor.** With ten locked pump units and 16 kohm in series with C1 the loop settled at code 7, where the tank sat on the flat top of the varactor, but rang at 8 MHz with vtune swinging 0.23 V peak to peak at code 5, where the varactor is steep (cancel bench, tt, run `locked_4`). Above the zero the loop gain was flat near 12. Three locked units and 4 kohm (zero near 2 MHz) settled within 300 ns at code 5 and code 7. The zero resistor stays at 4 kohm with the degenerated pair.

**vtune carries ripple at twice the interferer.** The detector's product at 3.2 GHz reaches vtune as about 14 mV peak to peak, so a lock check on vtune's extremes refused a settled loop. The lock check now compares the means of ten segments of the window.

**Copy phase after the fix.** At tt the copy lies within 1.5 degrees of the main path at every trim code run (codes 4, 9, 10 and 11, from -3.3 dB to +0.5 dB of copy level), so the detector's remaining static error in lock is about 5 degrees (cancel bench, tt, runs `locked_4` to `locked_11`).

**Varactor not centred in the window at 1.98 V.** The varactor's gate sat at the tank's DC level, vdd, so its C-V step lay near vtune = vdd - 0.6 V. At 1.8 V that is near the top of the search window (0.54 to 1.26 V), and at 1.98 V above it. At ff_cold the free-running curve of code 7 rose only 9 MHz from 0.59 V to 0.99 V, and the locked loop slewed vtune into that flat part without settling (cancel bench, ff_cold, run `locked_4` of the first circuit). The varactor gates are now AC-coupled to the tank through 42 um MIMs, about five times the varactor's largest capacitance, and fed through 21 kohm from vbias. vbias is half the supply from a divider plus the Vgs of a replica of 20 varactor units at about 4 uA. With a replica of one unit the steepest slope sat at 0.53 to 0.59 vdd (small-signal tank runs, every corner), and with 20 units at 0.51 to 0.53 vdd. The tune bench finds it within 0.03 vdd of mid-window at every corner on the acquisition tank of the whole macro. The coupling MIMs cost about a fifth of the varactor's swing, so the varactor grew from 32 to 40 units a side.

**Bank re-centred.** With the coupled varactor the bank covered 1.443 to 1.894 GHz at ff_cold, above the 1.43 GHz that leaves room for the extraction (tune bench, first run after the change). The bank unit grew from 9.4 um to 9.8 um, and the schematic now covers 1.4185 to 1.8024 GHz at every corner, with at least 20.5 MHz of overlap (tune bench, every corner, schematic with the core's wiring estimated at 30 fF per tank side).

**Extraction lowered the top of the band.** The first drawn core ran 6.4% below its schematic at bank code 0 and 3.1% below at code 15 (small-signal tank runs of the core with its coils, ss_hot), and reached only 1.756 GHz in the core bench at ss_hot against its 1.75 GHz row. The share of the extracted capacitance, found by removing groups of Magic's wiring capacitors from the extracted netlist one at a time (core bench, tt), was 2.4% from the bank nodes (mostly the fringe between the source and drain columns of each off switch, in series with its MIM), 1.2% from the tank to the substrate, 1.0% from the coupling MIMs' bottom plates, 1.0% between tankp and tankn and 0.35% from the tail. The bank node and the pair's drains were moved to the inner diffusion columns, and the always-inverted NMOS of the fixed tank capacitance went from 32 to 22 units a side, about 0.43 pF, which recovers 5.7% at code 0 and 3.0% at code 15 (same small-signal runs). The core bench then gives 1.854 GHz or more at every corner on the extraction (`signoff run signoff/ilo_core.toml`).

**Extracted core too slow in the macro.** Magic extracts every finger of an m-array as its own device, 644 NMOS in all, and the tuning run of the tune bench took 5.4 times its schematic CPU time (run `tuning` at tt, 815 s for 640 ns against 178 s for 760 ns). layout/extract.tcl therefore extracts the core itself, with the same capacitance, and merges the parallel fingers into one device with m and mult (74 MOS devices). Magic puts a shared diffusion's whole area on one finger, so the script sums the areas over each group and shares them out again. signoff simulates this netlist in the macro (`extracted` in signoff/kaplock.toml). It holds 2469 fF of wiring capacitance against 2559 fF in signoff's own extraction.

**Shift from acquisition to lock.** In acquisition the tail is off and the tank is a tuned buffer, and in lock it oscillates. At the same vtune the oscillating tank runs below the small-signal tank, because the pair's gate capacitance grows when its tail conducts and the varactor averages its capacitance over the swing: 10.7 to 17.9 MHz with the schematic core and 5.7 to 13.4 MHz with the extracted core (tune bench, `shift_mhz`, every corner). The plan budgets 5 MHz, and signoff/pending lists the excess. With the acquisition error of the detector bench (at most 2.3 degrees, about 3.2 MHz) the sum stays within half the lock range below the free-running frequency at every corner (40 MHz or more on that side). The lock-range chirp spans 70 MHz each side of 1.60 GHz, because a 50 MHz span cut the lower edge of the lock range short once the free-running tank sat below 1.60 GHz.

**Varactor gate bias was a slow pole-zero pair inside the loop.** Each varactor gate sat behind a 3.5 pF coupling MIM and about 21 kohm to vbias, itself fed through about 100 kohm, so a vtune step reached the gate by 7 to 20% and the rest leaked away with a time constant near 80 ns: a pole-zero pair near 2 MHz, under the locked crossover, and the creep of the first locked run at ff_hot. The coupling MIMs are now about 50 times each group's largest capacitance (nine 30 um units a gate), so a vtune step reaches the gate by under 2%, and 300 kohm gate feeds cost little Q. The tune bench steps vtune from 0.50 to 0.55 vdd at code 0 and reads the tank 20 ns and 1 us later (`step_creep_mhz`): 0.035 to 0.090 MHz at every corner against the project row's 0.3 MHz (extracted core, CI run of c6e3cae).

**The tuning slope collapsed at the window's edges.** One varactor's C-V step spans about 0.2 vdd, so at the tracking thresholds (0.2 and 0.8 vdd) the slope was under 2% of its peak, and a lock near the search window's edge crawled into the flat part (lock time at 1.572 GHz, make model-sweep). The varactor is now four groups whose steps sit near 0.27, 0.42, 0.58 and 0.73 vdd, from a ratiometric ladder. The least slope over the search window is now 0.69 to 0.89 of the greatest, and the slope at the weaker tracking threshold 0.43 to 0.61 of the peak (tune bench, `slope_ratio` and `edge_slope_ratio`, extracted core, every corner), against the project rows' 0.5 and 0.333. The spread curve moves part of the capacitance swing outside the search thresholds, so the groups grew to 12, 12, 14 and 14 units a side, and the bank unit to 10.1 um, to keep the overlap row. The model's single tanh in vtune still fits the spread curve, with a width of about 0.39 vdd, within 0.97 MHz rms at 1.6 GHz (model bench, tt).

**The upper groups' gates would need more than the supply.** An inversion-mode varactor steps where its gate sits about one threshold above its channel, so a step at 0.73 vdd with the channel on vtune needs the gate near 0.73 vdd plus a threshold, above vdd at 1.62 V. The upper groups' channels therefore sit on `shift`, an NMOS follower one Vgs below vtune, with their gates on plain taps, and the lower groups' gates add the Vgs of 20-unit replicas to their taps. The follower widens the upper steps, which is why those groups carry 14 units.

**Large coupling MIMs held the start kick.** The tune bench started the tank with 0.2 V of offset between its sides, and with coupling MIMs 50 times the varactor that offset rode onto the gates and leaked away through 300 kohm for microseconds, so the first codes read a moving tank. The kick is now 50 mV, and each threshold's run holds vtune from its start so the gates begin at their own operating point.

**The drawn core grew.** The coupling MIMs take most of the core's area, now 157 080 um2 against 43 680 um2 (`signoff run signoff/ilo_core.toml`). layout/extract.tcl merges resistor segments and parallel MIM units as well as the MOS fingers, and keeps the capacitors that Magic marks floating when it merges resistor segments, so that the tune bench's time stays near 33 CPU-minutes a corner.

**Slow tail of the locked loop near the null.** When the copy nearly matched the interferer (trim runs at codes 9 to 11), vtune still moved 2 to 8 mV over the DFT window after 600 ns at ss_cold, ff_hot and two mismatch samples (cancel bench runs `locked_9` and `locked_11` of the first circuit), and the lock check refused those runs. The limiting detector was blamed at first, but in the detector bench the first circuit's gain per radian does not collapse near the null: its gain at the trimmed residual is higher than at the uncancelled interferer, because the uncancelled interferer compresses it (detector bench, every corner, first circuit, ratio 1.04 to 1.98).

**Linear locked detector.** Both signal stages of phase_detector are now degenerated (0.76 kohm between the sources, 150 uA a side, a gain of about 1.5 each), with the limiter's loads and pairs, so the signal path stays linear from the uncancelled interferer (90 to 145 mV at the summing output) down to the trimmed residual (1.8 to 2.9 mV) with the desired tones present. Two 3.2 fF MOS capacitors at the first stage's outputs put back the gate capacitance that the degeneration removes, so that the signal and LO delays still track. The gain ratio is 1.00 to 1.13 and the acquisition error 0.10 to 2.31 degrees (detector bench, every corner), against 1.04 to 1.98 and 2.02 to 6.57 degrees for the first circuit in the same bench. The Gilbert pair's tail was in triode at ss_cold and ss_hot, in the first circuit too. An lvt quad, a smaller common resistor on the second stage and a 0.1 V higher gate bias of the first stage put every device 0.1 V or more above saturation at ss_cold.

**Sense step smaller than planned.** The locked input network attenuates the summing output about twice as much as the acquisition network attenuates node A, so the detector's gain per radian steps by only 1.02 to 1.56 when sense rises (detector bench, every corner), not the 3 to 6 of the plan. A linear detector also has about half the acquisition gain of the limiting one. The pump's acquisition tail therefore doubled (9 to 17 units) to keep the first circuit's acquisition current per radian, and the locked pair (10 units, 6.8 kohm) gives 33 to 36 uA per radian at tt near the locked null.

**Acquisition null moves with the interferer's level.** The limiter's delay depends on the LO amplitude, and the linear signal path no longer shares it. At tt the acquisition error goes from +3.1 degrees at half drive to -6.1 degrees at double drive, and at ss_cold from +4.4 to -9.7 degrees (detector bench at scaled drive). The limiting first circuit moved less. This enters the lock time over the interferer's level range, which the model will show.

**Locked loop in the mismatch samples.** After the detector change the cancel bench locked at tt and ss_cold and in eight of ten samples there (settle 400 ns). Both failures were in the first locked run, at code 8. tt sample 4 crept (vtune falling with a time constant of about 150 ns where the varactor is flat, 3.05 mV over the window) and ss_cold sample 3 rang at about 10 MHz (2.02 mV), so a loop gain that holds over the varactor's slope is still wanted. The cancel bench now settles for 500 ns and starts each later run from the vtune where the previous one locked.

## Layout of ilo_core

**MIM unit pitch.** Magic's capm.11 keeps a MIM 1.34 um from any unrelated metal3, and a neighbouring unit's bottom plate counts as unrelated, so a 12 um pitch failed. The bank units stand w + 3.1 um apart.

**Gate contacts of short devices.** Below 0.26 um the kit's MOS generator puts the gate contacts alternately at the top and the bottom, and each contact's metal1 (0.067 um2) is under the 0.083 um2 minimum area. Both rows are strapped and joined by a side bar.

**Latch-up taps.** Magic's full rules want every n-diffusion within 15 um of a p-tap (LU.2). The centre of the pair failed until a tap strip went in between the pair and the tail.

**Coupling MIMs.** The kit's MIM generator stops at 30 um, so each 42 um coupling MIM is drawn as 2 x 2 units of 21 um.

**Dummies.** The bank's dummy units at both ends of each row are MIMs only, without dummy switches.

## Benches and sign-off

**The buffer's steps in place differ from the block's.** With vtune held at the same point, the copy in the whole macro stepped 0.76 dB and -2.7 degrees per code, where the .ac run of injection_buffer alone gives 0.58 dB and +1.2 degrees (hand runs from the cancel bench's decks, tt, codes 7 to 9). In the closed loop the neighbours of the chosen code lost far more than a step predicts (13.2 and 17.6 dB against 36.2 dB at the chosen code, cancel bench, tt), because an amplitude error turns into a phase error through the detector's static error in lock. The cancel bench therefore predicts the code again from the run at the first predicted code, and keeps the code with the most measured suppression.

**Creeping first lock at ff_hot.** The first locked run starts from the free-running preset, which lies up to 0.12 V from where the loop locks, and at ff_hot vtune still moved 2.58 mV over the window after 500 ns (cancel bench, ff_hot, run `locked_8`). The bench now reruns such a run once from the vtune where it ended, when the tank already follows the interferer, and each later run starts where the previous one locked. The rerun settled to 0.21 mV (run `relocked_8`).

**ngspice ran on two threads.** The Tcl benches ran ngspice from the project's root, where no .spiceinit sets num_threads, and a locked run used about two cores (hand timing of run `locked_10`, 55 s of wall time and 106 s of CPU). top::setup now writes a .spiceinit with num_threads=1 into each run folder and runs ngspice there.

**Bench time-outs under shared cores.** A sign-off run beside other simulations stopped the cancel bench at tt and at mismatch sample 2 at its 40 minute time-out, and would have stopped the tune bench at ff_cold at 45 minutes, because 600 ns locked runs and the tune bench's 1 us step-creep run made them two to three times longer than the time-outs were set for (signoff run of 61a591d, ten simulations on eight cores). The time-outs are now 80 minutes for cancel, 75 for tune and 60 for model and handover; the benches themselves were not made shorter.

**The filter's leak at the window's top.** The filter bench reads its leak from the model's cubic, 0.46 nA at ff_hot, while the swept point at 0.8 vdd reads 0.66 nA (filter bench's raw file, ff_hot). Reading the swept points through fit::largest_within dropped that point, whose voltage rounds just above 0.8 vdd, so the bench keeps the cubic; both lie far under the row's 10 nA.

**Stretch rows cannot be pending.** The model's two stretch rows stood in signoff/pending, and signoff refused them because a stretch row gates nothing (CI run of commit 83eeb76). They are now listed under a project key. The trim step's out_of_reach names record files (doc/records), not text.

## Crossed corners

The locked corners move process, supply, temperature and the passives together. `make crossed` (benches/crossed.sh) runs each block's shortest bench at the crossings that the ranges allow and the locked corners do not hold: fast silicon at 105 C and 1.62 V (ff_hot_low_vdd), slow silicon with the passives low at -40 C and 105 C (ss_cold_rc_low, ss_hot_rc_low), and fast silicon with the passives high at both temperatures (ff_cold_rc_high, ff_hot_rc_high). Slow silicon at -40 C and 1.62 V is the locked corner ss_cold. The first run of it (noise, band, stability, trim, feedthrough and tune, with ilo_core still a schematic) gave:

| bench | figure | worst crossing |
|---|---|---|
| noise | noise figure | 5.82 dB at ss_hot_rc_low |
| band | flatness | 2.53 dB at ff_hot_rc_high |
| stability | phase margin | 129.3 degrees at ss_cold_rc_low |
| trim | range, largest step | 9.04 dB at ff_cold_rc_high, 0.69 dB at ss_hot_rc_low |
| feedthrough | tank to node A | -54.1 dB at ff_hot_rc_high |
| tune | lowest, highest frequency | 1.4224 GHz at ss_hot_rc_low, 1.8031 GHz at ff_hot_rc_high |
| tune | overlap, start-up | 23.5 MHz, 166 ns at ff_hot_rc_high |
| tune | lock range | 26.1 MHz above at ff_hot_low_vdd |

Every figure but the trim step, which misses at every corner, meets its row. The passives against the transistors move the bank the other way from the locked corners: slow silicon with low capacitance tunes highest at the bottom of the bank, and fast silicon with high capacitance lowest at the top.

The detector bench at the same crossings (after the linear detector went in) gave a gain ratio of at most 1.2, but an acquisition error of 3.65 degrees at ss_cold_rc_low, 3.34 at ss_hot_rc_low and 9.32 at ff_cold_rc_high against its 3 degrees, and 0.51 and 2.16 degrees at the other two (detector bench, `make crossed`). The R-C networks at the detector's inputs move with the passives while the limiter's delay moves with the transistors, so the two no longer cancel when the passives and the transistors go opposite ways. signoff/pending lists it. The tune bench at the crossings ran with the schematic core, before ilo_core was drawn.

## Handover at the extreme corners

`make handover-corners` runs the handover bench (acquisition on node A from a preset, the tail ramp, then lock on the residual) at ss_cold, ss_hot and ff_hot with the interferer at 1.50 and 1.70 GHz, at the typical gain code 7, which is not trimmed for those frequencies. Its run with the linear detector and the extracted core gave:

| corner | interferer | bank code | locked | other tones in the tank | suppression at code 7 |
|---|---|---|---|---|---|
| ss_cold | 1.50 GHz | 7 | yes | 42.6 dB down | 24.9 dB |
| ss_cold | 1.70 GHz | 1 | yes | 70.3 dB down | 12.2 dB |
| ss_hot | 1.50 GHz | 7 | yes | 43.6 dB down | 18.7 dB |
| ss_hot | 1.70 GHz | 1 | yes | 61.8 dB down | 13.4 dB |
| ff_hot | 1.50 GHz | 11 | no | 45.1 dB down | none |
| ff_hot | 1.70 GHz | 4 | yes | 73.5 dB down | 20.8 dB |

At ff_hot and 1.50 GHz the tank followed the interferer within 2e-5 of its period, but vtune was still falling 11.9 mV over the last 200 ns of the 1.7 us run, from 0.82 V at the sense step to 0.71 V at the end. The locked loop is slow there, as in the first locked run of the cancel bench at ff_hot, so the bench refused the run. signoff/pending lists it. The suppression at 1.70 GHz is lower because the main path's gain, and so the right trim code, differs from 1.60 GHz.

## System model and band search

The system model (model/kaplock.va) and its bench (benches/model.tcl) were built against the transistor benches. Unless a note names another run, its figures come from `signoff sim` runs of the model bench, each fitting the model at its corner from block runs with ilo_core extracted.

**The model's vtune ran to -16 V.** The first model's pump was an ideal current source, so with preset still low at the operating point vtune floated to millions of volts, and the search stepped to code 15 at every corner. The pump's output now leaves saturation within about 0.15 V of either rail, as the charge pump's mirrors do.

**A loop-gain run read a crossover 50 times too low.** The first break of the loop held vtune's operating point through 1 Gohm, so the pump's small offset put vtune at a rail, where the compliance removes the pump's gain. A 1 kH coil now holds vtune at the operating point, and the acquisition crossover read 2.0 MHz instead of 0.04 MHz.

**The locked loop crept for microseconds where the varactor is flat.** With the first circuit's pump, the worst lock time at tt was 5.9 us. At 1.570 GHz the search left code 8 with vtune near 0.6 vdd, and in lock vtune crept from 1.17 to 1.30 V over 4 us, where the large-swing varactor slope is 15% of its peak and the locked crossover falls below 0.2 MHz. The pump's locked pair was raised from 10 to 15 units with less degeneration, which lifts the locked transconductance 1.4 times.

**The pump's output mirrors were the loop's slowest pole.** Raising the locked transconductance 2.2 times made the transistor loop ring at 16 MHz at tt (vtune kept a 1.5 mV ripple after 700 ns, so the lock check refused the run) and at 3.3 MHz at ss_cold (cancel bench, ss_cold, 19 mV of ripple). The pump's mirrors of L = 6 um put its 45 degree lag at 5.7 MHz. Mirrors of L = 3 um move 10 MHz to 18 degrees of lag, at the cost of 1.7 uA of output offset 0.2 vdd from mid-window. The model's pole now comes from the pump's own lag in lock rather than from the detector's load alone, and with the 2.2 times gain it read 27.8 degrees of margin at ss_cold, as the transistors showed. The 1.4 times gain gives 49 degrees there.

**The pump's offset followed vtune.** The L = 3 um output mirrors had no cascode and used nf fingers, and left about 1.7 uA of output offset at 0.2 vdd from mid-window, a static phase error of 1.0 to 1.6 degrees at the fitted 69 uA per radian that no block run at mid-window showed. The NMOS mirror's input is now held at vtune by a rail-to-rail amplifier (a PMOS and an NMOS half folded into one pair of loads, Cc with Rc for its own loop), so each output device sees the drain voltage of its input device, and every matched device is an m copy of one finger. Its output offset at rest is now 0.03 to 0.12 uA in lock and 0.06 to 0.21 uA in acquisition over the tracking window (pump bench, schematic, every corner), under 0.15 degrees of static error at the locked 60 to 104 uA per radian of the detector bench. The model's pump carries its offset as a cubic in vtune, fitted from a DC sweep of the pump with the detector at rest, and the model bench prints it at both tracking thresholds (`pump_offset_low_ua`, `pump_offset_high_ua`).

**The loop filter leaked at ff_hot.** With preset low, the lvt PMOS switch at the top of the mid-supply divider leaked enough at ff_hot to float `mid` near vdd, and the lvt preset switches then leaked 2 to 3 uA into vtune, about 5 degrees of static error at ff_hot (DC sweep of the filter alone, ff_hot). The divider's switch is now a regular-Vt device. The filter bench reads the largest leak over the tracking window (`leak_na`, project row filter_leak, at most 10 nA): 0.46 nA at ff_hot and 0.002 nA at tt and ss_cold (signoff sim of the filter bench, schematic, commit f8f7f0f).

**The copy still settles about a degree off the main path.** With the pump's offset gone, the transistors at tt settle with the copy 1.20 degrees off (model bench's transistor comparison, tt) and 1.35 degrees at the chosen code (cancel bench, tt). The detector's own offset on the uncancelled interferer is -0.02 degrees, and the pump's offset 0.08 uA, about 0.07 degrees, but the detector's null on the trimmed residual sits 0.97 degrees from the copy, of which only 0.04 degrees is the linear share (1 - a) tan psi of its locked null (the model fit's copy of the detector bench, tt). That null is now the model's locked offset, so the model settles 0.95 degrees off and agrees within 1.7 dB at tt. Its cause in the detector, with the desired tones 300 MHz each side of the interferer present, is still open.

**The band's lower edge failed at the fast corners.** With the interferer at 1.50 GHz, `make band-edges` on the circuit before the new pump and the varactor groups refused the lock at ff_cold, where vtune ran down to 0.099 V, far below the tracking window, because the pump left its compliance there with 15.6 uA of offset; at ff_hot vtune still crept after its rerun, mostly from the loop filter's leak. The other eight cases locked with 26.6 to 34.4 dB. The fast corners also need the tank 25 degrees from its injection at 1.50 GHz, 0.42 of the lock range, because the injection buffer leads about 11 degrees more there (detector bench, `tank_lock_phase_1p5_deg`). On the present circuit both cases lock inside the window: 31.96 dB at ff_cold with vtune at 0.855 V, and 28.70 dB at ff_hot with vtune at 0.706 V after one rerun (make band-edges at 1.50 GHz, ff_cold and ff_hot).

**Placing the search window lower cost retries at the other end.** A search window of 0.2 to 0.6 vdd, tried because vtune rises from acquisition to lock, made the worst lock time 4.67 us at tt and 4.55 us at ff_hot, with retries on flag_lo at the low end of the band. The window stays at 0.3 to 0.7 vdd.

**A shorter search dwell lost ff_hot.** With a dwell of 20 cycles, 1.680 GHz at ff_hot took three retries and a new search and had not settled after 5.9 us, because the acquisition loop crosses over at 0.5 MHz there. The dwell stays at 25 cycles. A flag after lock now needs 8 cycles instead of 10, which brings the worst lock time at tt from 4.02 to 3.98 us.

**The model's tank stood still when the tail turned on.** With the tail on, the small-signal tank sits 40 to 44 MHz below the tail-off tank (1.558 against 1.602 GHz at tt), from the pair's capacitance. The model now shifts its small-swing centre with the tail's share (p_tail).

**The detector bench's acquisition reference sits 6 degrees from the macro's own.** The detector bench takes its reference from the Norton current that ilo_injection drives into a short, which leads node A by 173.8 to 175.9 degrees. The macro's own tank at resonance lies 5.7 to 5.9 degrees lower (tt, ss_hot, ff_hot). The model takes its acquisition null from the macro's tank and adds the detector bench's static error to it.

**An interferer that leaves the band leaves locked high.** Stepped to 2.30 GHz after lock, the model's tank beat freely with the interferer, the detector averaged to its small offset, and vtune drifted by 0.07 V in 6 us, so no flag rose and locked stayed high (logic bench while it was built, with the model's first default parameters). The logic bench's persistent-flag case therefore steps the interferer 40 MHz above the top code's window. signoff/pending lists the missing lock detector.

**The model's planted fault was refused in the first CI run.** With the loop filter's zero resistor eight times too large, the transistor comparison at the model's codes rang and failed its lock check at three corners, so the model bench exited with an error and printed no figure there (CI run of 45ebb1b). signoff counts only a row that goes from pass to fail with a value, so the fault was not taken as caught. A transistor run that does not lock now leaves only the agreement unprinted, and the model's own rows keep their figures. In the CI run of 93c7ff4 the fault's loop phase margin fell to 15.3 to 39.2 degrees at four corners and to 56.4 degrees at the fifth.

**The logic bench's persistent flag needed a lock inside the band.** With the fitted defaults, a lock at 1.837 GHz, between the two highest codes' windows, did not come within 5 us (logic bench), because the model's gains are fitted from 1.50 to 1.70 GHz and only extrapolated above. The case now locks at 1.70 GHz and then steps the interferer 40 MHz above the top code's window.

**The model and the transistors disagreed on a deep null.** At the same bank, preset and gain codes the transistors settled with the copy 1.0 to 1.6 degrees from the main path, and the model within 0.4 degrees, which near 30 dB of suppression is 1 to 13 dB (CI run of 93c7ff4). The charge pump's offset explained most of it (WC-1, see Loop). With the pump's offset fitted against vtune and the detector's null on the trimmed residual as the model's locked offset, the copy's phase agrees within 0.42 degrees at every corner and the suppression within 0.13 to 2.28 dB at four corners (model bench, signoff sim of commit 61a591d at every corner). At ss_hot it differs by 3.54 dB, because the transistors' copy stands 0.27 dB above the main path and the model's 0.08 dB: an amplitude term, which the runs with vtune held around the lock have not been made to find yet.

**The locked loop is slowest at ff_hot.** The first locked run at ff_hot still moved 3.5 mV over its window 400 ns after its preset (cancel bench, ff_hot, run `locked_8`), with vtune, the filter's C1, the detector's output and the pump's hold all decaying together with a time constant near 160 ns (the same deck run by hand with those nodes saved). The model puts the locked crossover there at 1.26 MHz, below the filter's 2.3 MHz zero, against 3.7 to 10.5 MHz at the other corners (model bench, ff_hot), so the loop settles at its crossover's pace. The rerun from where the run ended settles, and signoff/pending lists the case with mismatch sample 2 of tt, the other that needed it.

**Search dwell and locked settling at the lowest slope.** The model's acquisition crossover at the handover's vtune is 0.36 MHz at ff_hot, 0.96 at ss_hot, 1.39 at tt, 2.1 at ff_cold and 4.8 MHz at ss_cold. Scaled by the least slope over the search window (slope_ratio 0.69 to 0.89, tune bench), the 0.5 us search dwell holds about one time constant of the acquisition loop at ff_hot, 2.5 at ss_hot and 3.8 at tt. Scaled by the slope at the weaker tracking threshold (edge_slope_ratio 0.43 to 0.61), the locked crossover at ff_hot falls to about 0.7 MHz, a time constant of about 230 ns against the 200 ns lock dwell. Both are short at ff_hot, where the loop's gain is lowest; the dwells are left for the lock-time work, which sets them from the loop's settling.

## Measurements
## Measurements

**Tank purity counted integration error.** The first single-tone check after the handover took the tone's share of the tank's total power, from a trapezoidal mean of the squared waveform. At a 25 ps step that mean runs about 1% high, so a tank whose other tones and harmonics were all 38 dB or more down read only 19.7 dB (handover bench, tt, trial run). The check now takes the strongest one-bin DFT at whole multiples of 1/window within 200 MHz of the interferer, where a steady tone leaks nothing, and reads 101.9 dB on the same run.

**Window end lost to rounding.** A window whose end was computed as a sum of dwell times could exceed the run's last time point by a rounding error and be refused as outside the run. The window check now forgives one part in 10^9 of the window.

## CPU time of the benches

Times are the sums of the ngspice run times that each bench instance logs, from the CI run of commit de65564 (clean clone, 8 cores with up to eight runs at once, ilo_core extracted), so they are close to CPU time. The deck benches log no run time, and their times are wall times of their run folders in the same run. The model, logic and flow rows come from the CI run of commit 45ebb1b: the model bench's own elapsed time on one thread, the logic bench's ngspice run times, and the wall time of the flow's run folder.

| bench | instances | CPU-minutes each |
|---|---|---|
| cancel | 5 corners and 5 mismatch samples | 2.6 to 6.5 (tt with its neighbours 5.8, ff_hot with its rerun 5.1) |
| tune | 5 corners | 7.8 to 8.3 |
| handover | tt | 5.8 |
| detector | 5 corners | about 2.5 (wall) |
| noise, band, stability, trim, feedthrough | 5 corners each | under 1 |
| model | 5 corners | 5.0 to 6.2 (the fit 2.2 to 3.1 of it), CI run of 45ebb1b |
| logic | no corner | about 0.4, CI run of 45ebb1b |
| flow | no corner | 3.2 (wall), CI run of 45ebb1b |

The whole CI run took 19 minutes of wall time and 123 CPU-minutes, including the drawn core's configuration. These times predate the varactor groups, the new pump and the 600 ns locked runs: in the CI run of c6e3cae, with two other simulations beside it, the summed ngspice run times were 19 to 33 minutes for each cancel instance, 48 to 52 for each tune corner, 35 to 43 for each model corner and 27 for the handover, and the whole run took 113.5 minutes of wall time and 659 CPU-minutes. The first circuit's cancel bench took 18.5 to 23.9 CPU-minutes a corner. A run of the tune bench with Magic's unmerged extraction took 5.4 times its schematic time, before layout/extract.tcl merged the fingers.
