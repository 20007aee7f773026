# 1.2 V core LDO for IHP SG13G2

This is a capacitor-less low-dropout regulator hard macro for the 1.2 V digital core rail of an IHP SG13G2 microcontroller. It delivers 0 to 20 mA from a 2.2 to 3.6 V battery rail over -40 to 125 C, with 100 pF of on-die MIM capacitance as its only output capacitor. All devices are thick-oxide (sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh, cap_cmim). The 0.6 V reference comes from outside the macro.

The loop uses current-buffer compensation as described in "An On-chip LDO Voltage Regulator with Improved Current Buffer Compensation" (Lv, Bian, Yue), sections II and III. Cc runs from VOUT through Rf into the source (XB) of the gain-boosted NMOS cascode of a folded-cascode error amplifier, so the compensation current reaches the pass gate without a Miller feed-forward path. A differentiator made of MF, Rf and the same Cc pulls current from the other folding node (XA) on a rising output.

Two additions carry the load step, which the differentiator cannot carry in this process. Adaptive bias from two replicas of the pass device adds 1/457 of the pass current to the error amplifier's tail, and three quarters of it to each folding sink, so the amplifier has 2.25 uA of tail at no load and 46 uA at 20 mA. The class-B path ldo_slew senses VOUT through 1.5 and 2 pF MIM capacitors and drives the pass gate with an NMOS pull-down and a PMOS pull-up, both off at rest, held off for 15 to 25 us after enable and above a window of pass current, and each holding the other off for 300 ns once it fires.

Every block is a hand-written SPICE subcircuit in `cells/`, and every row of the specification has a bench in `benches/`. The whole regulator is transistor level. The core (`ldo_core`: the error amplifier with its boosters, the compensation and ldo_slew) is drawn by `scripts/layout_core.py`, and every regulator bench simulates its extraction; the other blocks are simulated from their schematics with estimated wire loads between blocks.

## 1. Block diagram

```
  VREF --1k--> ldo_softstart --REFF--> (-) ldo_ota (+) <--VFB-- ldo_divider <--+
  EN   --1k--> ldo_bias --VBP, VBN, ENA, ENB                                     |
                      ldo_ota --GATE--> ldo_pass (4 mm sg13_hv PMOS) --> VOUT ---+--> ldo_cout 100 pF
                        ^XA    ^XB  ^replicas of the pass device     |   |
                        |      +--- Rf 1k --NCC-- Cc 1.5 pF ---------+   |
                        +--- MF (gate NCC), twin of MF on XB (ldo_comp)  |
                      ldo_slew: pull-down and pull-up on GATE <--1.5 pF, 2 pF--+
```

The error amplifier, the compensation and the transient path form `ldo_core`, the drawn unit. `ldo` is the top level with estimated wire loads on GATE, VOUT, VFB and REFF, the nets between blocks.

| Port | Direction | Description |
|---|---|---|
| VIN  | supply | battery rail, 2.2 to 3.6 V |
| VOUT | output | 1.2 V core rail, 0 to 20 mA |
| VREF | input  | 0.6 V reference |
| EN   | input  | enable, VIN domain, active high |
| VSS  | supply | ground |

## 2. Results

The table below gives every row of the locked limits at the typical corner (tt, 3.3 V, 27 C), with the worst case over the three CI corners (tt; slow_cold: ss, 2.2 V, -40 C; fast_hot: ff, 3.6 V, 125 C). Figures marked extraction come from `signoff run signoff/ldo.toml` on commit 31fff4f unless a note names another run; in that run every regulator bench simulates the Magic extraction of the drawn `ldo_core` and the schematics of the other blocks (signoff calls such a row "on the schematic", because those blocks have no layout). A row that is not met is listed in `signoff/pending` with its reason. No AC or DC bench needed ngspice's transient fallback in the run of 31fff4f; the bias_start sweep from the all-off state is the allowed exception.

