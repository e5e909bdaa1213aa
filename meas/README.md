# Measurement package

The `meas` package turns ngspice waveform and noise tables into the figures that the benches print as `name = number` lines. It is plain Tcl 8.6 and is loaded with `lappend auto_path meas` followed by `package require meas 1.0`. Every procedure lives in the `meas` namespace.

All quantities are in SI units: times in seconds, frequencies in hertz, levels in volts. Waveforms are passed as two lists of equal length, `times` and `values`, with time never decreasing. Values between samples are found by linear interpolation, and window means use the trapezoid rule, so the uneven time steps of a transient are weighted correctly.

## Reading tables

A bench writes its waveforms with `set wr_singlescale`, `set wr_vecnames` and `wrdata`. The first line of the file names the columns and every following line holds one number per column.

| Procedure | Result |
|---|---|
| `meas::read_table path` | dictionary from column name (`time`, `v(slice)`) to a list of doubles, in file order |
| `meas::column table name` | the list of one column |

## Waveform figures

| Procedure | Result |
|---|---|
| `meas::envelope times values t0 t1` | peak carrier amplitude in the window, (max − min) / 2, so a DC level does not count |
| `meas::mean times values t0 t1` | time-weighted mean over the window |
| `meas::smooth times values width` | moving average over `width` seconds, on the same time grid |
| `meas::gain63 times values t_step t_final0 t_final1 ?-min_change 1e-6?` | dictionary with `tau`, `initial`, `final` and `overshoot` |

The window of `meas::smooth` is centred on each point, so it adds no delay, and it is cut short at the two ends of the record. A width of one ripple period (5 us for 200 kHz) removes the ripple completely. `meas::envelope` needs at least 8 samples inside its window.

For `meas::gain63`, `initial` is the mean over the 20 us before `t_step` and `final` is the mean over `[t_final0, t_final1]`. `tau` is the time from `t_step` to the first point at which the trace has covered 1 − 1/e (63.2 %) of the change, and it must be reached before `t_final0`. `overshoot` is the largest excursion past `final` in the direction of the change, between `t_step` and `t_final1`, as a fraction of the change. It is 0 when the trace never passes `final`. Rising and falling steps are handled alike.

## Edges

| Procedure | Result |
|---|---|
| `meas::edges times values ?threshold? ?-hyst fraction?` | list of `{time direction}` pairs, direction `rise` or `fall` |
| `meas::rises times values ?threshold? ?-hyst fraction?` | list of rising-edge times (for `v(irq)`) |

The threshold is 0.9 V unless given. Crossing times are interpolated. With `-hyst h` the trace must move `h` times the threshold beyond it before an edge is reported, which rejects chatter. The reported time is then the last crossing of the threshold itself, so hysteresis does not delay the edge. The first edge follows from the starting level of the trace, and edges always alternate.

## Data figures

The sent data is a list of `{t_start level}` pairs, one for each 125 us chip, with level 1 for carrier on. The carrier is taken as off before the first chip and in any gap between chips. Received edges come from `meas::edges`.

| Procedure | Result |
|---|---|
| `meas::latency edges sent ?-t_late 1e-3?` | dictionary with `rise` and `fall` latency |
| `meas::settle_time edges sent t_en ?-tol 25e-6? ?-t_late 1e-3?` | settle time after `t_en` |
| `meas::chip_errors edges sent latency_rise latency_fall t0 ?-initial level?` | dictionary with `chip_errors`, `bit_errors` and `first_error_time` |
| `meas::pulse_classes edges clock_period` | interval classes and pulse widths in clock periods |

The latency of each direction is the median delay from a sent edge to the received edge of the same direction nearest to it, taken over received edges after `t_late`. At least 2 edges of each direction are needed.

`meas::settle_time` collects error events over the whole sequence and returns the time of the last one, less `t_en`, or 0 when no event falls after `t_en`. The events are listed below.

| Event | Time of the event |
|---|---|
| received level differs from the sent chip at its middle plus the rising latency | sample time |
| sent edge with no received edge of its direction within `tol` of the sent time plus latency | sent time plus latency |
| received edge further than `tol` from every sent edge of its direction plus latency | received time |
| second received edge within `tol` of a sent edge that is already matched (the closer edge is kept) | received time |

Received edges after the end of the last chip are ignored because the carrier state there is not known.

`meas::chip_errors` samples every chip that starts at `t0` or later at its middle plus (`latency_rise` + `latency_fall`) / 2, which is the centre of the received chip for either level. A bit is counted as wrong when either of its chips is wrong, with chips paired from the first sent chip. The level before the first received edge is implied by that edge, or low when there is none, unless `-initial` gives it. `first_error_time` is the sample time of the first wrong chip, or an empty string when there is none.

`meas::pulse_classes` measures the intervals between consecutive rises and between consecutive falls and rounds each to a whole number of chips. Intervals of 2, 3 and 4 chips give the keys `c2_min`, `c2_max`, `c2_count` and so on, and any other length is counted under `other`. Rise-to-fall widths give `on_min`, `on_max` and `on_count`, and fall-to-rise widths give the `off` keys. Every time is divided by `clock_period` and is not rounded. The minimum and maximum of a class without intervals are empty strings.

## Noise and ratios

| Procedure | Result |
|---|---|
| `meas::integrate_noise freqs density f0 f1` | rms over `[f0, f1]` of a density in V/√Hz |
| `meas::integrate_noise_columns table f0 f1` | dictionary from column name to rms, for every column after the first |
| `meas::db a b` | 20 log10(a / b) |
| `meas::worst_ratio_db values` | 20 log10(max / min) of at least 2 values |

The density is squared and integrated with the trapezoid rule on the grid as written by `.noise`, and the band edges are interpolated on the squared density. `meas::integrate_noise_columns` takes the first column as the frequency, which is where `wr_singlescale` puts it.

## Errors

A procedure raises a Tcl error whose message begins with its own name (`meas::envelope: ...`) when a file or column is missing, a number is garbled or not finite, a record has fewer than 2 points, a window or band lies outside the record, or a list of edges or chips is malformed. No procedure returns 0 in place of a failure. Windows may overhang the record by one part in 10^9 of its span, because ngspice rounds the last time point.

## Tests

The tests are in `tests/meas` and run with `tclsh tests/all.tcl`, which runs every `.test` file under `tests/` and ends with a line of the form `N passed, N failed`.
