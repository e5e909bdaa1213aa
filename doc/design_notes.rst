Design notes
============

Failures met while building the receiver, each with its cause and the fix that is now in the schematics. Figures are from ngspice runs at tt, 1.8 V, 27 C unless a corner is named.

Preamp
------

Low gain with the pair's well at VDD
   The first preamp gave a gain of 2.3 instead of about 5. The lvt pair sat with its sources near 0.9 V and its well at VDD, so the body effect lowered its transconductance, and 300 kohm loads were too small. The pair now has its own well tied to the tail node and 500 kohm loads, which gives 13.2 dB (4.6) at 0.6 uA a side.

VGA
---

Gain limited by the output conductance of gm1
   With a plain NMOS pair the VGA gain saturated near 25 dB whatever gm2 was, and the gain followed i_gain with a slope of only 0.86 near I_MAX. The drain conductance of the pair (about 30 to 50 nS at 250 nA, even at L = 4 um) was comparable to gm2. NMOS cascodes on the pair restored a slope of 0.95 from I_MAX down to 100 nA.

Pair in triode at I_MAX
   With the input bias and the cascode bias taken from equal lvt diodes, the cascode sources sat at the tail voltage and the pair had no drain-source voltage at 1 uA. The input bias is now a regular-vt diode (inputs near 0.83 V, tail near 0.29 V) and the cascode bias an lvt diode.

Slow start of the input bias
   While powered down the bias nodes were pulled to VDD. At enable the coupling networks had to be discharged through a 25 nA sink, and the Gm1 inputs took more than 150 us to come down. The bias nodes are now held at VSS while off and are pulled up by their diodes at enable.

Power-down current through the bias diodes
   Holding those nodes at VSS left their diode-connected PMOS devices fully on: the receiver drew 41.9 uA with EN low (the power-down row allows 50 nA). Each diode now has a PMOS switch in series from VDD, opened while off. The power-down bench then gave 1.25 nA at tt and 41.8 nA at ff_hot.

Output offset that moved with the gain
   With the gm2 reference taken from a separate diode, the gm1 mirror saw different drain voltages at different i_gain, and the output offset moved with the gain. When the clamp let go the step passed the output high-pass and the detector held a peak 50 mV too high, so the gain stayed 10 dB low for a millisecond. The reference is now the mirror's own diode node, so both mirror devices see equal drain voltages at every gain. That node moves with i_gain, and the rectifier takes it as its reference too.

Slow mirror at low i_gain
   A W = 8, L = 8 um mirror put about 1 pF on its gate node. When i_gain fell quickly the output device kept sourcing the old current and the output jumped by 40 mV. The mirror is now W = 2, L = 4 um.

Offset current beyond the range of gm2
   Under mismatch (tt_mm, 6 fixed seeds, operating point at I_MAX) the VGA output sat 47 to 248 mV from its reference, because the offset current of a W = 10, L = 1 um pair and a weak-inversion mirror exceeded the 20 nA that gm2 could carry. Most mismatch samples of the wake bench then gave no slicer edges. The pair is now W = 40, L = 4 um, the mirror W = 2, L = 10 um (strong inversion at I_MAX), and gm2 carries 100 nA a side with 14 Mohm of degeneration. Eight seeds then gave 17 to 115 mV, within gm2's linear range. The input bias diode was widened so that the tail keeps 0.16 V at ss, 1.62 V, 0 C with the larger pair.

Offset of the output high-pass
   The gm-C resistor of the output high-pass, a 5 nA OTA with L = 2 um devices, had 2 mV of systematic offset from drain-induced barrier lowering, so the rectifier saw an asymmetric carrier. Its devices are now L = 8 um.

Resistor body capacitance on the output
   With the output high-pass removed, gm2's input device had its drain on OUTP, so the end capacitance of its 10 Mohm degeneration resistor (about 0.6 pF) loaded the output and put the pole near 50 kHz. Gm2's output is now taken from its reference side through a mirror, and its input device drains to VDD.

