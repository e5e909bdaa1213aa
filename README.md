# ARGIL

ARGIL is a 100 kHz wake-up receiver hard macro for SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C). A resonant coil (Q = 10) sits across INP and INN. The receiver amplifies the on-off keyed carrier, holds its output envelope nearly constant over a 34 dB input range with a log-linear gain loop, slices the envelope into data, and raises an interrupt when a 16-bit Manchester wake pattern (4 kbit/s, 125 us chips) arrives. The preamp, VGA, rectifier, peak detector, gain controller, slicer and bias are transistor-level xschem schematics on the SKY130 devices, the VGA and the controller are drawn in Magic, and the wake-pattern correlator is synthesisable SystemVerilog.

```
            EN --> bias --> reference currents, VCMI (= INN), ENB to every block
                      |
 coil ==+== INP --> preamp --> (1:4 C divider) --> vga --> rect --+--> peakdet --+--> ctrl --> i_gain --> vga
 (Q=10) +== INN     14 dB                          Gm1/Gm2  (C) x4 |i| | held log  |  log, x7, exp, hard min
                                                                    |   PRE ------>| (rect held at enable)
                                                                    |              +--> threshold --+
                                                                    +--> RC filter -----------------+--> slicer --> SLICE --> correlator --> IRQ
```

The gain loop follows i_gain = min(I_MAX, I_G0 (i_env / I_E)^-alpha) with alpha = R2/R1 = 7, so the output envelope goes as the input to the power 1/8. The rectifier takes the VGA output through 53 fF coupling capacitors into a resistor-loaded gain stage with its own common mode, and two class-B current-mode cells give the magnitude, so its output is zero at zero input and mismatch only scales it. The peak detector is a first-order log-domain filter: while the rectified current i_in is above the held i_env it charges the hold with I_A (i_in / i_env - 1), so its attack in the log domain has one time constant set by a bias current and does not depend on level. The exponentiating transistor is eight regular-threshold PMOS units of W 5, L 8 um in weak inversion, and the VGA's gain law is held within 0.96 to 0.99 dB per dB of i_gain by a small degeneration under its gain-current diode. A slow servo on the VGA's outputs steers a slice of i_gain between Gm1's drains, so the output offset stays within a few mV at every gain. While the detector presets its hold after enable, and in short pulses after each clamp release, its PRE output holds the rectifier's coupling nodes at their operating point.

The datasheet, `doc/datasheet.rst`, describes the macro for its user: pins, operating conditions, electrical characteristics over the corners, noise and application.

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit 91129ee with an empty HOME, which ended in SIGNOFF OPEN for `signoff/argil.toml` and SIGNOFF PASS for the two drawn blocks. Later commits change only documents and the pending list's texts. The VGA and the controller were simulated from their extracted layouts and every other block from its schematic (the sign-off tool's table calls such a mixed run schematic). Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C), ss_hot (ss, 1.62 V, 70 C) and ff_hot (ff, 1.98 V, 70 C).

| row | limit | tt | ss_cold | ss_hot | ff_hot | met |
|---|---|---|---|---|---|---|
| active current, amp 0 / 1 mV / 50 mV | at most 8 uA at tt | 6.25 / 4.89 / 4.29 uA | | | | yes |
| power-down current, the worse of never enabled and 1 to 2 ms after reception | at most 50 nA at tt (200 nA at ff_hot, stretch) | 0.99 nA | 0.50 nA | 1.32 nA | 13.2 nA | yes |
| enable to settled slicer output, 1 mV, worst of EN at a chip boundary and at four phases of a running carrier | at most 200 us | 545.7 us | 260.3 us | 464.0 us | 558.8 us | no |
| output envelope change, 1 to 50 mV | at most 6 dB | 3.63 dB | 3.52 dB | 3.77 dB | 3.69 dB | yes |
| attack spread, worst of four carrier phases | at most 30 % | 7.95 % | 3.51 % | 16.4 % | 18.0 % | yes |
| loop ring | at most 1 dB | 0.001 dB | 0.001 dB | 0.001 dB | 0.001 dB | yes |
| largest small-step overshoot of a loop amplifier | at most 20 % | 14.8 % | 9.95 % | 5.24 % | 16.4 % | yes |
| input noise, 50 to 200 kHz, at ss_hot (estimate from .noise) | at most 80 uV | | | 55.4 uV | | yes |
| bit errors of the wake frame, 1 mV | 0 | 0 | 0 | 0 | 0 | yes |
| wake detected, 1 and 50 mV, cold enable | detected | yes | yes | yes | yes | yes |
| wake detected, 2.5, 5, 10 and 20 mV (review case) | detected | yes | yes | yes | yes | yes |
| wake detected, 0.5 mV (stretch) | detected | yes | yes | yes | yes | yes |
| bias start-up | at most 50 us | 18.8 us | 20.4 us | 20.9 us | 18.0 us | yes |
| knee (review case) | 0.25 to 0.5 mV | 0.347 mV | 0.487 mV | 0.374 mV | 0.274 mV | yes |
| slicer toggles on noise alone, ten times the receiver's density (review case) | 0 | 50 | 28 | 38 | 46 | no |
| wake at 1 mV, 8 fixed seeds at tt | detected | 4 of 8 | | | | no |
| wake at 50 mV, 8 fixed seeds at tt (review case) | detected | 8 of 8 | | | | yes |
| envelope change, 8 seeds at tt | at most 6 dB | 3.57 to 10.9 dB | | | | no, 1 seed |
| attack spread, 8 seeds at tt | at most 30 % | 5.28 to 173 % | | | | no, 1 seed |
| correlator bench failures and unknown outputs after reset (Icarus) | 0 and 0 | 0 and 0 | | | | yes |

