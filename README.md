# ARGIL

ARGIL is a 100 kHz wake-up receiver hard macro for SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C). A resonant coil (Q = 10) sits across INP and INN. The receiver amplifies the on-off keyed carrier, holds its output envelope nearly constant over a 34 dB input range with a log-linear gain loop, slices the envelope into data, and raises an interrupt when a 16-bit Manchester wake pattern (4 kbit/s, 125 us chips) arrives. The preamp, VGA, rectifier, peak detector, gain controller, slicer and bias are transistor-level xschem schematics on the SKY130 devices, and the wake-pattern correlator is synthesisable SystemVerilog.

```
            EN --> bias --> reference currents, VCMI (= INN), ENB to every block
                      |
 coil ==+== INP --> preamp --> (1:4 C divider) --> vga --> (HP) --> rect --+--> peakdet --+--> ctrl --> i_gain --> vga
 (Q=10) +== INN     14 dB                           Gm1/Gm2   tau 7 us  |i|  |   held log   |   log, x11, exp, hard min
                                                                           |              +--> threshold --+
                                                                           +--> RC filter --------------------+--> slicer --> SLICE --> correlator --> IRQ
```

The gain loop follows i_gain = min(I_MAX, I_E (i_env / I_E)^-alpha) with alpha = R2/R1 = 11, so the output envelope goes as the input to the power 1/12. The detector's attack is a fixed current steered into a 10 pF hold in the log domain, so its speed in dB per microsecond does not depend on level.

## Results

All figures below come from one run: `.ci/run` on a clean clone of the commit that carries this README, which ran `signoff run signoff/argil.toml` (schematic netlists, no layout yet). Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C), ss_hot (ss, 1.62 V, 70 C) and ff_hot (ff, 1.98 V, 70 C).

| row | limit | tt | ss_cold | ss_hot | ff_hot | met |
|---|---|---|---|---|---|---|
| active current, amp 0 / 1 mV / 50 mV | at most 8 uA at tt | 5.21 / 5.11 / 3.46 uA | | | | yes |
| power-down current | at most 50 nA at tt (200 nA at ff_hot, stretch) | 1.25 nA | | | 41.8 nA | yes |
| enable to settled slicer output, 1 mV | at most 200 us | 37.2 us | 57.8 us | 52.6 us | 41.4 us | yes |
| output envelope change, 1 to 50 mV | at most 6 dB | 3.30 dB | 10.86 dB | 3.88 dB | 4.25 dB | no, ss_cold |
| attack spread, 1 to 2 mV against 20 to 40 mV | at most 30 % | 44.1 % | 22.4 % | 47.6 % | 149 % | no |
| loop ring | at most 1 dB | 0.09 dB | 0.81 dB | 0.01 dB | 0.00 dB | yes |
| input noise, 50 to 200 kHz (estimate from .noise) | at most 80 uV at ss_hot | | | 58.6 uV | | yes |
| bit errors of the wake frame, preamble included, 1 mV | 0 | 0 | 0 | 0 | 0 | yes |
| wake detected, 1 and 50 mV, cold enable | detected | yes | yes | yes | yes | yes |
| wake detected, 2.5, 5, 10 and 20 mV (review case) | detected | yes | yes | yes | yes | yes |
| wake detected, 0.5 mV (stretch) | detected | yes | no, 4 bit errors in the preamble | yes | no, 1 bit error in the preamble | no |
| bias start-up | at most 50 us | 18.8 us | 20.4 us | 20.9 us | 18.0 us | yes |
| correlator bench failures and unknown outputs after reset (Icarus) | 0 and 0 | 0 and 0 | | | | yes |
| mismatch rows (8 fixed seeds at tt) | as above | | | | | no |

The mismatch rows fail because carrier-off offsets in the rectifier and the slicer hold SLICE high or low in most samples. The stability bench, the envelope model, the correlator's OpenROAD flow, the layouts and the planted faults are not built yet. `doc/wake_1mv.png` (SLICE and IRQ over the frame at 1 mV, tt) and `doc/envelope.png` (VGA output envelope against input level, tt) are drawn by `make plots` from the runs of that same sign-off.

Rows not yet met, and parts not built yet, are listed in `signoff/pending` with their reasons.

## Use

| command | what it does |
|---|---|
| `make demo` | builds the netlists and the correlator, then runs the wake frame at typical at 0.5, 1 and 50 mV and prints its figures |
| `make check` | runs what CI runs (`.ci/run`): build, the test command, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make test` | the test command: the tcltest suites of the measurement code and the correlator's self-checking Icarus bench, ending in `N passed, N failed` |

The project needs these tools on the machine: ngspice 45 with its Icarus co-simulation library (ivlng), xschem, Icarus Verilog, Tcl 8.6, GNU make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the specification. `.ci/run` installs the Debian packages (tcl8.6, make) and stops with a clear message when one of the others is missing. gnuplot is needed only for `make plots`.

Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list, which is not a sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the seven leaf schematics, netlisted into `build/xschem/` |
| `spice/` | `argil_rx.spice`, the receiver joining the leaves |
| `rtl/` | the correlator and its d_cosim wrapper (one input vector, one output vector) |
| `benches/` | the sign-off benches (ngspice decks) and their Tcl posts, and `frame.tcl`, which writes the keying waveforms into `tests/cases/` |
| `meas/` | the measurement package in Tcl |
| `tests/` | tcltest suites, the correlator's Icarus bench, and the generated test inputs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review table and the plot script |
