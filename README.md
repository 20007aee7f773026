# 1.2 V core LDO for IHP SG13G2

This is a capacitor-less low-dropout regulator hard macro for the 1.2 V digital core rail of an IHP SG13G2 microcontroller. It delivers 0 to 20 mA from a 2.2 to 3.6 V battery rail over -40 to 125 C, with 100 pF of on-die MIM capacitance as its only output capacitor. All devices are thick-oxide (sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh, cap_cmim). The 0.6 V reference comes from outside the macro.

The loop uses current-buffer compensation as described in "An On-chip LDO Voltage Regulator with Improved Current Buffer Compensation" (Lv, Bian, Yue), sections II and III. Cc runs from VOUT through Rf into the source (XB) of the gain-boosted NMOS cascode of a folded-cascode error amplifier, so the compensation current reaches the pass gate without a Miller feed-forward path. A differentiator made of MF, Rf and the same Cc pulls current from the other folding node (XA) on a rising output.

Two additions carry the load step, which the differentiator cannot carry in this process. Adaptive bias from two replicas of the pass device adds 1/457 of the pass current to the error amplifier's tail, and three quarters of it to each folding sink, so the amplifier has 2.25 uA of tail at no load and 46 uA at 20 mA. The class-B path ldo_slew senses VOUT through 3 and 8 pF MIM capacitors. On a falling VOUT its pull-down fires a bounded kick: it switches a node that idles at VIN to ground, and that node reaches the pass gate through 0.25 pF, so one firing draws at most 0.25 pF times VIN from the gate; a one-shot then holds the detector off for about 250 ns while a 3 uA follow-on sink acts. On a rising VOUT its pull-up carries its current through a series device that a pair comparing the gate with a replica's no-load gate level turns off, so the pull-up ends as the gate reaches that level. Both drivers are off at rest, held off for 15 to 25 us after enable and above a window of pass current, and each holds the other off for about 300 ns once it fires. While the regulator is disabled, a clamp held on by an RC from VIN keeps the pass gate at VIN through a fast supply ramp, and an output discharge holds VOUT at ground.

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

The table below gives every row of the locked limits at the typical corner (tt, 3.3 V, 27 C), with the worst case over the three CI corners (tt; slow_cold: ss, 2.2 V, -40 C; fast_hot: ff, 3.6 V, 125 C). Every figure comes from the clean-clone CI run of commit f1b9f33 named in section 4, in which every regulator bench simulates the Magic extraction of the drawn `ldo_core` and the schematics of the other blocks (signoff calls such a row "on the schematic", because those blocks have no layout). A row that is not met is listed in `signoff/pending` with its reason. No AC or DC bench needed ngspice's transient fallback in that run; the bias_start sweep from the all-off state is the allowed exception.

| Row | Limit | Typical | Worst over corners | Source | Status |
|---|---|---|---|---|---|
| regulation_typical | at most 30 mV | 7.4 mV | (tt only) | extraction | met |
| regulation | at most 30 mV | 7.4 mV | 11.1 mV at fast_hot | extraction | met |
| phase_margin | at least 45 deg | 50.0 deg | 48.2 deg at slow_cold | extraction | met |
| bias_startup | at least 0.5 uA | 1.00 uA | 0.72 uA at slow_cold | extraction | met |
| startup_settle | at most 20 us | 7.8 us | 12.8 us at slow_cold | extraction | met |
| startup_peak | at most 1.32 V | 1.202 V | 1.214 V at fast_hot | extraction | met |
| load_undershoot | at most 150 mV | 105.1 mV | 134.2 mV at fast_hot | extraction | met |
| load_overshoot | at most 150 mV | 110.3 mV | 131.3 mV at fast_hot | extraction | met |
| load_undershoot_stretch | at most 80 mV | 105.1 mV | 134.2 mV at fast_hot | extraction | missed (stretch) |
| psrr_dc | at least 50 dB | 79.6 dB (2.2 V) | 78.8 dB at slow_cold, 2.2 V | extraction | met |
| psrr_100k | at least 26 dB | 46.3 dB (2.2 V) | 44.6 dB at fast_hot, 2.2 V | extraction | met |
| psrr_1m_stretch | at least 20 dB | 26.2 dB (2.2 V) | 24.3 dB at fast_hot, 2.2 V | extraction | met (stretch) |
| line_regulation | at most 5 mV/V | 0.035 mV/V | 0.051 mV/V at fast_hot | extraction | met |
| output_accuracy | at most 2.5 % | 0.61 % | 0.92 % at fast_hot | extraction | met |
| output_accuracy_mismatch | at most 2.5 %, 30 seeds | 1.02 % | 1.61 % at fast_hot, sample 13 | extraction | met |
| quiescent_current | at most 120 uA | 102.5 uA | (tt only) | extraction | met |
| model_psr_agreement | at most 3 dB | 0.20 dB | 0.38 dB at fast_hot | model against extraction | met |
| booster_stability (ldo_core) | at least 45 deg | 65.3 deg | 65.0 deg at slow_cold | extraction | met |