| Row | Limit | Typical | Worst over corners | Source | Status |
|---|---|---|---|---|---|
| regulation_typical | at most 30 mV | 7.4 mV | (tt only) | extraction | met |
| regulation | at most 30 mV | 7.4 mV | 12.1 mV at fast_hot | extraction | met |
| phase_margin | at least 45 deg | 49.1 deg (no load) | 48.1 deg at slow_cold, 20 mA | extraction | met |
| bias_startup | at least 0.5 uA | 1.00 uA | 0.72 uA at slow_cold | extraction | met |
| startup_settle | at most 20 us | 7.9 us | 12.7 us at slow_cold | extraction (5) | met |
| startup_peak | at most 1.32 V | 1.202 V | 1.212 V at fast_hot | extraction | met |
| load_undershoot | at most 150 mV | 149.5 mV | 177.4 mV at fast_hot | extraction (5) | missed at fast_hot, pending |
| load_overshoot | at most 150 mV | 142.8 mV | 145.5 mV at slow_cold | extraction (5) | met |
| load_undershoot_stretch | at most 80 mV | 149.5 mV | 177.4 mV at fast_hot | extraction (5) | missed (stretch) |
| psrr_dc | at least 50 dB | 79.6 dB (2.2 V) | 78.8 dB at slow_cold, 2.2 V | extraction | met |
| psrr_100k | at least 26 dB | 46.8 dB (2.2 V) | 44.9 dB at fast_hot, 2.2 V | extraction | met |
| psrr_1m_stretch | at least 20 dB | 26.5 dB (2.2 V) | 24.5 dB at fast_hot, 2.2 V | extraction | met (stretch) |
| line_regulation | at most 5 mV/V | 0.035 mV/V | 0.054 mV/V at fast_hot | extraction | met |
| output_accuracy | at most 2.5 % | 0.61 % | 1.01 % at fast_hot | extraction | met |
| output_accuracy_mismatch | at most 2.5 %, 30 seeds | 0.89 % | 1.73 % at fast_hot, sample 13 | extraction (5) | met |
| quiescent_current | at most 120 uA | 94.1 uA | (tt only) | extraction | met |
| model_psr_agreement | at most 3 dB | 0.38 dB | 0.44 dB at fast_hot | model against extraction (4) | met |
| booster_stability (ldo_core) | at least 45 deg | 65.3 deg | 65.0 deg at slow_cold | extraction | met |

The last row is the locked row of the drawn core, from `signoff run signoff/ldo_core.toml` on commit 31fff4f, which ended `SIGNOFF PASS`: KLayout DRC of the kit, Magic extraction, netgen LVS, the core bench and the planted layout fault all passed. The quiescent current rose from 83.7 to 94.1 uA because the boosters now carry 10 uA each (failure notes, section 16).

With the wiring of the drawn core the first sizing of ldo_slew rang on the rising load edge: the pull-down fired 4 to 5 times and VOUT swung between 0.80 and 2.41 V (sign-off run of commit 31fff4f), because about 60 fF of wiring on the drivers' gates kept each firing on longer. The cross hold is now four times stronger, the fall detector runs in weak inversion (12u/1u) and the pull-down mirror is M = 3.3. On the drawn core VOUT now settles within about 200 ns of the rising edge after two pull-down firings (`doc/img/loadstep_vout_extracted.png`). load_overshoot is met at every corner, and load_undershoot is met at tt and slow_cold and missed at fast_hot by 27 mV, where the bcs capacitors let the output fall faster. After the release edge, when the pass device is off and the divider discharges VOUT, VOUT falls to 1.051 V at slow_cold about 1 us later and recovers. The failure notes (sections 15 to 17 and 20) give the runs that found this and the attempts made.

