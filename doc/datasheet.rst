ARGIL wake-up receiver
======================

ARGIL is a 100 kHz wake-up receiver hard macro for SKY130 at 1.8 V. A resonant coil across INP and INN picks up an on-off keyed carrier at 4 kbit/s (125 us Manchester chips). The receiver amplifies it, holds its output envelope nearly constant over a 34 dB input range with a log-linear gain loop, slices the envelope into data on SLICE, and a wake-pattern correlator raises IRQ when the 16-bit pattern set on its pattern pins arrives. It is meant to listen while the rest of the chip sleeps, and to be duty-cycled through EN.

Block diagram
-------------

::

              EN --> bias --> reference currents, VCMI (= INN), ENB to every block
                        |
   coil ==+== INP --> preamp --> vga --> rect --+--> peakdet --+--> ctrl --> i_gain --> vga
   (Q=10) +== INN     14 dB     Gm1/Gm2   |i|   |    held log  |  log, x7, exp, hard min
                                                |              +--> threshold --+
                                                +--> RC filter -----------------+--> slicer --> SLICE --> correlator --> IRQ

The loop sets the VGA's gain current to i_gain = min(I_MAX, I_G0 (i_env / I_E)^-alpha) with alpha = 7, so the output envelope follows the input to the power 1/8. The peak detector is a first-order log-domain filter whose attack, I_A (i_in / i_env - 1), has one time constant in the log domain at every level. After EN the detector holds its output at a preset level below the knee for about 50 us while the rest of the chain settles, then acquires with an attack boosted eight times while the gain is clamped at its maximum and the hold is below a local knee reference. The slicer compares the RC-filtered rectifier current with half the held peak, with hysteresis and a small floor. The correlator samples SLICE with a 32.768 kHz clock, recovers the chips from the edge intervals and compares the last 32 chips with the Manchester form of the pattern.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - EN
     - input
     - receiver enable, active high, also the correlator's enable; low powers every branch down
   * - INP, INN
     - analog
     - coil terminals; INN is the coil return, held at VCMI by the bias block
   * - SLICE
     - output
     - sliced data, full CMOS swing
   * - CLK
     - input
     - 32.768 kHz correlator clock
   * - RST_N
     - input
     - correlator reset, active low (tied to EN in the benches)
   * - PATTERN[15:0]
     - input
     - wake pattern, first chip pair in bit 15
   * - IRQ
     - output
     - wake interrupt, held high until EN or RST_N falls

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Parameter
     - Range
   * - supply VDD
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 70 C
   * - coil
     - 2.533 mH with 1 nF across INP and INN, 159 ohm series (100 kHz, Q = 10)
   * - carrier
     - 100 kHz, on-off keyed, 4 kbit/s Manchester, gaps of at most 250 us
   * - input level
     - 0.5 to 50 mV peak at the preamp input
   * - clock
     - 32.768 kHz

Electrical characteristics
--------------------------

Unless noted, each figure comes from the .ci/run of commit 91129ee on a clean clone. The VGA and the gain controller were simulated from their extracted layouts and every other block from its schematic. Later commits up to the one that carries this page change only documents. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C), ss_hot (ss, 1.62 V, 70 C) and ff_hot (ff, 1.98 V, 70 C). Minimum and maximum are over those corners.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 14 22

   * - Parameter
     - Min
     - Typ (tt)
     - Max
     - Limit
     - Note
   * - active supply current, no carrier
     -
     - 6.25 uA
     -
     - 8 uA at tt
     - 4.89 uA at 1 mV, 4.29 uA at 50 mV
   * - power-down current
     - 0.50 nA
     - 0.99 nA
     - 13.2 nA
     - 50 nA at tt
     - worse of never enabled and 1 to 2 ms after 400 us of reception; maximum at ff_hot
   * - bias start-up
     - 18.0 us
     - 18.8 us
     - 20.9 us
     - 50 us
     -
   * - enable to settled SLICE, 1 mV
     - 260.3 us
     - 545.7 us
     - 558.8 us
     - 200 us
     - unmet at every corner; worst of EN at a chip boundary and EN at four phases of a carrier already running
   * - output envelope change, 1 to 50 mV
     - 3.52 dB
     - 3.63 dB
     - 3.77 dB
     - 6 dB
     -
   * - attack spread, 1 to 2 mV against 20 to 40 mV
     - 3.51 %
     - 7.95 %
     - 18.03 %
     - 30 %
     - worst of four carrier phases, extracted
   * - loop ring
     -
     - 0.001 dB
     - 0.001 dB
     - 1 dB
     -
   * - knee (clamp release on a slow ramp)
     - 0.274 mV
     - 0.347 mV
     - 0.487 mV
     - 0.25 to 0.5 mV
     -
   * - input noise, 50 to 200 kHz, maximum gain
     - 53.6 uV
     -
     - 55.3 uV
     - 80 uV at ss_hot
     - estimate from .noise, see below
   * - wake frame, 0.5, 1, 2.5, 5, 10, 20 and 50 mV
     -
     - detected
     -
     - detected
     - 0 bit errors at 1 mV at every corner
   * - VGA law, dB of gain per dB of i_gain
     - 0.964
     -
     - 0.997
     - 0.95 to 1.05
     - block bench, extracted

