Corner crossings
================

The sign-off corners put slow devices with high resistors and capacitors at the low supply, and fast devices with low ones at the high supply. The crossings below pair the other ends of the ranges that the specification allows. They are defined in ``benches/crossings.toml``, which includes the sign-off configuration and adds four corners, and each block's shortest bench was run once at each of them, outside CI, with the VGA and the controller extracted from their layouts.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.98 V
     - 0 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ss_low_rc
     - ss
     - 1.62 V
     - 27 C
     - low
   * - ff_high_rc
     - ff
     - 1.98 V
     - 27 C
     - high

Bias, VGA, controller and loop amplifiers
-----------------------------------------

Run: ``signoff sim benches/crossings.toml bias vga ctrl stability --corner ss_cold_high,ff_hot_low,ss_low_rc,ff_high_rc --samples 0``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_low_rc
     - ff_high_rc
     - Limit
   * - bias start-up (us)
     - 17.6
     - 20.5
     - 20.8
     - 17.2
     - at most 50
   * - reference current (nA)
     - 43.0
     - 61.9
     - 61.0
     - 42.5
     -
   * - preamp tail source-drain voltage (V)
     - 1.04
     - 1.04
     - 0.72
     - 1.33
     -
   * - VGA gain span (dB)
     - 33.2
     - 33.0
     - 33.0
     - 33.2
     - at least 28
   * - VGA law, dB per dB
     - 0.972 to 0.987
     - 0.971 to 0.973
     - 0.969 to 0.978
     - 0.974 to 0.985
     - 0.95 to 1.05
   * - VGA output pole (kHz)
     - 164
     - 211
     - 218
     - 157
     - 120 to 200 (plan)
   * - controller gain span (dB)
     - 41.6
     - 37.5
     - 40.3
     - 39.5
     - at least 28
   * - exponentiator slope deviation (%)
     - 1.6
     - 8.4
     - 3.7
     - 3.6
     - at most 10
   * - exponentiator leakage over the smallest loop current (%)
     - 0.091
     - 0.074
     - 0.057
     - 0.099
     - at most 1
   * - I_MAX (uA)
     - 0.94
     - 1.26
     - 1.25
     - 0.91
     -
   * - largest small-step overshoot of a loop amplifier (%)
     - 5.2
     - 5.2
     - 5.2
     - 7.1
     - at most 20
   * - controller amplifier 63 % time, maximum and minimum gain (us)
     - 3.2 and 2.7
     - 2.5 and 2.4
     - 7.2 and 1.9
     - 3.2 and 5.7
     - at most 5 (plan)

Every row held. Two figures leave the plan's targets, which are not rows: the VGA's output pole reaches 211 and 218 kHz at the fast-device and low-capacitance crossings, and the controller's small-step response at ss_low_rc near the knee (7.2 us) and at ff_high_rc at minimum gain (5.7 us) is slower than the plan's 5 us for the controller's internal poles. The second is kept in mind for the attack rows, which are run at the sign-off corners.