Recorded figures, from the schematic run of commit 5f7a986 unless named; the first three rows come from the extraction run of commit 31fff4f:

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| unity-gain frequency at no load / 20 mA, extraction | 0.86 / 22 MHz | 0.91 / 23 MHz | 0.78 / 19 MHz | loop |
| phase margin at no load / 20 mA, extraction | 49.1 / 54.8 deg | 54.4 / 48.1 deg | 49.9 / 62.6 deg | loop |
| lowest / highest VOUT after start-up, extraction (5) | 1.081 / 1.317 V | 1.074 / 1.336 V | 1.071 / 1.333 V | mission |
| unity-gain frequency at no load / 20 mA | 0.86 / 25 MHz | 0.90 / 29 MHz | 0.78 / 20 MHz | loop |
| phase margin at 20 mA | 69.3 deg | 58.0 deg | 78.5 deg | loop |
| lowest / highest VOUT after start-up | 1.101 / 1.310 V | 1.102 / 1.316 V | 1.094 / 1.332 V | mission |
| VIN - V(GATE), lowest case | 0.50 V | 0.65 V | 0.28 V | dc |
| idle pull-down / pull-up gate-source voltage, highest case | 0.12 / 0.02 V | 0.10 / 0.02 V | 0.15 / 0.03 V | dc |
| peak loop gain of ldo_slew at idle, no 0 dB crossing | -24.5 dB | -24.9 dB | -18.6 dB | slew (2) |
| lockout rising / falling threshold | 1.912 / 1.791 V | 2.010 / 1.900 V | 1.847 / 1.689 V | lockout (1) |
| ENA toggles up / down on a rippled ramp | 1 / 1 | 1 / 1 | 1 / 1 | lockout (1) |
| output noise at 1 kHz / 100 kHz, 20 mA (.noise result, extraction) | 260 / 90 nV/rtHz | 238 / 71 nV/rtHz | 291 / 105 nV/rtHz | noise (3) |
| output noise 10 Hz to 100 kHz, 20 mA (.noise result, extraction) | 41.4 uV rms | 37.9 uV rms | 44.0 uV rms | noise (3) |
| M13 source-drain voltage | 1.61 V | 0.34 V | 2.11 V | ota (1) |
| booster gain, bandwidth | 35.2 dB, 6.5 MHz | 35.1 dB, 6.3 MHz | 35.1 dB, 5.7 MHz | ota (1) |

(1) `signoff sim signoff/ldo.toml BENCH` on the netlists of that commit, run between commits 56531b6 and 5f7a986, which change benches only, because no locked row uses these benches and the sign-off run skips them. The driver firings per load edge are printed by the loadstep bench and the enable toggle by the toggle bench; their figures are in the design review findings (R12, R13).

(2) `signoff sim signoff/ldo.toml slew` on commit 4ce386f, whose slew bench has the cell's 2 pF pull-up coupling capacitor (failure notes, section 11).

(3) `signoff sim signoff/ldo.toml noise` at each corner on commit b54e53a, with the extracted core. The bench checks first that the kit's rppd and rhigh make 4kTR of thermal noise in .noise and that no device contribution is negative or not a number.

(4) `signoff sim signoff/ldo.toml model` at each corner on commit c3cbdf4: the model's supply rejection at 100 kHz, 20 mA and 2.2 V against the whole regulator with the extracted core. The sign-off run of commit 31fff4f predates the model. The model, its parameters from block simulations and its other figures (load and line regulation, noise, the output-error budget) are described in the datasheet (`doc/datasheet.rst`), sections 4.1 to 4.3.

(5) `signoff sim signoff/ldo.toml` with the benches loadstep, mission, startup and dc at each corner on the cells of commit b26a7a6, which change ldo_slew after the sign-off run of commit 31fff4f (failure notes, section 20). The CI run named in section 4 runs every row again.

With the first sizing of ldo_slew, on the schematic before the core was drawn, the pull-down fired two to three times on the rising load edge and both load-step rows were met with 3 to 7 % of margin at fast_hot (commit 4ce386f); at 125 C and 2.2 V, outside the CI corners, load_undershoot was missed at every crossing by 8 to 16 mV (failure notes, section 14). The failure notes describe how the transient path came to this form.

Plots from typical-corner runs are in `doc/img/`: VOUT through the mission profile (`mission_vout.png`, run of commit 5f7a986), and through the load step (`loadstep_vout.png`, run of commit 4ce386f), both from the schematic; VOUT through the load step with the extracted core (`loadstep_vout_extracted.png`, `signoff sim signoff/ldo.toml loadstep` at tt on the cells of commit b26a7a6); the layout of the core (`ldo_core_layout.png`, drawn by `scripts/layout_core.py` on commit 31fff4f); and, with the extracted core, the loop gain at the eight loads (`loop_gain.png`) and start-up from enable (`startup_vout.png`) from runs of commit c3cbdf4, the supply rejection of the model against the transistors (`psr_model.png`, model bench on commit c3cbdf4) and the output noise density (`noise_density.png`, noise bench on commit b54e53a). `make plots` remakes them from new runs.

