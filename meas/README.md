# Bench measurements

The benches run an ngspice deck in its own run folder and then call one
module of this package from the project root, with the environment variable
SIGNOFF_DIR naming that folder. The module reads the raw files that the deck
wrote there and prints its figures on standard output, one per line, as
`name = value` with a plain number and no unit. The modules use numpy,
spicelib and the Python standard library.

A figure is printed only when every figure of the call has been measured. A
missing or damaged raw file, a missing vector, a measurement that finds no
crossing and any value that is not finite make the module print nothing on
standard output, give the reason on standard error and exit with status 1.
Option errors exit with status 2.

## 1. Loop gain (`python3 -m meas.loop`)

### 1.1 Probe

The loop is broken with the probe of M. Tian et al., "Striving for
small-signal stability" (IEEE Circuits and Devices Magazine, 2001). Node
`drive` faces the driving output (the pass-device drain) and node `vout`
faces the rest of the loop. The probe is placed as follows.

```
Vprobe  drive  vout   DC 0  AC 1
Iprobe  0      drive  DC 0  AC 0
```

Iprobe pushes its current into `drive`. The deck runs the AC analysis twice
and writes both plots into `loop_<label>.raw`, run 1 first
(`write loop_20m.raw ac1.all ac2.all`). The settings of the two runs are
listed below.

| Run | Vprobe | Iprobe | Set by                                             |
|-----|--------|--------|----------------------------------------------------|
| 1   | AC 1   | AC 0   | the netlist                                        |
| 2   | AC 0   | AC 1   | `alter vprobe acmag=0` and `alter iprobe acmag=1`  |

### 1.2 Loop gain and margins

With A = i(vprobe) and B = v(drive) of run 1, and C = i(vprobe) and
D = v(drive) of run 2, the loop gain is

```
X = 2 (A D - B C) + B + C
T = X / (1 - X)
```

T is positive at low frequency for negative feedback. The phase margin is
180 deg plus the phase of T, unwrapped from the lowest frequency, at each
0 dB crossing. Level and phase are interpolated linearly in log f. When the
gain crosses 0 dB more than once, every crossing is evaluated and the
smallest margin is reported with its frequency.

The sweep must start where the phase of T is within 90 deg of zero and must
end below 0 dB. In run 1, v(drive) - v(vout) must be 1, and in run 2 it must
be 0. A reversed Vprobe or swapped runs therefore fail. A probe that is
mirrored as a whole gives the same T, because T is symmetric in the two
probe nodes.

### 1.3 Files and figures

The module reads every `loop_*.raw` in SIGNOFF_DIR. The label is the part of
the file name after `loop_` and may hold lower-case letters, digits and `_`.
Each file holds two AC plots with the vectors `frequency`, `i(vprobe)`,
`v(drive)` and `v(vout)`. A deck that limits its vectors must therefore save
these (`.save v(drive) v(vout) i(vprobe)`). The options `--source`, `--node` and
`--return-node` rename the probe source and its two nodes. With
`--expect 0,1m,20m` exactly the listed loads must have a file, so that a
load which the deck did not write cannot drop out of `pm_min_deg`.

The figures are listed below, with the worst case first.

| Figure             | Unit | Meaning                                         |
|--------------------|------|-------------------------------------------------|
| `pm_min_deg`       | deg  | smallest phase margin over all files            |
| `pm_<label>_deg`   | deg  | smallest phase margin of one file               |
| `ugf_<label>_hz`   | Hz   | 0 dB crossing that sets `pm_<label>_deg`        |

## 2. Load step (`python3 -m meas.step`)

The module reads `loadstep.raw`, a single transient plot with the vectors
`time` and `v(vout)`. The options are listed below.

| Option          | Default        | Meaning                                         |
|-----------------|----------------|-------------------------------------------------|
| `--rise`        |                | start of the rising load edge, s                |
| `--fall`        |                | start of the falling load edge, s               |
| `--edge`        |                | edge duration, s                                |
| `--window`      |                | measurement window from the edge start, s       |
| `--level-span`  | `--edge`       | span before an edge for the settled level, s    |
| `--settled-tol` | 1e-3           | largest VOUT movement within that span, V       |
| `--file`        | `loadstep.raw` | raw file in SIGNOFF_DIR                         |
| `--vector`      | `v(vout)`      | output vector                                   |

The settled level is the time-weighted mean of VOUT over the level span
before an edge. Each edge is judged against its own level, over its window.
The undershoot is the largest fall of VOUT below the level after either edge,
and the overshoot is the largest rise above it after either edge. A dip after
the load release (the pass device driven off while the divider discharges
VOUT) is therefore undershoot, and a rebound after the rising edge is
overshoot. The four parts are printed after the two figures, so a bench
record shows which edge set each of them.

VOUT must leave its level downwards after the rising edge and upwards after
the falling edge. The direction is taken at the first crossing of a band of a
quarter of the largest excursion in the window, so a ringing rebound or a
post-release dip of up to four times the first move is accepted. An inverted
load step, swapped edge times or a record in which VOUT does not move fail
instead of giving plausible figures.

