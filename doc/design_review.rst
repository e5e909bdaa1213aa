Design review
=============

Each finding of the plan reviews, with the case that fails, its severity, what was done about it, and the test or run that covers it. "Run" says whether that test has been run on the current circuit, and at which corners. The first rows come from the review of the first plan. The rows marked R2 are cases from a second reading of the plan, and the rows marked R3 come from the review of the plan as changed while building the first transistor-level receiver. The rows marked R4 come from the review of that receiver's sign-off runs, R5 from the review of the plan as changed for them, and R6 from a review of the repaired circuit against the specification and the changed plan alone, which worked each case by hand and with small single-stage ngspice runs and loop models.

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
     - The detector is built as a slew-limited log-domain attack, and tau_a is set from the measured loop attack. The model, when it comes, is to be fitted on a rectified carrier.
     - bench attack; model bench not built yet
     - attack yes, tt; model no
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
     - Not fixed yet. The threshold ratio was set from the typical chain (40 % of the measured on-level while SLICE is high, 60 % while low), and the offsets were not reduced.
     - mismatch rows pattern_mismatch, pattern_mismatch_50mv and settle_mismatch
     - yes, tt (sign-off run); listed as unmet
   * - R3-3
     - The slew-limited attack with alpha = 11 closes in microseconds, so the carrier phase at the step and the controller lag decide the attack figures and their spread.
     - serious
     - The attack current was halved, which meets the ring row. The spread is still unmet, and a proportional attack is not built.
     - bench attack; a sweep of the step over the carrier phase is not built
     - attack yes, all corners; phase sweep no
   * - R3-4
     - With a falling latency of 68 us, a sample at the sent chip centre reads every on-to-off chip as wrong.
     - serious
     - Already handled: the settle measurement samples each chip at its centre plus the rising latency, and the runs show latencies of 22 to 50 us.
     - tcltest cases of meas::settle_time; bench settle
     - yes, all corners
   * - R3-5
     - The envelope row does not say which node it measures, and the typical figure leaves little margin.
     - serious
     - The envelope bench measures the rectifier's input (OUTP against OUTN). The row is met at tt, ss_hot and ff_hot and missed at ss_cold, where the cause is not found yet.
     - bench envelope
     - yes, all corners
   * - R3-6
     - The 35 pA release has no leakage budget, and a short PMOS leaking into the hold at ff and 70 C would reverse it. With alpha = 11 a two-chip gap raises the gain by about 2 dB.
     - minor
     - Not addressed yet. The devices on the hold node are at least L = 1 um.
     - a DC leakage bench of the hold node at ff_hot and a gap bench are not built
     - no
   * - R3-7
     - With no carrier, input noise settles the held value near 3 nA, and the threshold then has no floor, so SLICE can chatter.
     - minor
     - Not addressed yet. ngspice transients carry no device noise, so no bench shows it.
     - an active bench with a seeded noise source at the input is not built
     - no
   * - R3-8
     - A class-A follower cannot charge the 10 pF hold to its preset within the 50 us start-up hold.
     - minor
     - Already handled: the preset is an NMOS source follower inside a loop, with a pull-down.
     - bench settle at every corner
     - yes, all corners