The crossings of the specification's ranges (fast_hot at 2.2 V; ss at 125 C; sf and fs at -40 C and 125 C; ff MOS with wcs passives; ss MOS with bcs passives) are run by `make crossings`, outside CI, and tabulated in `doc/crossings.rst`, which names its run and commit. On commit b26a7a6, with the extracted core, every built bench was run at every crossing and gave its figures. The load step misses at seven of the eight crossings: load_undershoot by 45 to 57 mV at the five crossings at 125 C and 2.2 V, and load_overshoot by 2 to 32 mV at sf and fs at -40 C and at the two crossings at 125 C with wcs passives; only ss with bcs passives at -40 C meets both rows. Every other row was met. At fast_hot_2v2 and sf_hot the loop bench reached 6 and 3 of its 8 operating points only through ngspice's transient fallback, with phase_margin met at 49.2 and 47.3 deg. Every miss is listed in `signoff/pending`.

### Layout of the core

`scripts/layout_core.py` draws `ldo_core` from the kit's PCells and writes it with gdstk: devices in rows, one Metal3 track per net above each row, one Metal4 line per net at the right, and the MIM capacitors beside them. The input pair is a two-by-two common centroid with dummies in its own well inside an ntap guard ring; MF and its twin, M3/M4 and M7/M8 are split in two and interdigitated. The drawn area is 66,956 um2 (`ldo_core.area_um2`, 270 x 248 um, signoff run of commit 31fff4f), of which 6,091 um2 are the MIM capacitors; the rest is mostly routing channels and the empty space beside the shorter rows; the rows are not packed.

| View | Status (signoff run of commit 31fff4f) |
|---|---|
| schematic | every block, hand-written SPICE |
| layout | ldo_core drawn; the other blocks are not drawn |
| DRC | ldo_core passes the kit's KLayout deck (density and antenna rules are not run by signoff for this cell) |
| LVS | ldo_core matches its schematic (netgen, 89 devices on each side after merging) |
| extracted simulation | every regulator bench runs on the extracted ldo_core; load_undershoot is missed at fast_hot and pending |

![layout of ldo_core](doc/img/ldo_core_layout.png)

## 3. Sign-off tool

The project needs the machine's sign-off command `signoff`, which is installed with the PDK tools and is not part of this repository. It runs every bench at the corners of the locked limits, with a fixed-seed mismatch run where the specification asks for one, and holds each figure to its limit. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## 4. Set-up

Two commands cover normal use. The first runs the main job, the mission bench at the typical corner, which prints its figures and writes a plot of VOUT to `build/plots/mission_vout.png`. The second runs the tests.

```
make mission
make test
```