The last row is the locked row of the drawn core, from `signoff run signoff/ldo_core.toml` in the same CI run, which ended `SIGNOFF PASS`: KLayout DRC of the kit, Magic extraction, netgen LVS, the core bench and the planted layout fault all passed. The rows are taken over both edges of the load step: the undershoot is the largest fall of VOUT below the level settled before an edge, after either edge, and the overshoot the largest rise above it. The quiescent current rose from 94.2 to 102.5 uA with the new ldo_slew (1 uA detector bias, the pull-up's stop and its replica).

The load step is carried by one pulse of each driver: at every CI corner the pull-down fires once on the rising edge, the pull-up once on the release, and neither fires anywhere else in the 20 us after each edge or on the 10 to 20 to 10 mA steps (figures of the loadstep bench below). The design aims at 120 mV at the CI corners, which tt and slow_cold meet and fast_hot misses by 11 to 14 mV. While the pull-up conducts late in the release edge, VOUT carries a ripple near 20 MHz from the pull-up and its detector, 16 and 32 mV peak to peak at tt and slow_cold and 2 mV at fast_hot, below the overshoot peak (failure notes, section 22). This ripple is a weak point of the present pull-up. The load-step plot at the three corners is `doc/img/loadstep_vout_extracted.png`.

Figures of the loadstep and mission benches, from the same CI run:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| undershoot after the rising / falling edge | 105.1 / 27.4 mV | 101.4 / 23.1 mV | 134.2 / 7.5 mV |
| overshoot after the rising / falling edge | 0.0 / 110.3 mV | 0.0 / 100.0 mV | 0.0 / 131.3 mV |
| pull-down firings on the rising / falling edge / 10 to 20 to 10 mA steps | 1 / 0 / 0 | 1 / 0 / 0 | 1 / 0 / 0 |
| pull-up firings on the rising / falling edge / 10 to 20 to 10 mA steps | 0 / 1 / 0 | 0 / 1 / 0 | 0 / 1 / 0 |
| VOUT dip / rise on the 10 to 20 to 10 mA steps | 13.8 / 11.5 mV | 11.3 / 9.3 mV | 18.7 / 16.0 mV |
| highest VOUT while disabled through a 0.5 us supply ramp | 14.3 mV | 12.5 mV | 17.3 mV |
| lowest / highest VOUT after start-up (mission) | 1.116 / 1.302 V | 1.115 / 1.289 V | 1.117 / 1.324 V |

With EN low the output discharge holds VOUT at 0 V, so the disabled level is 0 V and the peak through the supply ramp is within 50 mV of it at every corner.

Recorded figures of the other benches, from the schematic run of commit 5f7a986 unless named:

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| unity-gain frequency at no load / 20 mA, extraction (5) | 0.82 / 21.8 MHz | 0.87 / 23.1 MHz | 0.74 / 19.1 MHz | loop |
| phase margin at no load / 20 mA, extraction (5) | 50.0 / 54.9 deg | 55.0 / 48.2 deg | 50.6 / 62.6 deg | loop |
| VIN - V(GATE), lowest case, extraction (5) | 0.50 V | 0.65 V | 0.28 V | dc |
| lockout rising / falling threshold | 1.912 / 1.791 V | 2.010 / 1.900 V | 1.847 / 1.689 V | lockout (1) |
| ENA toggles up / down on a rippled ramp | 1 / 1 | 1 / 1 | 1 / 1 | lockout (1) |
| output noise at 1 kHz / 100 kHz, 20 mA (.noise result, extraction) | 260 / 90 nV/rtHz | 238 / 71 nV/rtHz | 291 / 105 nV/rtHz | noise (3) |
| output noise 10 Hz to 100 kHz, 20 mA (.noise result, extraction) | 41.4 uV rms | 37.9 uV rms | 44.0 uV rms | noise (3) |
| M13 source-drain voltage | 1.61 V | 0.34 V | 2.11 V | ota (1) |
| booster gain, bandwidth | 35.2 dB, 6.5 MHz | 35.1 dB, 6.3 MHz | 35.1 dB, 5.7 MHz | ota (1) |

(1) `signoff sim signoff/ldo.toml BENCH` on the netlists of that commit, run between commits 56531b6 and 5f7a986, which change benches only, because no locked row uses these benches and the sign-off run skips them.

(3) `signoff sim signoff/ldo.toml noise` at each corner on commit b54e53a, with the extracted core of that commit, before ldo_slew was rebuilt. The bench checks first that the kit's rppd and rhigh make 4kTR of thermal noise in .noise and that no device contribution is negative or not a number. The noise bench was not run again on the new ldo_slew, whose drivers are off at rest.

(5) The loop and dc benches of the CI run of commit f1b9f33.

The model, its parameters from block simulations and its other figures (load and line regulation, noise, the output-error budget) are described in the datasheet (`doc/datasheet.rst`), sections 4.1 to 4.3.

Plots are in `doc/img/`: VOUT through the load step at the three CI corners with the extracted core (`loadstep_vout_extracted.png`, from the loadstep runs of the CI run of commit f1b9f33, made by `scripts/plot.py loadstep` on the bench's folder); the layout of the core (`ldo_core_layout.png`, drawn by `scripts/layout_core.py` on commit 733c5d6); from earlier runs, before ldo_slew was rebuilt, VOUT through the mission profile (`mission_vout.png`, schematic, commit 5f7a986) and through the load step (`loadstep_vout.png`, schematic, commit 4ce386f), and, with the extracted core, the loop gain at the eight loads (`loop_gain.png`) and start-up from enable (`startup_vout.png`) from runs of commit c3cbdf4, the supply rejection of the model against the transistors (`psr_model.png`, model bench on commit c3cbdf4) and the output noise density (`noise_density.png`, noise bench on commit b54e53a). `make plots` remakes them from new runs.

The crossings of the specification's ranges (fast_hot at 2.2 V; ss at 125 C; sf and fs at -40 C and 125 C; ff MOS with wcs passives; ss MOS with bcs passives) are run by `make crossings`, outside CI, and tabulated in `doc/crossings.rst`, which names its run and commit. On the final cells (commit e1cd7cd), with the extracted core, every built bench was run at every crossing. load_undershoot is missed at the five crossings at 125 C and 2.2 V (268 to 282 mV): the pull-down fires once there, but its kick draws 0.25 pF times VIN from the gate, and at 2.2 V that is too little for the gate swing that 125 C needs. load_overshoot is met at every crossing. The loop bench failed to run at fs, -40 C (its operating point did not converge for some loads). Every other row was met. Every miss is listed in `signoff/pending`.

### Layout of the core

`scripts/layout_core.py` draws `ldo_core` from the kit's PCells and writes it with gdstk: devices in rows, one Metal3 track per net above each row, one Metal4 line per net at the right, and the MIM capacitors in a column beside them. The input pair is a two-by-two common centroid with dummies in its own well inside an ntap guard ring; MF and its twin, M3/M4 and M7/M8 are split in two and interdigitated. The drawn area is 119,500 um2 (`ldo_core.area_um2`, 349 x 342 um, CI run of commit f1b9f33). The MIM column, which now holds the 8 pF and 3 pF coupling capacitors of ldo_slew, sets the height of the block, and the rows beside it are not packed.

| View | Status (CI run of commit f1b9f33) |
|---|---|
| schematic | every block, hand-written SPICE |
| layout | ldo_core drawn; the other blocks are not drawn |
| DRC | ldo_core passes the kit's KLayout deck (density and antenna rules are not run by signoff for this cell) |
| LVS | ldo_core matches its schematic (netgen) |
| extracted simulation | every regulator bench runs on the extracted ldo_core; every locked row is met |

![layout of ldo_core](doc/img/ldo_core_layout.png)

## 3. Sign-off tool

The project needs the machine's sign-off command `signoff`, which is installed with the PDK tools and is not part of this repository. It runs every bench at the corners of the locked limits, with a fixed-seed mismatch run where the specification asks for one, and holds each figure to its limit. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## 4. Set-up

Two commands cover normal use. The first runs the main job, the mission bench at the typical corner, which prints its figures and writes a plot of VOUT to `build/plots/mission_vout.png`. The second runs the tests.

```
make mission
make test
```

Both build what they need from a fresh clone: `make setup`, a prerequisite of both, installs the Python packages of `requirements.txt` (numpy, matplotlib, pytest, spicelib 1.6.4 and gdstk) into `python3` and gdstk into the Python named by `PYTHON_EXE` (default `/opt/eda/bin/python3`), which must have the klayout module, and `make mission` draws the core that it simulates.

`make signoff` draws the core and runs both sign-off configurations, `signoff/ldo_core.toml` (the drawn core: DRC, LVS, extraction, the booster row and the planted layout fault) and `signoff/ldo.toml` (the regulator around the extracted core, the model bench and two planted circuit faults: a divider unit of the wrong length, which output_accuracy must catch, and Rf returned to XA, which phase_margin must catch), and `make tables` writes the gm/ID tables that the device sizes cite. `make layout` writes `build/gds/ldo_core.gds`; the GDS is never committed. `make guess` remakes the operating-point guesses that the AC and DC benches include (`benches/op_guess*.inc`, generated by `scripts/opguess.py` from power-up transients at slow_cold, with the core's inner nodes named as in its flat extraction); they are committed. The committed guesses are of two generations: `op_guess_reg.inc`, which the loop and core benches include, is that of commit 157f1f4, because guesses remade on the final cells stopped the loop bench's operating point at tt and fast_hot, and the other two files are remade on the final cells, because the old ones stopped the dc bench for one mismatch sample (failure notes, section 24). `make guess` therefore does not by itself give the committed set. Because of the extracted names, a regulator bench run with `signoff sim --schematic` fails on the guesses; the ota and slew benches, which build the regulator from the blocks, run on the schematic. `make crossings` runs the crossing corners.

CI (`.ci/run`) installs what it uses, builds the tables and the layout, runs the README's two commands (`make mission` and `make test`), runs both sign-off configurations whole, and prints `signoff/pending`. On a clean clone of commit f1b9f33, with an empty HOME, the whole of CI took 1,084 s on this machine (8 cores, shared with a crossing run); every figure of section 2 comes from it. The core ended `SIGNOFF PASS`, and for the regulator every locked row was met, but the planted fault rf_on_xa was not caught: with Rf on XA the loop bench finds no regulating operating point at 10 mA at tt, so phase_margin gives no value instead of failing. That fault is now listed in `signoff/pending`. On a clean clone of commit b6c33f2, which changes only docs and `signoff/pending` since f1b9f33, CI took 837 s and ended `SIGNOFF PASS` for the core and `SIGNOFF OPEN` for the regulator (15 of 15 rows met, the divider fault caught, rf_on_xa open).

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
| transient path | the differentiator MF only | ldo_slew: detectors coupled to VOUT, a pull-down that fires a bounded kick through 0.25 pF with a one-shot and a follow-on sink, a pull-up that stops at a replica's no-load gate level, load window, cross hold, hold-off after enable | the differentiator moves Cc times the VOUT swing into a gate that needs about eight times that, so alone it left 616 mV of undershoot; a kick of bounded charge fires once whatever the wiring on the driver's gate |
| disabled state | not stated | gate clamp held on by an RC from VIN through a fast supply ramp, output discharge while ENA is low | a supply ramp with EN low carried VOUT to 0.5 V before the bias logic existed |
| lockout | not stated | VIN lockout with a switched tap, 110 to 160 mV of hysteresis | a slow, noisy battery near the threshold must not restart the regulator |
| boosters | one gain booster per cascode | 10 uA each, and 1 pF from each booster's source node to VSS (lead-lag) | on the extracted core the booster loops had 25 to 27 deg and shared the main loop's crossing at 20 mA (failure notes, section 16) |