Gain law bent near I_MAX
   The pair's gm over current falls about 10 % from 20 nA to 1 uA and the tail copy sags with its drain voltage, which gave 0.93 dB of gain per dB of i_gain near I_MAX. Tying the body to the source or widening the pair did not help. A 3.9 kohm resistor under the tail diode adds a boost that grows with current and cancels the bend, and a 50 nA standing current through the mirror diode removes the rise at low i_gain. The law is now 0.96 to 0.99 dB per dB at every corner.

Mirror too narrow at ss_cold
   A W = 1, L = 10 um output mirror put OUTN at 0.58 V at ss, 1.62 V, 0 C and crushed the pair's tail, so the slope fell to 0.56. The mirror is now W = 4, L = 10 um.

Output wiring of the drawn VGA
   Full-width output tracks gave 252 fF on the output node and a 68 kHz pole in the extracted netlist. The output devices are now clustered, gm2's gates reach the middle track bundle, and gm2's resistor is shorter, which gives 136 to 146 fF and a 128 to 174 kHz pole.

Output offset that stepped with the gain
   Gm1's offset current over gm2 put the output 104 mV below to 155 mV above its reference at I_MAX in 8 fixed seeds at tt (schematic), and a fall of i_gain from I_MAX to I_MAX less 34 dB moved it by -158 to +123 mV within 30 us. The VGA now has an offset servo. A transconductor of about 4 nA senses OUTP against OUTN on a pair of W = 1, L = 1 um units a side and integrates on 3.7 pF referred to VB. Its node SERVO drives one gate of a correction pair whose drains are the gm1 drains and whose other gate is at VB. The correction pair's tail is a 1:21 copy of i_gain, so the correction scales with the gain like the offset of gm1's pair and mirror, and stays right when i_gain moves. Over 8 fixed seeds the output now sits within 5 mV of its reference at I_MAX and at I_MAX less 34 dB.

Offset servo at the input bias resistor
   The first plan set the bias end of Rb1 from the integrator. That loop carries gm1's whole gain (40 dB at I_MAX) and the 18 kHz pole of the input coupling, so a crossing near 15 kHz needs C/Gm of about 1.6 ms. With mirrors fast enough to keep their poles above the crossing, that is about 35 pF, or a tail of 0.2 nA on 4 pF. The correction pair puts about 18 dB of gain in the loop at I_MAX instead, and leaves the coupling pole out of it.

Servo at its rail at low i_gain
   With the 1:21 copy alone as the correction pair's tail, 1 nA was left at I_MAX less 34 dB. That could not hold the part of the offset that does not scale with i_gain (about 4.5 nA from gm2 and the standing currents, nominal), so SERVO went to 0.02 V and the output sat 23 mV off. A 25 nA NB copy now runs beside the copy of i_gain. It also keeps the servo's crossing within a factor of three over the gain range: the stability bench gives a 63 % time of 8.5 us at I_MAX (crossing near 19 kHz) and 26.7 us at I_MAX less 34 dB (6 kHz), both without overshoot.

Offset left by the gm2 mirror
   An input-referred correction cannot remove the part of the offset that does not scale with i_gain, so a fall of the gain still shows it until the servo catches up. Injecting 1 mV into each gate showed the gm2 mirror (lvt W = 2, L = 4 um at 100 nA) as the largest source, about 44 mV per device at one sigma, ahead of the NB sinks (about 7 mV each) and the standing part of the gm1 mirror (13 mV). With the servo alone, the step 30 us after a 34 dB fall spread over -59 to +23 mV (sigma 32 mV). A 1 Mohm resistor under each gm2 mirror device drops 0.1 V and gives -47 to +4 mV (sigma 17 mV), with the law at 0.97 to 1.03 dB per dB. The nominal step is -14 mV, from the 100 nA sinks on OUTP working at a higher drain voltage than the gm2 tails that they return.