`make signoff` draws the core and runs both sign-off configurations, `signoff/ldo_core.toml` (the drawn core: DRC, LVS, extraction, the booster row and the planted layout fault) and `signoff/ldo.toml` (the regulator around the extracted core, the model bench and two planted circuit faults: a divider unit of the wrong length, which output_accuracy must catch, and Rf returned to XA, which phase_margin must catch), and `make tables` writes the gm/ID tables that the device sizes cite. `make layout` writes `build/gds/ldo_core.gds` with the Python named by `PYTHON_EXE` (default `/opt/eda/bin/python3`), which must have the klayout module; CI installs gdstk into it. The GDS is never committed. `make guess` remakes the operating-point guesses that the AC and DC benches include (`benches/op_guess*.inc`, generated by `scripts/opguess.py` from power-up transients at slow_cold, with the core's inner nodes named as in its flat extraction); they are committed, and must be remade after a netlist or layout change. Because of those names, a regulator bench run with `signoff sim --schematic` fails on the guesses; the ota and slew benches, which build the regulator from the blocks, run on the schematic. `make crossings` runs the crossing corners. CI (`.ci/run`) installs what it uses (gdstk into the Python that has the klayout module), builds the tables and the layout, runs the tests, runs both sign-off configurations whole, and prints `signoff/pending`. On a clean clone of commit c000973, with an empty HOME, the whole of CI took 259 s on this machine (8 cores) and ended with `SIGNOFF PASS` for the core and `SIGNOFF OPEN` for the regulator, with load_undershoot at fast_hot (177.4 mV) its only failing row. Its worst figures agree with the tables above within rounding, except phase_margin (48.0 deg at slow_cold) and quiescent_current (94.2 uA), which moved by 0.1 with the resized ldo_slew.

## 5. Contents

| Path | Contents |
|---|---|
| `cells/` | one subcircuit per block, sizes with their reasons |
| `benches/` | plain ngspice decks, one per bench of the locked limits, plus the ota, noise, slew, toggle and lockout benches, the command bench `core.py` of the booster loops, and the generated operating-point guesses |
| `meas/` | raw-file reader (spicelib's RawRead inside the project's header checks), loop gain from Tian's probe, margin of the ldo_slew loop, load-step and start-up figures, sign check of noise contributions |
| `model/`, `benches/model.py` | small-signal and error model of the regulator, and its bench against the transistors |
| `scripts/gmid.py` | gm/ID tables of the thick-oxide devices, swept in ngspice |
| `scripts/opguess.py` | operating-point guesses from power-up transients |
| `scripts/crossings.py`, `crossings/` | crossing-corner runs and their table |
| `scripts/layout_core.py` | layout of ldo_core from the kit's PCells, written with gdstk, and its PNG |
| `scripts/plot.py` | PNG plots from bench raw files |
| `signoff/` | sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | datasheet, design review findings, failure notes, the crossings table and plots |
| `tests/` | tests of the measurement code, the model and the core bench; their inputs are in `tests/cases/`, the planted faults in `tests/faults/` |

## 6. Changes from the original 0.18 um design

The reference design regulates 1.8 V at up to 100 mA in a 0.18 um process. The table below lists what this macro changes and why.

| Item | Reference design | This macro | Reason |
|---|---|---|---|
| devices | thin-oxide CMOS | thick-oxide sg13_hv only | the 3.6 V battery rail |
| output | 1.8 V from 1.2 V | 1.2 V from 0.6 V, divider ratio 2 | the core rail |
| load | 0 to 100 mA | 0 to 20 mA, pass device 4 mm at L = 0.5 um | the core's demand and the headroom at 2.2 V |
| resistors | ideal values | rppd divider (30 kOhm, 40 uA minimum load), rppd and rhigh elsewhere | kit resistors only |
| Rf | 100 kOhm | 1 kOhm | a large Rf puts the Cc branch pole inside the loop |
| Cc | 3 pF | 1.5 pF | the local Cc loop peaks at 20 mA above about 2 pF |
| booster sources | one shared M13 | one source per booster | an overdriven booster could turn the other cascode off |
| input pair | not stated | 2.25 uA tail at no load, gm_in about 27 uS | margin at no load against rejection at 100 kHz |
| adaptive bias | none | tail and folding sinks grow with 1/457 of the pass current, 44 uA at 20 mA | slew current for the load edge and gm_in where supply rejection is specified, with the no-load loop unchanged |
| transient path | the differentiator MF only | ldo_slew: rate detectors on VOUT, class-B pull-down and pull-up on GATE, load window, cross hold, hold-off after enable | the differentiator moves Cc times the VOUT swing into a gate that needs about eight times that, so alone it left 616 mV of undershoot |
| lockout | not stated | VIN lockout with a switched tap, 110 to 160 mV of hysteresis | a slow, noisy battery near the threshold must not restart the regulator |
| boosters | one gain booster per cascode | 10 uA each, and 1 pF from each booster's source node to VSS (lead-lag) | on the extracted core the booster loops had 25 to 27 deg and shared the main loop's crossing at 20 mA (failure notes, section 16) |
