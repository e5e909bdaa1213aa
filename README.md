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

Figures from the schematic (no layout yet) at the typical corner unless a corner is named. Each comes from the sign-off run named beside it (`signoff run signoff/argil.toml`, whose report is build/signoff/argil/report.json).

RESULTS_TABLE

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