Servo slew after enable
   SERVO starts at VB, because its capacitor is referred to VB and both are held at VSS while powered down, so every enable starts from zero correction. At 4 nA the transconductor slews at about 1 mV/us, and a seed with 150 mV of offset at I_MAX still showed 55 to 90 mV 40 us after EN in hand-run decks. In the settle bench over 8 seeds at tt (schematic, commit 92dac69) the offset was still falling when the detector's preset ended: four seeds settled only after 467 to 716 us, because the held value was carried 7 to 10 % above its later value, and one gave no slicer edges. A timer now adds about 12 nA to the servo's tail after enable: BOOST is held at VDD while powered down and a 25 nA NB copy empties 0.7 pF, so the boost ends about 35 us after EN at tt, 55 us at ss_cold and 20 us at ff_hot (hand-run decks of the VGA alone). The same bench then gave 8.2 to 193 us in seven seeds and 708 us in one, where the held value still ends 11 % high after the clamp lets go.

MIM larger than the generator draws
   The kit's MIM generator refuses sides over 30 um, so the integrating capacitor is two 30 x 30 um units.

Peak detector
-------------

Preset too slow to charge the hold
   The preset level was first a plain diode carrying 9 nA, which charges the 10 pF hold at under 1 mV/us. A source follower now drives the preset, with a pull-down so that its loop can also lower the hold.

Comparator driven backwards by its own pull-up
   Disabling the attack by pulling the comparator output to VDD forward-biased the output device into the mirror and drew 20 uA during the start-up hold. The attack is now disabled by a switch in the steering path.

Boosted attack carried past the knee
   With the boost controlled by CLAMP alone, the hold reached 2.5 times the knee before the controller (4 to 5 us of lag) let the clamp go, and the gain stayed 11 dB low for a millisecond at 1 mV. The boost is now also cut by a local comparison of the hold with a reference just above the knee.

Model bin with a negative Pclm at ss
   Three W = 0.42, L = 20 um devices of the peak detector fall in a bin whose Pclm is negative at ss, and ngspice stopped with a fatal parameter check at both ss corners, so no bench with the detector ran there. They are now L = 18 um, which no longer trips the check.

Proportional attack with a PMOS regulator
   The first proportional attack held the input-side device of the ratio pair with a follower regulated by a PMOS. Its node sat above the pair's common source, the input device went into triode, and the held value came out about 1.5 times the crest. The follower is now an NMOS shunt with a PMOS tail.

Release current three times too large
   The release mirror gave 127 pA and a release time constant of 3.3 ms. Three diode units now set about 50 pA, for 8.9 ms at tt and 5.7 ms at ff_hot.

Preset that followed the bias current
   The preset level grew with the bias current, so at ff_hot the hold started above the knee and the loop ignored the 1 to 2 mV step. The preset source is now L = 9 um, which sets 4.6 nA.

Boost carried past the knee with the drawn controller
   With the VGA and controller extracted, the boosted attack took the hold from the preset to 21 nA (1.5 times the knee) about 15 us after the preset ended at tt, before the boost comparator and the controller let go. The gain then sat about 10 dB low, the rectifier input stage was driven into its rail, and SLICE stayed low for the whole settle run. The boost reference VK is now the held log at 8.3 nA (0.6 of the knee): a 50 nA copy of the reference diode into six held-log units. The plain attack carries the hold the rest of the way, and the held value approaches its final value from below.