The Verilog-A envelope model of the loop, with its parameters taken from block simulations at the same corner, predicts the transistors' attack time constant within 3.27 % at tt, 6.78 % at ss_cold, 4.64 % at ss_hot and 10.47 % at ff_hot (limit 15 %), the worst of the 1 to 2 mV and 20 to 40 mV steps at carrier phase 0 (signoff sim of the model bench at each corner on commit 93029f5, VGA and controller extracted). The model and its parameters are described in the envelope model document.

The VGA occupies 84,963 um² and the gain controller 69,899 um² in their drawn layouts, both clean in DRC (Magic's full rules and the kit's KLayout deck) and matched in LVS (netgen).

Noise
-----

ngspice devices are silent in a transient, so the noise is an estimate from a .noise analysis at the transient's operating point with the gain at its maximum. Two reference points are printed, because the coil's resonance lifts the carrier between its EMF and the preamp input. The specification's row refers the noise to the coil's EMF source (in_uv), and the same output noise is also referred to the preamp input through the carrier gain (in_preamp_uv). The figures come from signoff sim of the noise bench at four corners on the circuit of commit e3b7e40, the VGA and controller extracted.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Row figure (in_uv)
     - At the preamp input
     - Density at 100 kHz
   * - ss_cold
     - 53.58 uV
     - 38.06 uV
     - 10.36 nV/rtHz
   * - ss_hot
     - 55.33 uV
     - 38.87 uV
     - 10.63 nV/rtHz

At tt and ff_hot the bench's operating point ends with the clamp released, so it refuses to integrate and gives no figure there; the specification's row is held at ss_hot only. The largest generators at ss_hot are the preamp's input pair (17.4 uV each) and the VGA's Gm1 pair (16.6 to 16.7 uV each).

Application
-----------

The coil and its 1 nF tuning capacitor sit across INP and INN with no other parts, and INN needs no external bias. EN high starts the bias in about 20 us, the detector's preset runs for about 50 us, and SLICE carries data within the enable-to-settled time above. A wake frame needs a preamble of Manchester bits that lasts at least the enable-to-settled time plus one bit ahead of the pattern. Enable to settled reaches 968.6 us at ff, 1.62 V, 0 C, the latest of the four sign-off corners and the two crossings run (signoff sim of the settle bench on commit 02f22b8; the circuit is unchanged since), so the preamble must last at least 1.22 ms (five bits); with mismatch it can take longer, as the unmet rows below show. The benches send eight 1 bits. The correlator should be reset with EN, so that every enable starts a fresh history, and IRQ stays high until the next reset. With the clock at 32.768 kHz each chip lasts 4.096 clocks; the correlator accepts edge intervals of two, three and four chips within windows of 6 to 10, 11 to 14 and 15 to 18 clocks. IRQ rises at the SLICE edge that ends the pattern's last chip or, where no edge follows that chip, 12 clocks after the edge that began it, so a frame may end with the pattern.

Unmet rows and open items
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Row
     - Best figure
     - Cause
   * - enable to settled SLICE, every corner
     - 260.3 us at ss_cold to 558.8 us at ff_hot, against 200 us; 968.6 us at ff, 1.62 V, 0 C (corner crossing, signoff sim on commit 02f22b8)
     - when EN rises during a full carrier chip the boosted attack carries the hold past its regulated value
   * - wake at 1 mV, 8 mismatch seeds at tt
     - 4 of 8
     - the boosted attack carries the hold past the knee
   * - envelope change, 8 seeds at tt
     - 7 of 8 within 6 dB (3.57 to 4.37 dB), one at 10.9 dB
     - same cause
   * - attack spread, 8 seeds at tt
     - 7 of 8 within 30 % (5.28 to 18.27 %), one at 173 %
     - same cause
   * - enable to settled, 8 seeds at tt
     - 1 of 8 within 200 us (184.3 us); three give no value
     - same cause
   * - SLICE toggles on noise alone (project row)
     - 28 to 50 toggles in 3.5 ms, none raise IRQ
     - noise crests at ten times the receiver's density reach the 0.5 mV sensitivity

The unmet rows, with every attempt made on them, are listed in the sign-off pending list, and the design review table gives each failing case.

Plots
-----

.. image:: argil_vga_layout.png

.. image:: argil_ctrl_layout.png

The two layouts above are drawn by their Magic scripts; the controller's picture predates its power-down PMOS on IENV and is not redrawn yet. The curves of envelope against input, attack at both steps, enable to settled SLICE, noise density and the wake frame at 1 mV are not redrawn for this circuit yet: ``make plots`` draws the wake frame and the envelope from the last sign-off run, and the pictures of them kept in the repository are from the first receiver.
