Corner crossings
================

The sign-off corners put slow devices with high resistors and capacitors at the low supply, and fast devices with low ones at the high supply. The crossings below pair the other ends of the ranges that the specification allows. They are defined in ``benches/crossings.toml``, which includes the sign-off configuration and adds five corners. Each block's shortest bench was run once at the first four of them, outside CI, with the VGA and the controller extracted from their layouts.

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
   * - ff_cold_low
     - ff
     - 1.62 V
     - 0 C
     - low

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

Rectifier, slicer and peak detector
-----------------------------------

Run: ``signoff sim benches/crossings.toml rect peakdet --corner ss_cold_high,ff_hot_low,ss_low_rc,ff_high_rc --samples 0`` on commit eedf3ed (bias, rectifier, detector and slicer from their schematics). The rectifier bench drives the rectifier as from the VGA output at 30 and 70 mV, and its second slicer reads the comparator offset. The detector bench feeds a rectified 100 kHz current through a PMOS mirror.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_low_rc
     - ff_high_rc
     - Limit
   * - rectifier output with the carrier off over its output at 30 mV (%)
     - 0.11
     - 2.14
     - 0.10
     - 2.92
     - at most 5
   * - peak over mean at 30 mV
     - 1.681
     - 1.551
     - 1.639
     - 1.657
     - 1.411 to 1.725
   * - peak over mean at 70 mV
     - 1.656
     - 1.593
     - 1.647
     - 1.610
     - 1.452 to 1.775
   * - smallest half-wave at 30 mV (nA)
     - 12.3
     - 15.3
     - 14.8
     - 12.7
     - at least 10
   * - input pair headroom at 70 mV (mV)
     - 639
     - 521
     - 602
     - 532
     - at least 50
   * - slicer comparator offset over the on-level (%)
     - 0.15
     - 0.54
     - 0.26
     - 0.23
     - at most 10
   * - slicer edges on keyed 70 mV chips
     - 4
     - 4
     - 4
     - 4
     -
   * - detector attack time constant (us)
     - 331
     - 271
     - 276
     - 339
     -
   * - held value over the crest, normal and high level
     - 0.915 and 0.906
     - 0.948 and 0.925
     - 0.930 and 0.922
     - 0.902 and 0.891
     -
   * - release time constant (ms)
     - 15.2
     - 5.6
     - 9.4
     - 8.8
     -
   * - leakage into the hold over the release current (%)
     - 16.9
     - 7.1
     - 10.4
     - 10.5
     -

Every row held. The detector's own attack time constant is 271 to 339 us at the crossings, outside the plan's 100 to 150 us target, which is not a row; the loop's attack rows are run at the sign-off corners. The knee bench needs the whole receiver and was not run at the crossings.

Enable to settled and the wake frame
------------------------------------

Run: ``signoff sim benches/crossings.toml settle --corner ss_cold_high,ff_cold_low --samples 0`` and ``signoff sim benches/crossings.toml wake --corner ff_cold_low --samples 0`` on commit 02f22b8, with the VGA and the controller extracted and every other block from its schematic. The settle bench runs EN into chips that start with it, into a first on-pulse two chips long, and at 0, 1/4, 1/2 and 3/4 of a chip into chips running since 200 us before EN; the figure is the latest of the six.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_high
     - ff_cold_low
     - Limit
   * - enable to settled SLICE, 1 mV (us)
     - 367.6 (EN on a chip boundary into running chips)
     - 968.6 (first on-pulse two chips long)
     - at most 200
   * - the same, carrier starting with EN (us)
     - 105.5
     - 968.6
     -
   * - wake frame at 0.5, 1 and 50 mV
     -
     - detected
     - detected
   * - wake frame at 2.5, 5, 10 and 20 mV
     -
     - 2.5 mV not detected, the others detected
     - detected

Enable to settled misses at both crossings, as at the sign-off corners (design review R9-4). At ff_cold_low the 2.5 mV frame raises its IRQ once, after the pattern, with no error in the pattern, but three preamble bits are wrong while the loop settles, so the wake bench does not count it as detected.