Rectifier input stage left saturated by a loud acquisition
   From a cold enable at 20 mV the VGA output swings rail to rail while the clamp is on, and the coupled swing at the rectifier's input gates (up to 2.07 V) pumps the pseudo-resistor bias. The input pair was then left off on one side for milliseconds, the loop regulated the small residual output with the VGA at 0.4 V peak, and a 20 to 40 mV step reached the hold as a burst (tau_hi 11 to 15 us against tau_lo 30 us at tt). Entering 20 mV through a slow ramp gave 27 us against 29 us. After the clamp lets go the detector now raises PRE in a short train of pulses of about 4 us, each of which ties the rectifier's gates to their outputs again. The train runs from a ramp of the same source type as the timer, inside a window that restarts at every clamp release, so the count of pulses holds at every corner. The hold's attack is blanked during each pulse and for about 10 us after it, because the rectifier's coupling cells put out a burst when they are let go, which lifted the held value by 20 % at ff_hot.

Attack unit and reference made from unequal devices
   The attack unit I_1, the pair's tail and the boost reference were W = 0.42 um lvt copies of the W = 2 um reference diode, so their ratio moved with corner through the narrow-width effect. Each is now a copy of the reference diode itself, divided by equal NMOS units (I_1 is 50 nA shared by four W = 1, L = 4 um diodes, the tail is one 50 nA unit).

Enable into a carrier already running
   A duty-cycled receiver is enabled at a moment unrelated to the transmitter, so the carrier can be on at full amplitude when EN rises. The settle bench first started the carrier with EN on a chip boundary, so the coil was still ringing up when the preset ended and the hold was approached from below. With alternating chips running from 200 us before EN, and EN rising at 0, 1/4, 1/2 and 3/4 of a chip, the same circuit settles in 545.7 us at tt (EN 3/4 of a chip in), 260.3 us at ss_cold, 464.0 us at ss_hot (first on-pulse two chips long) and 558.8 us at ff_hot (signoff sim of the settle bench at the four corners on commit 02f22b8, VGA and controller extracted), and in 367.6 us at ss 1.98 V 0 C and 968.6 us at ff 1.62 V 0 C (the same on the crossing configuration). At tt with EN 3/4 of a chip in, the preset ends with the carrier at full amplitude and the gain clamped at I_MAX, and the boosted attack carries the hold past its regulated value before the boost comparator (10 nA tail) and the clamp comparator let go, about 6.5 and 4.5 us after their crossings in the hand-run decks below. The held peak then sits above the crests, half of it lies above the rectified chips, and the gain climbs back only at the release rate. In those decks the preset level reads a held 17 nA at ff_hot, at the knee (13 to 17 nA), and 3.3 nA at ss_cold. At the ss corners the preset lasts up to 100 us and the plain attack, capped by its tail, is slow.

   Tried, each on the settle bench at the four corners with signoff sim (worst of the six runs, tt, ss_cold, ss_hot, ff_hot): the boost comparator's tail and load five times wider (W = 2 instead of 0.42 um): 166.2, 437.3, 263.1 and 319.9 us; at ss_cold the boost now ends at 10.2 nA against 14.2 nA settled and the plain attack needs until 280 us after EN to reach the knee. The same with VK one held-log unit fewer (0.72 of the knee): 319.2, 291.5, 192.5 and 612.3 us. The same with a two-level attack, two units instead of one while the gain is clamped above VK: 321.1, 349.9, 263.3 and 643.5 us. Earlier decks edited by hand and run with ngspice at the four corners and both crossings gave, with the wider boost comparator and a preset source of W = 2, L = 4 um at a fifth of the bias: 200, 292, 263 and 333 us (307 and 135 us at the crossings); with the preset at a seventh, VK one unit fewer and 250 kohm between the attack's injection node and the hold, to end the boost on a lead of the hold: 187, 452, 263 and 316 us (432 and 97 us). Each moves the miss from one EN phase or corner to another. Not fixed, and the circuit is left as it was: acquisition into a full carrier needs a preset that lands within a few mV of the knee at every corner, or a boost that ends against the controller's own knee ahead of its lag (design review R7-1).

Averaging a current through a 0 V source
   The current through a 0 V source rings from step to step in an ngspice transient. Taking its absolute value before averaging showed 150 to 200 pA of false leakage on the hold node, so the block bench averages first.