The figures are listed below, in the order in which they are printed.

| Figure               | Unit | Meaning                                       |
|----------------------|------|-----------------------------------------------|
| `undershoot_mv`      | mV   | larger of the two undershoot parts            |
| `overshoot_mv`       | mV   | larger of the two overshoot parts             |
| `undershoot_rise_mv` | mV   | dip below the level after the rising edge     |
| `undershoot_fall_mv` | mV   | dip below the level after the falling edge    |
| `overshoot_rise_mv`  | mV   | peak above the level after the rising edge    |
| `overshoot_fall_mv`  | mV   | peak above the level after the falling edge   |

## 3. Start-up (`python3 -m meas.step settle`)

The module reads `startup.raw`, a single transient plot with the vectors
`time` and `v(vout)`. The start time is given by the bench, which knows its
own stimulus, as the later of EN rising and VIN crossing 2.2 V.

| Option     | Default       | Meaning                                       |
|------------|---------------|-----------------------------------------------|
| `--start`  |               | time from which settling counts, s            |
| `--band`   | 0.02          | band as a fraction of the final value         |
| `--file`   | `startup.raw` | raw file in SIGNOFF_DIR                       |
| `--vector` | `v(vout)`     | output vector                                 |

The final value is the time-weighted mean of VOUT over the last 2 % of the
record. The settling time runs from the start time to the last moment VOUT
is outside the band, interpolated between samples. It is zero when VOUT is
inside the band from the start time on, and the module fails when VOUT is
still outside the band at the end of the record.

| Figure        | Unit | Meaning                                    |
|---------------|------|--------------------------------------------|
| `settle_us`   | us   | settling time from the start time          |
| `vout_peak_v` | V    | highest VOUT of the whole record           |

## 4. Noise contributions (`python3 -m meas.noise`)

The module reads `noise_sources.raw`, the spectral plot of a noise analysis
run with a points-per-summary argument (`noise v(vout) Vref dec 20 10 100k 1`),
which holds the contribution of every noise generator of every device at
every frequency. The deck must set `sqrnoise` before the analysis. In squared
units a negative contribution keeps its sign, whereas the root that ngspice
takes otherwise turns it into nan. A model that returns negative thermal
noise would make the output noise read low without any warning.

The check fails when any contribution is negative or not finite, and lists
the generators concerned on standard error. It also fails on a plot in root
units or one without device contributions. The option `--file` names another
raw file in SIGNOFF_DIR.

| Figure                  | Unit | Meaning                                       |
|-------------------------|------|-----------------------------------------------|
| `noise_sources_checked` |      | number of generator contributions checked     |

## 5. Raw files

`meas.rawfile.read()` returns the plots of an ngspice raw file in file order.
Binary and ASCII files, real and complex plots, padded and unpadded plots and
several plots written back to back are read. Variable names are lower-case
and complex plots give complex arrays, scale included. A file that is cut
short, a header line that is missing, repeated or unreadable, an unknown flag
or attribute, a variable list that disagrees with `No. Variables` and a value
that is not finite raise `RawFileError`.

The fields of a variable line are split at tabs, as ngspice writes them,
because the noise generators of OSDI devices have names with spaces
(`onoise_n.xr.nr1_body thermal noise`). A variable line without tabs is
unreadable. A name listed twice raises `RawFileError` unless
`unique_names=False` is given, which the per-device summary of a noise
analysis needs, because PSP lists two flicker generators under one name. A
lookup by such a name gives the first of its vectors.

The values are decoded by `RawRead` of spicelib 1.6.4, which is installed
with `python3 -m pip install spicelib==1.6.4`. Every error that RawRead
raises becomes a `RawFileError`, and so does a plot, vector or point count
that differs from the headers. The module walks and checks every header
before RawRead reads the file, because RawRead alone accepts the damaged
files listed below.

| Damage                                                | RawRead alone          |
|-------------------------------------------------------|------------------------|
| header of a later plot cut short                      | drops the plot         |
| bytes after the last plot                             | ignores them           |
| `No. Points` too large in a binary plot before others | misreads the next plot |
| `No. Variables` that disagrees with the variable list | reads the list         |
| unknown flag or attribute, wrong variable index       | reads the plot         |
| last ASCII value cut short, surplus ASCII rows        | reads the plot         |
| NaN or infinite value                                 | passes it through      |
| empty file                                            | returns no plot        |

RawRead expects a full row at every point, and it keys the vectors of a
plot by name. A repeated name therefore fails in a binary plot and gives the
last of its vectors twice in an ASCII one. An unpadded plot is padded with
zeros, and the vectors of a plot with a repeated name are numbered, in a
temporary copy of the file, which RawRead then reads. The names of the
original header are kept in the plot.

## 6. Tests

The checks are run with `python3 -m pytest -q tests/test_meas_*.py`. The
decks in `tests/cases/meas_*.cir` are run by ngspice in a temporary folder
during the tests, so no raw file is kept in the repository.