The block rows of the same run were all met at every corner: the VGA's law 0.964 to 0.997 dB per dB of gain current, the exponentiator's gate slope within 9.3 % of its mean, the rectifier's output with the carrier off at most 2.4 % of its output at 30 mV (1.0 % over 8 seeds), its peak over mean 1.57 to 1.66, its half-waves 14.4 to 18.7 nA, 611 mV of headroom at ss_cold, and the slicer comparator's offset at most 2.0 % of the on-level over 8 seeds.

The VGA's offset servo holds its output offset within about 4 mV over 8 seeds, but the mismatch misses remain. Runs with the loop's nodes probed trace them to the detector's boosted attack (design review, R7-1): under mismatch its knee reference can sit within a few mV of the controller's knee, both comparators and the controller's op-amp lag the hold by 1.5 to 2.3 us, and the hold is carried past the knee, where alpha and the 9 ms release keep the gain far too low for the frame. Seven repairs were tried and are recorded in the design notes; removing the boost cures the eight seeds but breaks enable to settled at ss_cold. Enable to settled is unmet at every corner when EN rises into a carrier that is already running (R9-4): the preset ends during a full chip and the boosted attack carries the hold past its regulated value, or the preset already lies near the knee; five repairs are recorded in the design notes, none holding at every corner. Every unmet row and every part not built yet is listed in `signoff/pending` with its reason.

## Drawn blocks

The VGA and the controller are drawn by `layout/argil_vga.tcl` and `layout/argil_ctrl.tcl`, Magic scripts that place the kit's devices with the kit's generators and hand-placed wires: Gm1 and Gm2 pairs, and the controller's op-amp and comparator pairs, as interleaved unit devices with dummies at the row ends. Each has its own configuration of kind analog (`signoff/argil_vga.toml`, `signoff/argil_ctrl.toml`), and in the run above both ended in SIGNOFF PASS: zero errors in Magic's full rules and the kit's KLayout deck, an LVS match in netgen, and their rows on the extracted netlist at every corner.

| block | area | row on the extracted block | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| VGA | 84,963 um² | gain span for 34 dB of gain current, at least 28 dB | 33.2 dB | 33.3 dB | 33.1 dB | 33.3 dB |
| controller | 69,899 um² | fall of i_gain for 6 dB of IENV above the knee, at least 28 dB | 40.0 dB | 39.8 dB | 38.5 dB | 39.6 dB |

`doc/argil_vga_layout.png` and `doc/argil_ctrl_layout.png` show the two layouts; the controller's picture was drawn before its power-down PMOS on IENV was added and is not redrawn yet. The corner crossings that the specification asks for were run once for every block's shortest bench (`doc/crossings.rst`), the VGA before its offset servo.

Every leaf schematic is drawn with wires, signal from left to right between a VDD rail above and a VSS rail below, with pairs and mirrors drawn mirrored. Labels remain for ports, bulks, the enable and bias lines, and a few control nets between groups far apart on the sheet.

## Envelope model

A Verilog-A model of the gain loop (`model/argil_env.va`, compiled by OpenVAF in `make all`) takes the carrier at the preamp input and follows the loop's equations. The `model` bench takes its parameters from block simulations at each corner and compares its attack time constant with the transistors'. Its equations, parameters and figures are in the Envelope model document of `doc/`.

## Use

| command | what it does |
|---|---|
| `make demo` | builds the netlists and the correlator, then runs the wake frame at typical at 0.5, 1 and 50 mV and prints its figures |
| `make check` | runs what CI runs (`.ci/run`): build, the test command, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make test` | the test command: the tcltest suites of the measurement code and the correlator's self-checking Icarus bench, ending in `N passed, N failed` |
| `make flow` | takes the correlator through the stock OpenROAD flow on sky130_fd_sc_hd in `build/flow/` and prints its routing violations, its worst slack at the slow and the fast library corner, and its cell count (the bench `flow`) |

The project needs these tools on the machine: ngspice 45 with its Icarus co-simulation library (ivlng) and OSDI support, OpenVAF, xschem, Magic, Netgen, KLayout, Icarus Verilog, Tcl 8.6, GNU make, Yosys, OpenROAD and OpenSTA with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the specification. `.ci/run` installs the Debian packages (tcl8.6, make) and stops with a clear message when one of the others is missing. gnuplot is needed only for `make plots`, which installs it from Debian's packages when run as root.

Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on the pending list, which is not a sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the seven leaf schematics, netlisted into `build/xschem/` |
| `layout/` | the Magic scripts of the drawn VGA and controller, written into `build/layout/` by `make layout` |
| `spice/` | `argil_rx.spice`, the receiver joining the leaves |
| `model/` | the Verilog-A envelope model, compiled into `build/model/` by `make model` |
| `rtl/` | the correlator and its d_cosim wrapper (one input vector, one output vector) |
| `flow/` | the correlator's configuration and constraints for the stock OpenROAD flow, a routing hook that counts unrouted nets, and `flow.tcl`, which runs the flow and times the result at each library corner |
| `benches/` | the sign-off benches (ngspice decks) and their Tcl posts, the block benches in `benches/blocks/`, the crossing corners in `crossings.toml`, and `frame.tcl`, which writes the keying waveforms and the seeded listening noise into `tests/cases/` |
| `meas/` | the measurement package in Tcl |
| `tests/` | tcltest suites, the correlator's Icarus bench, the generated test inputs, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations of the receiver and of the two drawn blocks, the locked limits and the pending list |
| `doc/` | design notes, the design review table, the corner crossings, the layout pictures and the plot script; `wake_1mv.png` and `envelope.png` are still those of the first receiver's run and are not redrawn yet |