Controller
----------

Oscillation with no envelope
   With no carrier the controller oscillated at about 285 kHz between 0.85 and 1.35 V. The 5.5 Mohm feedback resistor carries about 0.2 pF of its own, which adds lag inside the loop, and the Miller capacitor had been cut to 36 fF for speed. A 0.1 pF capacitor across R2 and a 0.13 pF Miller capacitor made it stable at every envelope level.

Comparator stage too weak for an inverter
   The 5T comparators in the controller and the slicer could not pull their outputs past an inverter's threshold because of their input common mode. A second gain stage, a single transistor with a current-source load, now follows each of them.

Exponentiator out of weak inversion
   The lvt PMOS of W = 14.6, L = 1 um needed 5.0 mV of gate per dB at 19 nA and 7.3 mV per dB at 1 uA, so the loop gain at 1 mV was about 30 % below that at 20 mV. A wide regular-threshold PMOS (W/L = 80) still bent by 18 % in this model. Eight units of W = 5, L = 8 um (W/L = 5 in all) keep the gate slope within 10 % of its mean from I_MAX / 60 to I_MAX at every corner, with 0.09 % leakage at zero gate drive at ff_hot.

Regular-threshold log device without headroom
   With a regular-threshold log device and a follower, the IENV node went to 0 V at ss_cold. The log device stays lvt, and an lvt NMOS follower with its own clamp reference (one exponentiator unit carrying I_MAX / 8) reaches the regular-threshold exponentiator.

Follower at its rail at ss_hot
   A regular-threshold NMOS follower left the op-amp at its output rail at ss_hot, and the slope deviation read 13 %. The follower is lvt, and R1 and R2 were doubled so that the follower's bias no longer limits the output range.

Power-down path through the log follower
   With EN low the power-down switch pulls GL to VDD, and the log follower (source GL, gate IENV, drain VSS) then conducted whenever IENV sat a threshold below VDD. IENV floated in power-down, because the log diode is off with its gate at VDD and the detector's output device is off once its hold has discharged, so after reception it kept its operating level. The pd bench, which had only held EN low from time zero, read 1577 nA at tt and 5034 nA at ss_cold from 1 to 2 ms after EN fell following 400 us of reception at 1 mV (signoff sim of the pd bench). A minimum PMOS now pulls IENV to VDD while EN is low, so the follower is off whatever the hold left. The same bench then read 0.99 nA at tt, 0.50 nA at ss_cold, 1.32 nA at ss_hot and 13.2 nA at ff_hot, the worse of the never-enabled and after-reception cases, with the controller extracted.

Rectifier
---------

Mirror ratios off by bins
   Copies of 1, 2 and 4 times a unit, drawn as wider devices, came out 1 : 1.66 because the widths fall in different model bins, and a 16 nA pedestal appeared at the slicer input. Every ratio is now made of equal unit devices, and the mean branch current that is subtracted comes from a replica pair and replica winner-take-all with both inputs at the reference.

Winner-take-all limit cycle and slow hand-over
   With L = 8 um devices the winner-take-all node carried about 1.3 pF, and the loop oscillated at 800 kHz with no input. Capacitors on the branch nodes stopped it, but the hand-over at each zero crossing then became so slow that the copies fell below the mean branch current. Unit devices of W = 1, L = 2 um removed both faults.

Rectifier sinks out of saturation
   The slicer's filter resistor first returned to VSS, so the subtracting sinks worked at 50 mV of drain voltage and behaved as resistors. Both slicer resistors now return to a common node near 0.5 V.

Slicer threshold
   The threshold is a fraction of the held peak, so the ratio depends on how the rectified average relates to the crest after the real rectifier. At 27 mV of VGA output the on-level of the filtered signal was 56 mV above its off-level, against 79 mV for the held peak through the matched resistor. The threshold is now 2/8 of the held peak (40 % of the on-level) while SLICE is high and 3/8 (60 %) while it is low.

