Envelope model
==============

The envelope model describes the gain loop by its equations, in Verilog-A (``model/argil_env.va``). It takes the same carrier at the preamp input as the transistors and rectifies it, so the detector charges only near the crests, as the transistor detector does. OpenVAF compiles it into ``build/model/argil_env.osdi`` (``make model``, part of ``make all``), and ngspice loads it through the ``osdi`` entry of the sign-off configuration. Every parameter is taken from block simulations at the corner by the ``model`` bench, and nothing is fitted to the loop's own attack, so the attack time it gives is a prediction.

Equations
---------

The front end is a tanh followed by a gain that follows i_gain behind the VGA's output pole:

   tau_p dv/dt + v = G_max (i_gain / I_MAX)^s V_c tanh(v_in / V_c), with tau_p = 1 / (2 pi f_p)

The rectifier is a power law about the 30 mV level of its block bench, i_rect = k V_r (|v| / V_r)^p.

The detector holds the natural log x of its output i_held. With e = max(i_rect / i_held - 1, 0),

   dx/dt = b e / (1 + e / e_max) / tau_a - 1 / tau_r

where b is the boost ratio while the gain is clamped and IENV is below 0.6 of the knee, and 1 otherwise. The factor 1 / (1 + e / e_max) is the attack pair's tail, which limits how fast a large step can charge the hold. The controller sees IENV = r i_held and sets

   ln i_gain = min(ln I_MAX, ln I_MAX - alpha u - curvature max(u, 0)^2), with u = ln(IENV / I_K)

followed by its own pole tau_c. The curvature term follows the controller's law, whose local power rises from 5.3 to 6.2 at the knee, by corner, to 7 or more at the bottom of the loop's range, so the loop gain is higher at loud inputs than at quiet ones. The exponentiating gate is reported as gate_slope times the dB that i_gain lies below I_MAX.

The slicer filters i_rect with tau_s and compares it with threshold_ratio times the on-level, where the on-level is (2 / pi) i_held / held_fraction. Hysteresis is 10 % of the on-level.

OpenVAF compiles continuous-time code only, so the minimum is a log-sum-exp with a width of 0.01 in natural-log units (a sensitivity of 1.00 at 1 mV), and the comparator is a state with a 0.2 us time constant that is fed back through the hysteresis term. The hold starts at a 10 pA floor, as after the detector's preset, and a deck that uses the model needs ``.nodeset v(held)=-25.3`` to find its DC solution.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Taken from
   * - gain_max, law_slope
     - gain from the preamp input to the VGA output at I_MAX below the pole, and dB of gain per dB of i_gain
     - least-squares line through the vga bench's nine 100 kHz gains, corrected for the pole
   * - vga_pole
     - VGA output pole
     - vga bench, pole_khz
   * - input_scale
     - tanh scale V_c of the front end (preamp and Gm1 together), referred to the preamp input
     - vga_level bench, gain at 40 mV over gain at 1 mV at a fixed i_gain of 15 nA
   * - rect_gain, rect_level, rect_power
     - detector copy's crest per volt at 30 mV, and its power law
     - rect bench, crests at 30 and 70 mV
   * - tau_attack
     - detector attack time constant
     - 63 % time of the held log after the peakdet bench's 1 dB step of rectified carrier, matched by the detector equation driven by the same recorded input current
   * - excess_max
     - attack pair's limit
     - rate of the held log 10 to 30 us after a 26 dB step of rectified carrier (peakdet_slew bench), matched the same way
   * - tau_release
     - release time constant
     - peakdet bench, tau_r_ms
   * - boost
     - boosted over plain attack current
     - peakdet bench, boost_ratio
   * - env_ratio
     - IENV over ITH
     - peakdet_slew bench, before the step
   * - alpha, curvature, i_knee
     - power of the control law at the knee, its rise above the knee, and IENV at the knee
     - least-squares parabola through ln i_gain against ln IENV in the ctrl bench's sweep, clamp released, from I_MAX / 60 to 0.9 I_MAX; the knee is where the parabola meets I_MAX
   * - i_max, tau_ctrl, gate_slope
     - clamp current, controller pole, gate mV per dB
     - ctrl bench, imax_ua, pole_us, slope_mv_db
   * - threshold_ratio, held_fraction
     - threshold over the filtered on-level, and held value over crest
     - rect bench at 30 mV, peakdet bench
   * - tau_slicer, hysteresis, boost_ref
     - 12 us, 0.1 and 0.6
     - design values, not extracted

The attack fit and the limit fit each use the other's result, so the bench takes them in turn four times. Both change by less than 0.1 % in the last pass at tt.

Model bench
-----------

``benches/model.tcl`` is a command bench that signoff runs once per corner. It runs the vga, vga_level, ctrl, peakdet, rect and peakdet_slew block decks at the corner through the corner's header and cells, reads the figures of their own posts, and prints each extracted parameter. It then runs the model on the two steps of the attack bench (1 to 2 mV and 20 to 40 mV at 1.5 ms, through 15.9 kohm) and the transistors on the attack deck itself at carrier phase 0, reads both with ``meas::attack_tau`` (the procedure that the attack bench uses), and prints attack_err_pct, the worse of the two steps' \|tau_model / tau_transistor - 1\| in percent. The attack row takes the worst of four carrier phases, and the model bench compares at phase 0 alone. A failed simulation, a missing file or an unreadable figure stops the bench with a non-zero exit.

Results
-------

Each corner was run by ``signoff sim signoff/argil.toml model --corner C`` on commit 93029f5, with the VGA and the controller extracted from their layouts and the other blocks as schematics. One corner takes 130 to 140 s with two simulations at a time. The transistor figures are at carrier phase 0.

.. list-table:: Attack time constants, model against transistors
   :header-rows: 1

   * - Corner
     - tau_a
     - alpha at the knee, curvature
     - 1 to 2 mV, model / transistors
     - 20 to 40 mV, model / transistors
     - attack_err_pct (at most 15)
   * - tt
     - 110.0 us
     - 5.99, 0.63
     - 28.82 / 28.11 us
     - 27.02 / 26.16 us
     - 3.27 %
   * - ss_cold
     - 136.1 us
     - 6.24, 0.19
     - 35.67 / 36.40 us
     - 35.08 / 37.63 us
     - 6.78 %
   * - ss_hot
     - 128.1 us
     - 5.35, 1.10
     - 37.70 / 39.54 us
     - 33.37 / 32.50 us
     - 4.64 %
   * - ff_hot
     - 90.5 us
     - 5.45, 1.35
     - 23.63 / 21.39 us
     - 20.60 / 18.97 us
     - 10.47 %

At ff_hot the model is about 10 % slower than the transistors at both levels, so the error there is an offset rather than a level dependence. The slicer's threshold ratio read in the rectifier bench's 30 mV window moves from 0.25 (ss_cold) to 0.53 (ff_hot). It does not enter the attack figure, and the model's slicer has not been compared with the transistors' slicer.

Not modelled
------------

The compression of the preamp and of Gm1 is lumped into one tanh at the input. The coupling networks, the VGA's offset servo, the detector's preset and the rectifier's hold at enable are not modelled, nor is mismatch. The slicer's filter and hysteresis are design values.
