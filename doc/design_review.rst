Design review
=============

Each finding of the plan reviews, with the case that fails, its severity, what was done about it, and the test or run that covers it. "Run" says whether that test has been run on the current circuit, and at which corners. The first rows come from the review of the first plan. The rows marked R2 are cases from a second reading of the plan, and the rows marked R3 come from the review of the plan as changed while building the first transistor-level receiver. The rows marked R4 come from the review of that receiver's sign-off runs, R5 from the review of the plan as changed for them, and R6 from a review of the repaired circuit against the specification and the changed plan alone, which worked each case by hand and with small single-stage ngspice runs and loop models. R7 rows come from the mismatch runs of the drawn receiver. R8 rows come from a review of a proposed second clamp comparator against the specification and that plan alone, worked by hand, with an envelope model of the loop in Python and with small ngspice runs; the proposal was dropped. R9 rows come from cases run on the drawn receiver after its envelope model was built. In the rows from R4 on, "sign-off run" is the `.ci/run` of commit ee6cdaa on a clean clone, with the VGA and the controller extracted from their layouts.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 16 8

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
     - Run
   * - DR-1
     - A 500 us settle run has no edges left to measure latency from, and a chip-quantised figure reads 250 us for a chain settled at 160 us.
     - serious
     - The settle bench keys 1.5 ms of alternating chips, takes the latency per edge direction after 1 ms, and reports the time of the last error event.
     - tcltest cases of meas::settle_time (170 us trace, three-edge trace, glitch at 180 us, receiver dead until 245 us); bench settle
     - yes, tt
   * - DR-2
     - From zero the detector needs 1.2 to 2.4 times tau_a of carrier before the clamp lets go, which breaks the 200 us settle budget.
     - serious
     - The hold is preset just below the knee while a start-up timer runs, then the attack is boosted eight times while the gain is clamped and the hold is below a local knee reference.
     - bench settle (clamp release time, held value against the crest at each of the first on-chips)
     - yes, tt; ss_cold and ss_hot run in sign-off
   * - DR-3
     - The closed-loop attack is not tau_a / C, because the detector conducts only near the crests.
     - serious
     - The detector's attack is proportional in the log domain (R4-2), and tau_a is checked on a rectified carrier in the detector's block bench. The envelope model's tau_a is fitted on that bench's recorded input current, never on a DC step.
     - bench attack; bench peakdet; bench model (model against transistors on the attack steps)
     - attack and peakdet yes, all corners; model yes, all corners in signoff sim of commit 93029f5
   * - DR-4
     - Compression ahead of the VGA output shrinks the 20 to 40 mV step and spreads the attack times.
     - serious
     - Gm1's input is a 1:4 capacitive divider, so its linear range at the preamp output is about 4 x 2nUT. At tt the high step reaches the VGA output at 4.8 dB and the low step at 5.6 dB.
     - bench attack (step sizes at the VGA output)
     - yes, tt
   * - DR-5
     - A resistive coupling network on the VGA output costs 2 uA of Gm1 tail.
     - serious
     - No resistive network on the output. Gm2 is a resistor-degenerated OTA, and offset is removed by a 0.5 pF series capacitor with a gm-C resistor. I_MAX is 1 uA.
     - bench active at amp 0
     - yes, tt
   * - DR-6
     - A smooth minimum clamp lowers the loop gain near the knee to 0.65 alpha at 1 mV.
     - serious
     - Hard minimum: a comparator of the controller output with the knee reference drives CLAMP and a switch that gives the exponentiating gate the higher of the two. Above the knee the sensitivity is exactly 1.
     - bench attack (clamp state and the margin of the exponentiating gate over the knee at 1 and 2 mV)
     - yes, tt
   * - DR-7
     - Slicer duty distortion overlaps the correlator's pulse classes when windows are taken on pulse widths.
     - serious
     - Release tau about 10 ms, threshold scaled to the on-level, hysteresis about 10 %, and the correlator classifies same-direction intervals, splitting three-chip intervals by the previous run.
     - bench wake (shortest and longest count of each class); Icarus bench with on-pulses 45 us longer and shorter (bench logic)
     - yes, all corners; Icarus bench in the test command and in sign-off
   * - DR-8
     - The coupling corner and its time constant contradict each other, and the coupling transient starts only after the bias.
     - minor
     - Coupling tau 10 us (16 kHz).
     - bench settle (VGA input differential at 100 us)
     - yes, tt
   * - DR-9
     - The coupling resistors' noise is not shaped down by the preamp's output resistance.
     - minor
     - Budgeted. The coupling resistors sit behind the 1:4 divider.
     - bench noise (each contributor)
     - see the pending list
   * - DR-10
     - The preamp's stack leaves its tail 0.1 to 0.2 V at ss, 1.62 V, 0 C with a regular-vt pair.
     - minor
     - lvt pair with VCMI near 0.38 V.
     - bench bias (preamp tail source-drain voltage at every corner)
     - yes, all four corners
   * - DR-11
     - The active row missed the listening case, where I_MAX flows.
     - minor
     - The active row runs at amp 0 too.
     - bench active at amp 0
     - yes, tt
   * - R2-1
     - A preamp offset at turn-on charges the boosted detector, and settling is never run with mismatch.
     - serious
     - The detector hold is kept at its preset for about 50 us after EN while the coupling and the VGA settle.
     - bench settle; a mismatch settle row is not built yet
     - settle yes, tt; mismatch no
   * - R2-2
     - The VGA offset moves with the gain, and a slow or sampled offset removal leaves tens of mV at the rectifier at 50 mV.
     - serious
     - Continuous removal with tau about 7 us at every gain (series capacitor and gm-C resistor), and the gm1 mirror's own diode as the reference.
     - bench wake at 50 mV; the mismatch wake row at 50 mV is not built yet
     - wake yes, tt; mismatch no
   * - R2-3
     - An alternating-chip settle run passes a receiver that is dead until 250 us.
     - serious
     - The settle bench adds a run whose first on-pulse lasts two chips and reports the worse run.
     - bench settle; tcltest case of a receiver dead until 245 us
     - yes, tt
   * - R2-4
     - The boosted attack overshoots at middle input levels from a cold enable.
     - serious
     - The boost stops at a local knee reference, and the rectifier saturates at 3.5 times the clamp level.
     - cold-enable wake runs at 2.5, 5, 10 and 20 mV at every corner are not built yet
     - no
   * - R3-1
     - The VGA has no DC feedback, so at maximum gain the offset current of gm1 (about 22 nA from the pair and 32 nA from a weak-inversion mirror, one sigma) exceeds what gm2 can carry and puts the output near a rail.
     - serious
     - The pair is W = 40, L = 4 um, the mirror runs in strong inversion at I_MAX, and gm2 carries 100 nA a side. In 8 fixed seeds at tt the output then sits 17 to 115 mV from its reference, inside gm2's range. No offset servo is added.
     - mismatch rows pattern_mismatch, envelope_mismatch and attack_mismatch
     - yes, tt (sign-off run)
   * - R3-2
     - The gm-C resistor of the output high-pass and the rectifier pair add a few mV of offset at the rectifier, and with the threshold as a fixed fraction of the held peak a carrier-off offset can hold SLICE high.
     - serious
     - The output high-pass is gone and the rectifier subtracts no standing current (R4-1), so no carrier-off offset reaches the slicer; the slicer comparator's own offset is under 3 % of the on-level over 8 seeds. The remaining mismatch misses come from R7-1.
     - bench rect (row slicer_offset_mismatch); mismatch rows pattern_mismatch, pattern_mismatch_50mv and settle_mismatch
     - yes, 8 seeds at tt (sign-off run)
   * - R3-3
     - The slew-limited attack with alpha = 11 closes in microseconds, so the carrier phase at the step and the controller lag decide the attack figures and their spread.
     - serious
     - The attack is proportional (R4-2), and the attack bench steps at four carrier phases and judges the worst.
     - bench attack at four phases
     - yes, all corners (sign-off run)
   * - R3-4
     - With a falling latency of 68 us, a sample at the sent chip centre reads every on-to-off chip as wrong.
     - serious
     - Already handled: the settle measurement samples each chip at its centre plus the rising latency, and the runs show latencies of 22 to 50 us.
     - tcltest cases of meas::settle_time; bench settle
     - yes, four corners and two crossings
   * - R3-5
     - The envelope row does not say which node it measures, and the typical figure leaves little margin.
     - serious
     - The envelope bench measures the rectifier's input (OUTP against OUTN). The row is met at tt, ss_hot and ff_hot and missed at ss_cold, where the cause is not found yet.
     - bench envelope
     - yes, four corners and two crossings
   * - R3-6
     - The 35 pA release has no leakage budget, and a short PMOS leaking into the hold at ff and 70 C would reverse it. With alpha = 11 a two-chip gap raises the gain by about 2 dB.
     - minor
     - The release is about 50 pA (tau_r 5.7 ms at ff_hot, 9 ms at tt) and the detector's block bench prints the attack path's and the preset's leakage into the hold, 9 to 13 % of the release current.
     - bench peakdet (hold_leak_pct); bench gap (project row gap_gain_rise, at most 1.5 dB), whose window reads low (R9-1)
     - peakdet by hand at tt, ss_cold and ff_hot (no sign-off row uses it yet); gap runs in sign-off at all corners
   * - R3-7
     - With no carrier, input noise settles the held value near 3 nA, and the threshold then has no floor, so SLICE can chatter.
     - minor
     - A fixed threshold floor was added; it is not enough (R4-6).
     - bench listen with a seeded white-noise source in series with the coil
     - yes, four corners and two crossings
   * - R3-8
     - A class-A follower cannot charge the 10 pF hold to its preset within the 50 us start-up hold.
     - minor
     - Already handled: the preset is an NMOS source follower inside a loop, with a pull-down.
     - bench settle at every corner
     - yes, four corners and two crossings
   * - R4-1
     - The rectifier's output was the larger branch current less a replica's mean, so a few percent of mismatch gave a carrier-off offset four times the signal and 7 of 8 seeds gave no slicer edges.
     - serious
     - Class-B current-mode rectifier behind a DC-blocked gain stage: zero output at zero input by topology, nothing subtracted. Signal and threshold reach the slicer through mirrors of equal units.
     - bench rect (zero_pct at every corner and over 8 seeds, rows rect_zero and rect_zero_mismatch); mismatch rows of the receiver
     - yes, all corners and 8 seeds (sign-off run)
   * - R4-2
     - A slew-limited detector attack gave 44 % of attack spread at tt and 149 % at ff_hot.
     - serious
     - First-order log-domain attack I_A (i_in / i_env - 1) from a ratio pair, boosted eight times while clamped and below 0.6 of the knee.
     - bench attack at four carrier phases, every corner (row attack_spread); bench peakdet (level spread)
     - yes, all corners (sign-off run)
   * - R4-3
     - The lvt exponentiator left weak inversion near I_MAX, so the loop gain at 1 mV was 30 % below that at 20 mV; eight parallel copies leaked 62 nA at ff_hot.
     - serious
     - Eight regular-threshold PMOS units of W 5, L 8 um behind an lvt follower; gate slope within 10 % of its mean from I_MAX / 60 to I_MAX and 0.1 % leakage at zero gate drive.
     - bench ctrl on the drawn controller (rows ctrl_gate_slope, ctrl_off_leakage, ctrl_gain_span); crossings
     - yes, all corners, extracted; crossings run once
   * - R4-4
     - The rectifier pair's tail followed the VGA's gain-dependent common mode into triode at ss_cold, and the envelope range read 10.9 dB there.
     - serious
     - The rectifier's input is DC-blocked with its own common mode; its input devices keep about 550 to 620 mV beyond vdsat at the crest.
     - bench rect (margin_mv, row rect_margin at ss_cold); row envelope_range
     - yes, all corners (sign-off run)
   * - R4-5
     - The noise row was referred to the coil's EMF, not to the preamp input where the amplitudes are taken.
     - minor
     - The row keeps the larger EMF-referred figure; the bench also prints the figure referred to the preamp input through the carrier gain.
     - bench noise (in_uv and in_preamp_uv)
     - yes, ss_hot (sign-off run)
   * - R4-6
     - White noise ten times the receiver's own density toggled SLICE tens of times with no carrier.
     - minor
     - A fixed threshold floor of about 2.5 nA. It does not stop the toggles: the noise's crests lie above the knee, so the loop lets the clamp go and regulates on the noise, and the held value follows it.
     - bench listen with a seeded noise source (rows listen_quiet and listen_toggles)
     - yes, all corners; toggles listed as unmet
   * - R4-7
     - The VGA gave 0.93 dB of gain per dB of i_gain near 1 mV and 1.02 at 20 mV.
     - minor
     - A 3.9 kohm degeneration under the gain-current diode and a 50 nA standing current in the Gm1 mirror: 0.96 to 0.99 at every corner.
     - bench vga on the drawn VGA (rows vga_law_slope_min and vga_law_slope_max, vga_gain_span); crossings
     - yes, all corners, extracted; crossings run once
   * - R5-1
     - A class-B stage fed about 1 nA through small capacitors crosses its dead zone late and spikes, so peak over mean and the threshold ratio move with corner.
     - serious
     - A gain stage with resistor degeneration ahead of the cells, each fed through 3.9 pF into its low-impedance node; half-waves of 12 to 16 nA at 30 mV, peak over mean within 4 % of its tt value.
     - bench rect (pm_30, pm_70, half_na); bench wake prints the threshold over the filtered on-level
     - yes, all corners (sign-off run)
   * - R5-2
     - A DC-blocking capacitor charging through the rectifier at enable looks like a loud carrier and lifts the held value past the settle budget.
     - serious
     - While PRE is high (powered down, the preset, and short pulses after each clamp release) each class-B cell is tied to its amplifier output and each stage gate to its output, bypassing the rectifier. The VGA has no DC-blocking node left in the loop.
     - bench settle (held value at 150 us over its value ten chips later, row enable_settle)
     - yes, all corners (sign-off run)
   * - R5-3
     - The class-B stack does not fit 1.62 V with regular devices, and lvt mirrors leak back the carrier-off offset.
     - serious
     - lvt for the rectifying PMOS alone, regular-threshold mirrors.
     - bench rect at ss_cold (margin) and at ff_hot and 8 seeds (zero ratio)
     - yes, all corners and 8 seeds (sign-off run)
   * - R5-4
     - The knee sat near 1.2 mV, so 1 mV was clamped at ss_cold.
     - serious
     - The rectifier's gain stage sets the knee. Its degeneration of 0.4 Mohm a side places the 1.78 to 1 spread across corners inside the window: 0.347 mV at tt, 0.487 at ss_cold, 0.374 at ss_hot and 0.274 at ff_hot (.ci/run of commit b39da75).
     - bench knee (project row knee); bench attack prints the clamp state at 1 mV
     - yes, all corners (.ci/run of commit b39da75)
   * - R6-1
     - The VGA's output offset (up to about 225 mV over 8 seeds at I_MAX) comes from Gm1's offset current over Gm2, so it moves with i_gain during acquisition. It passes the rectifier's coupling capacitors as a step that its pseudo-resistors take milliseconds to remove, and the gain stage clips.
     - serious
     - Partly fixed. The VGA has an offset servo (design notes, VGA): a 4 nA transconductor on OUTP and OUTN integrates on 3.7 pF referred to VB and steers a correction pair, with a tail of i_gain / 21 plus 25 nA, between the gm1 drains, and its tail is boosted for about 35 us after enable. Over 8 seeds at tt (schematic) the output sits within 4.1 mV of its reference at I_MAX and at I_MAX less 34 dB, against -130 to +155 mV before. The offset that does not scale with i_gain (gm2's mirror, now degenerated by 1 Mohm, and the NB sinks) still shows after a fast fall of the gain: -42 to +4 mV 30 us after a 34 dB fall in 1 us, against -158 to +123 mV before. With the drawn VGA the mismatch rows are still missed, with the held value carried high after enable in the failing seeds while the output offset stays within a few mV.
     - bench vga (offset_mv, offset_low_mv, offset_step_mv); bench stability (vga_servo_max, vga_servo_min); mismatch rows envelope_mismatch, pattern_mismatch, pattern_mismatch_50mv, settle_mismatch, attack_mismatch
     - yes, 8 seeds at tt, commit 310373a. Schematic (`signoff sim signoff/argil.toml wake envelope attack settle --corner tt --samples 8 --schematic -j 4`): pattern_mismatch and pattern_mismatch_50mv 8 of 8, envelope_mismatch 3.28 to 3.79 dB, attack_mismatch 3.2 to 6.9 %, settle_mismatch 7 of 8 (708 us in one seed). Drawn VGA and controller (the same command without `--schematic`): pattern_mismatch 4 of 8, pattern_mismatch_50mv 6 of 8, envelope_mismatch 3.54 to 25.5 dB (4 seeds over 6 dB), attack_mismatch up to 891 % (3 seeds over 30 %), settle_mismatch 7.9 to 198 us in 4 seeds and no slicer edges in 4. The drawn VGA passes `signoff run signoff/argil_vga.toml` (SIGNOFF PASS). In the .ci/run of commit b39da75 (drawn, rectifier degeneration 0.4 Mohm): pattern_mismatch 5 of 8, pattern_mismatch_50mv 7 of 8, envelope_mismatch up to 14.1 dB, and the servo step is the largest in the stability bench (14.8 % at tt, 16.4 % at ff_hot, against 20); the remaining misses are R7-1.
   * - R6-2
     - With the knee at 0.10 to 0.22 mV the 20 to 40 mV step ran the gain 2 to 10 dB below the range where the VGA law and the exponentiator slope were checked, and the attack spread reached 229 %.
     - serious
     - The knee was raised to 0.33 to 0.55 mV by the rectifier's gain stage, and a loud acquisition no longer pumps the rectifier's bias because PRE pulses after each clamp release. The attack spread is now met at every corner.
     - bench attack (row attack_spread), bench knee
     - yes, all corners (sign-off run)
   * - R6-3
     - Enable to settled read 326 us at tt and 967 us at ff_hot, because the held value was carried above its settled value and only the slow release could bring it back.
     - serious
     - The boost is cut at 0.6 of the knee, and the detector's attack is blanked for about 10 us after each PRE pulse.
     - bench settle (row enable_settle, held value at 150 us)
     - yes, all corners (sign-off run)
   * - R6-4
     - The 1:4 divider ahead of Gm1 puts the coupling resistors' noise behind a gain of only 1.25, about 55 uV at the preamp input at ss and 70 C.
     - minor
     - Not changed. The row is met with less margin than planned.
     - bench noise (each contributor)
     - yes, ss_hot (sign-off run)
   * - R7-1
     - With the VGA's offset servo holding its output offset within about 4 mV, seeds 3, 6 and 7 of eight at tt with the VGA and controller extracted give no valid 1 mV frame. First read as a burst from Gm1's slowly settling input bias; runs with the VGA's, rectifier's, detector's and controller's nodes probed (wake decks of seeds 1 and 3, commit e3b7e40) showed otherwise. The boosted attack lifts the hold at about 8 mV/us, the boost reference VK sits within 1.5 mV of seed 3's knee (the controller's op-amp offset moves the knee), and the boost and clamp comparators let go 2.3 and 1.6 us late while OS lags the hold by 1 to 2 us. The clamp releases with OS 73 mV above VM, the gain falls by more than 10 dB in half a microsecond, the VGA turns the output common-mode slew into a 340 mV differential burst, and the hold settles far above its regulated value for the 9 ms release.
     - serious
     - Not fixed. Tried: faster clamp comparator, a 1 to 3 us pole on MG, ideal early boost ends (only 120 mV of OS or more passed), a second clamp comparator (R8), no boost (8 of 8 seeds, but enable_settle 453.7 us at ss_cold), VK at 0.3 of the knee, a faster VK comparator (design notes, "Boost carried past the knee under mismatch"). The fix needs a boost end referred to the controller's own knee ahead of the op-amp's lag, or a preset that tracks the knee.
     - mismatch rows pattern_mismatch, pattern_mismatch_50mv, envelope_mismatch, attack_mismatch, settle_mismatch; bench settle (clamp_release_us, held_150us_ratio)
     - yes, 8 seeds at tt; the misses are listed
   * - R7-2
     - enable_settle at tt read 8.6 us with the rectifier's degeneration at L = 880 um and 222.9 us at L = 860 um, because one chip near 220 us was sliced wrong in the second case. The figure is the time of the last wrong chip, so a single marginal chip moves it by 200 us.
     - minor
     - Not changed. L = 880 um is kept, and the held value over its late value at 150 us (0.99 to 1.05) is printed beside the figure.
     - bench settle (held_150us_ratio)
     - yes, all corners (sign-off run)
   * - R8-1
     - A 1 mV frame after several milliseconds of quiet: the hold has released below the second comparator's threshold, so the boost is on when the carrier starts. At that threshold the hold rises 2.2 to 2.8 times faster than at the knee, its 21 mV of margin lasts about 1 us, less than the op-amp's lag, and the new comparator adds its own 1 to 1.5 us. The envelope model puts the equivalent ideal early end at 10 to 100 mV of OS, no better than the 80 mV that failed, and the rectified signal then stays under half the held peak for 1.1 to 1.8 ms.
     - serious
     - The second comparator was dropped. The same case applies to the present boost, whose reference VK is a bias-current copy: a boost end referred to the controller's knee ahead of the op-amp (GL against a replica of the knee) or no boost at all, with a preset that tracks the knee.
     - none yet; a wake run after a quiet lead-in is not built
     - no
   * - R8-2
     - With CLAMP moved to the early comparator, the attack bench's clamp state at 1 mV would read "regulated" for any knee up to 1.9 mV.
     - serious
     - Moot, the second comparator was dropped; CLAMP still reports the clamp itself.
     - attack bench (clamp state at 1 mV)
     - yes, all corners (sign-off run)
   * - R8-3
     - After a cold enable the preset leaves OS within 150 mV of VM, so the early comparator never asserts and a cold-enable rerun passes because the boost is off, not because it ends early. Confirmed in simulation: OS floors 130 to 140 mV below VM at tt and 128 mV at ff_hot.
     - minor
     - The second comparator was dropped (design notes, "Boost carried past the knee under mismatch").
     - ctrl bench at ff_hot (no clamp edge with the second comparator)
     - yes, four corners, with the dropped circuit
   * - R8-4
     - The PMOS pair of the early comparator keeps only 0.10 to 0.15 V of tail headroom at sf and ss, 1.62 V, with VMD at 0.43 to 0.66 V.
     - minor
     - Moot, the second comparator was dropped.
     - none
     - no
   * - R8-5
     - Listening to noise alone, the hold rides the noise crests near the early threshold, and a comparator without hysteresis would toggle the boost on noise.
     - note
     - Moot for the dropped comparator.
     - bench listen (row listen_quiet)
     - yes, all corners (sign-off run)
   * - R8-6
     - The shift of the early threshold, a bias current times a res_high_po, tracks the thermal voltage only if the bias cell runs in weak inversion.
     - note
     - Moot, the second comparator was dropped.
     - none
     - no
   * - R8-7
     - The early comparator's internal nodes must be driven while powered down, or its inverter draws crossbar current.
     - note
     - Moot, the second comparator was dropped. The drawn version pulled its second stage low while powered down.
     - bench pd
     - no
   * - R9-1
     - The gap bench reads output over input in the first 10 us after the carrier returns, while the coil is still ringing up, so the chain's delay makes its figure read low and depend on the carrier phase.
     - minor
     - The figure is withdrawn from the datasheet and the README until it is read after the coil has rung up.
     - bench gap (row gap_gain_rise)
     - no
   * - R9-2
     - A pattern whose bit 0 is 1 ends with an off chip; with no carrier after the frame no SLICE edge closes it, so the correlator raised no IRQ.
     - serious
     - A run with no edge for 12 clocks is compared as if an edge had closed it.
     - bench logic (frames ending with the pattern, one bit off and random data, each with no carrier after)
     - yes
   * - R9-3
     - With EN low the log follower conducted from GL at VDD to VSS while IENV floated at its operating level, 1.58 uA after reception at tt and for good at ss_cold.
     - serious
     - A PMOS holds IENV at VDD while EN is low.
     - bench pd (after 400 us of reception; row powerdown_corners at every corner)
     - yes, four corners and two crossings
   * - R9-4
     - EN rising during a full carrier: the boosted attack carries the hold past its regulated value; SLICE settles in 260 to 969 us.
     - serious
     - Not fixed; repairs tried are in the design notes.
     - bench settle, EN at four chip phases
     - yes, four corners and two crossings
   * - R9-5
     - The preamble rule gave enable to settled only at sign-off corners (558.8 us); ff, 1.62 V, 0 C reaches 968.6 us.
     - serious
     - The datasheet gives that figure and a 1.22 ms preamble.
     - settle crossing run
     - yes, 02f22b8