Spiky class-B output
   The first class-B cells were fed through 0.75 pF from the resistor-loaded gain stage. A cell floats in its dead zone, so current flowed only after each crossing and peaked, and peak over mean came out 3.5 with a 72 fF compensation capacitor on the amplifier output and 2.0 without. Each cell is now fed through 3.9 pF, so the stage's signal current flows straight into the cell's low-impedance node, with no compensation capacitor and two load units to slew across the dead zone. Peak over mean is 1.55 to 1.66 at every corner.

Fast mirror units that did not match
   W = 1, L = 1 um output mirror units were fast enough but gave 19 % spread of the crest under mismatch. W = 2, L = 2 um units give 9 %, and the output ratio was raised to make up the 10 % of crest they lose.

Slicer comparator offset
   A W = 8, L = 4 um comparator pair on 3.7 Mohm resistors had an offset of up to 15.9 % of the filtered on-level under mismatch. Doubling the resistors and the pair's area brought it to 5.2 %, and with the later input levels it is below 3 %.

Mismatch draws in a hand-run deck
   A copy of a run folder's deck run by hand lacks the sign-off tool's compatibility mode. Nominal results agree, but mismatch draws do not, so mismatch figures are taken only from the sign-off tool's own runs.

Knee too low after the controller change
   With the new controller the clamp let go at 0.13 mV at tt and 0.10 to 0.22 mV across corners, because the undegenerated input stage (gm of about 4.5 uS a side) gave the detector its release current at only 11 to 22 mV of VGA output. A first try with 1 Mohm of source degeneration on a 300 nA tail cut the transconductance tenfold, and at the 12 mV bench level the class-B cells and the W 2, L 2 mirrors carried 1 to 3 nA, too little to follow a 100 kHz half-wave (peak over mean 1.1). The stage now has 0.5 Mohm a side (two units in parallel) on a 600 nA tail, and the output diodes are four units, so IPK is half of each branch. The knee moved to 0.31 mV at tt, and the regulated VGA output to 30 to 70 mV, where the block bench now drives the rectifier.

Knee spread at 0 C
   Source degeneration left the rectifier's crest spread from ss_cold to ff_hot at 1.5 to 1 (8.6 against 12.9 nA at 30 mV), because the degeneration resistor and the bias current both follow the resistor corner. The knee itself spreads 2 to 1, and most of the remainder is temperature: ss_cold and ss_hot share their process and resistor corner but release at 0.51 and 0.34 mV, while the rectifier's crest differs by 8 % between them. Doubling the class-B amplifier current or enlarging the coupling capacitor moved the ss_cold crest by less than 2 %. The spread of 1.67 to 1 fits inside the window of 2 to 1, so the gain was moved instead. With the degeneration units at L = 880 um (0.4 Mohm a side, 18 % more transconductance) the knee read 0.340 mV at tt, 0.471 at ss_cold, 0.356 at ss_hot and 0.280 at ff_hot. With the VGA's offset servo the spread grew to 1.78 to 1 (0.487 mV at ss_cold, 0.274 at ff_hot). Units of L = 860 um centred it (0.480 and 0.270 mV), but enable_settle at tt then read 222.9 us, because one chip near 220 us was sliced wrong, against 8.6 us with L = 880 um, so L = 880 um is kept (signoff sim of the knee and settle benches, VGA and controller extracted). The loop regulates the rectifier's output current, so the class-B cells carry the same currents at the regulated level as before, and the VGA output at regulation is about 15 % lower.

Slicer toggling on noise
   On the listening bench the noise at ten times the receiver's own density (148 uV rms across the coil) reaches above the knee at tt and ff_hot, so the loop lets the clamp go and regulates on the noise, and the held peak follows the noise crests. A fixed floor cannot separate that case from a carrier. Raising the rising threshold to 7/8 of the held peak (three hysteresis units) halved the toggles (16 at tt, 14 at ff_hot) but cost two preamble bit errors on the wake frame at 1 mV at tt, because the threshold then sat above the chips while the held value overshot after enable. The slicer keeps one hysteresis unit, and the toggles remain.

Layout
------

Comparator slowed by track coupling
   In the first drawn controller the clamp comparator let go about 15 us late and the gate jumped about 20 mV at the hand-over, at every corner. 10 to 30 fF of coupling between long metal3 tracks at a 1 um pitch (K2 to KZ, K1 to K2, CLAMP and CLB onto VE) was the cause. The tracks are now at a 2 um pitch, the comparator comes first in both rows, and the comparator and exponentiator gates reach the middle bundle without a riser. The drawn comparator still lets go about 5 us later than the schematic's, at 28.9 against 28.5 nA of IENV at tt.

Clamp chatter from the track order
   An intermediate track order put VE, an op-amp input, between CLAMP and CLB, and the clamp chattered at release (gate slope deviation 43 %). The op-amp's nodes are now kept away from the logic nets.

Metal stubs colliding in a shared bundle
   NMOS and PMOS metal2 stubs collided where both rows reach the same track bundle of the VGA, so the PMOS source and drain stubs run on metal4. Tap distances (LU.2, LU.3) were met by adding taps wherever a device edge would pass 13 um from the last one.


Loop dynamics
-------------

Attack spread and ring
   The attack bench at tt gave the 1 to 2 mV step a 63 % time of 10.0 us and the 20 to 40 mV step 7.6 us, a spread of 32.8 %, with 1.8 dB of ring on the high step. The detector's attack is slew-limited in the log domain, so its speed depends on how far the crest is above the hold, and the high step reaches the VGA output compressed (3.9 dB). Halving the attack current cut the ring to 0.1 dB but widened the spread to 43.5 %. Lowering alpha from 11 to 9 gave 39.2 % and 0.84 dB. The halved attack current is kept, because it meets the ring row. With the VGA resized for mismatch the sign-off run gave 44.1 % at tt, 47.6 % at ss_hot, 149 % at ff_hot and 22.4 % at ss_cold, so the spread row is listed as unmet.

Correlator
----------

Pulse-width split of three-chip intervals
   Splitting a three-chip interval by the measured on-pulse width fails at 45 us of duty distortion: a one-chip pulse stretched by 45 us and a two-chip pulse shortened by 45 us both count 6 clocks. The split now follows from the previous run (three chips less the previous run), which duty distortion does not change.

No interrupt when the carrier stops after the pattern
   The match was taken only at the SLICE edge that closes the run holding the pattern's last chip. With bit 0 of the pattern at 1 that chip is carrier off, so with no carrier after the frame no edge came, and every such pattern raised no IRQ (the logic bench with frames ending at the pattern: all nine patterns with bit 0 at 1 missed, all seven with bit 0 at 0 woke). The benches had hidden it by sending two zero bits after every pattern. A run with no edge for 12 clocks, longer than any Manchester run with 45 us of duty distortion and jitter, is now compared as if an edge had closed it. After the change the logic bench passes 1208 checks with no failure, the flow reports no violation and 0.405 ns of slack at the slow corner and 0.131 ns at the fast one (522 cells), and the wake bench at tt detects every level from 0.5 to 50 mV (signoff sim of the wake bench at tt).

Benches
-------

Keying source that kept rising
   An ngspice B-source pwl() extends its last segment beyond the last point. A 20 to 50 mV step written that way kept growing, and the preamp outputs swung from -0.7 V to 1.8 V. Keying waveforms are now PWL voltage sources generated by benches/frame.tcl, and steps end on a flat segment.

Logic bench status hiding its count
   The sign-off logic bench ran the correlator's Icarus bench with -N, so a failing bench ended with status 1 before its counts were taken, and the planted fault corr_fill_wrap (265 failed checks) read as a bench with no value rather than as a failed logic_bench row (.ci/run of commit e31f132). The sign-off bench now runs it without -N, so the counts always reach the row, and make test keeps -N.

Time-outs with a run on every core
   The .ci/run of commit 247d622 cut every run of the attack, envelope, wake and listen benches at its time-out, and its spec check took 5626 s. On this machine 0.6 ms of the receiver takes 23 s on one free core and 47 s with eight runs at once, so benches sized on one core ran out of time with a run on every core. Every time-out is now tripled, and the attack bench steps at 0.2 us like the other whole-receiver benches instead of 0.1 us, which halves the largest share of the sign-off run.

Noise bench settling with the clamp off
   The detector's start-up timer, its re-zero pulse train and the bias kick have no unique DC state. The noise bench's operating point at every corner settled with PRE high and CLAMP low, away from maximum gain, so its post step refused to integrate. A transient of the same deck settles within 1.5 ms with the clamp high and PRE low. The bench now finds each operating point by 1.5 ms of transient from power-up (ngspice's optran), after which the signal path sits within 10 mV of the transient's end state. The figure is 54.4 uV at ss_hot (signoff sim of the noise bench at four corners, VGA and controller extracted).

Boost carried past the knee under mismatch
   With the VGA and controller extracted, seeds 3, 6 and 7 of eight at tt give no valid 1 mV frame (signoff sim of the wake bench at tt with 8 samples, commit e3b7e40). In seed 3 the preset ends at 51 us and the boosted attack lifts the hold from 0.425 V to 0.454 V in 4 us, about 8 mV/us. The boost reference VK (0.452 V) lies only 1.5 mV below this seed's knee, because the controller's op-amp offset moves the knee by a few mV of the hold, and the reference's comparator (10 nA tail) lets the boost go 2.3 us after the hold crosses VK. The controller's OS lags the hold by 1 to 2 us and its clamp comparator by another 1.5 us, so the clamp lets go with OS 73 mV above VM and the gain falls by more than 10 dB within half a microsecond. The VGA's output common mode moves with the gain, and OUTP follows it only through Gm2 (C/gm near 5 us), so the fall shows as a 340 mV differential burst that charges the hold further. The hold stops at 0.462 V, alpha turns the excess into a gain current 0.14 V lower on its gate than at the clamp (about 30 dB), and the 9 ms release keeps SLICE low for the frame. These runs also show that the earlier reading, a burst from the VGA's slowly settling input bias, was wrong: VB rises 30 mV between 25 and 100 us in passing and failing seeds alike, and the burst begins at the clamp release.

   Tried on the same decks, edited by hand and run with ngspice as the sign-off runs them (seed 3 first, then all eight): a clamp comparator with four times the tail released 0.9 us after the crossing instead of 1.6 us and still failed; 1 and 3 Mohm in series with MG (a level-free pole of 1 to 3 us) left bursts of 220 and 167 mV; an ideal comparator ending the boost 15, 30 or 80 mV of OS below the knee failed, and 120 mV passed all eight seeds. A second comparator in the controller, on OS against VM less 150 mV, was drawn (DRC and LVS clean) and passed all eight seeds, but only because OS cannot fall more than 130 to 140 mV below VM, so it never asserted after the preset, and the ctrl bench found no clamp edge at ff_hot; it was dropped (design review R8). Removing the boost passed all eight seeds but gave enable_settle 453.7 us at ss_cold and 306.3 us at ss_hot. VK at 0.3 of the knee left one bit error in seed 3. A VK comparator with five times the current failed seeds 3 and 6 and gave 341.5 us at ss_cold. Not fixed: the boost has to end a set fraction below the controller's own knee, decided ahead of the op-amp's lag (GL against a replica of the knee), or the preset has to track the knee closely enough that no boost is needed.
