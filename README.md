# 1.2 V core LDO for IHP SG13G2

This is a capacitor-less low-dropout regulator hard macro for the 1.2 V digital core rail of an IHP SG13G2 microcontroller. It delivers 0 to 20 mA from a 2.2 to 3.6 V battery rail over -40 to 125 C, with 100 pF of on-die MIM capacitance as its only output capacitor. All devices are thick-oxide (sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh, cap_cmim). The 0.6 V reference comes from outside the macro.

The loop uses current-buffer compensation as described in "An On-chip LDO Voltage Regulator with Improved Current Buffer Compensation" (Lv, Bian, Yue), sections II and III. Cc runs from VOUT through Rf into the source (XB) of the gain-boosted NMOS cascode of a folded-cascode error amplifier, so the compensation current reaches the pass gate without a Miller feed-forward path. A differentiator made of MF, Rf and the same Cc pulls current from the other folding node (XA) on a rising output.

Two additions carry the load step, which the differentiator cannot carry in this process. Adaptive bias from two replicas of the pass device adds the current of two 8 um replicas (1/500 of its width) to the error amplifier's tail, and three quarters of it to each folding sink, so the amplifier has 2.25 uA of tail at no load and 46 uA at 20 mA. The class-B path ldo_slew senses VOUT through 3 and 8 pF MIM capacitors. On a falling VOUT its pull-down fires a bounded kick: it switches a node that idles at VIN to ground, and that node reaches the pass gate through 0.2 pF, so one firing draws at most 0.2 pF times VIN from the gate; a one-shot then holds the detector off for about 400 ns while a 3 uA follow-on sink acts. On a rising VOUT its pull-up carries its current through a series device that a pair comparing the gate with a replica's no-load gate level turns off, so the pull-up ends as the gate reaches that level. Both drivers are off at rest, held off for 15 to 25 us after enable and above a window of pass current, and each holds the other off for about 300 ns once it fires. While the regulator is disabled, a clamp held on by an RC from VIN keeps the pass gate at VIN through a fast supply ramp, and an output discharge holds VOUT at ground.

Every block is a hand-written SPICE subcircuit in `cells/`, and every row of the specification has a bench in `benches/`. The whole regulator is transistor level, and every block is drawn by a short script of its own from the kit's PCells (`scripts/layout_*.py`). `scripts/layout_ldo.py` places the blocks, wires them and writes the hard macro's GDS and LEF abstract. Every regulator bench simulates each block as its own Magic extraction, with the wiring between blocks as estimated loads taken from the drawn macro (`benches/ldo_reg.inc`), and the mission bench also runs on the extraction of the whole macro.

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

The error amplifier, the compensation and the transient path form `ldo_core`. `ldo` is the top level: the six blocks and nothing else, so that it is the schematic that LVS compares with the drawn macro. The benches of the block-by-block configuration instantiate `ldo_wired` (`benches/ldo_reg.inc`), the same blocks with the wiring between them as capacitance, each value with the length of wire that it stands for. The pass device carries 1 pF of MIM from gate to drain, which restores the Miller capacitance that the kit's device model estimates for an undrawn device and the drawn one lacks (failure notes, section 28).

| Port | Direction | Description |
|---|---|---|
| VIN  | supply | battery rail, 2.2 to 3.6 V |
| VOUT | output | 1.2 V core rail, 0 to 20 mA |
| VREF | input  | 0.6 V reference |
| EN   | input  | enable, VIN domain, active high |
| VSS  | supply | ground |

## 2. Results

The table below gives every row of the locked limits at the typical corner (tt, 3.3 V, 27 C), with the worst case over the three CI corners (tt; slow_cold: ss, 2.2 V, -40 C; fast_hot: ff, 3.6 V, 125 C). Every figure of the regulator comes from `signoff run signoff/ldo.toml` in the clean-clone CI run of commit 3be181b named in section 4, in which every bench simulates each block as its own Magic extraction (the pass device's fingers merged into one device), with the wiring between blocks as estimated loads from the drawn macro. A row that is not met is listed in `signoff/pending` with its reason. The loop bench's operating point at fast_hot and no load came from ngspice's transient fallback, which signoff notes; the bias_start sweep from the all-off state is the allowed exception.

| Row | Limit | Typical | Worst over corners | Source | Status |
|---|---|---|---|---|---|
| regulation_typical | at most 30 mV | 7.4 mV | (tt only) | extraction | met |
| regulation | at most 30 mV | 7.4 mV | 11.0 mV at fast_hot | extraction | met |
| phase_margin | at least 45 deg | 61.9 deg | 55.8 deg at fast_hot (fallback point) | extraction | met |
| bias_startup | at least 0.5 uA | 1.00 uA | 0.73 uA at slow_cold | extraction | met |
| startup_settle | at most 20 us | 8.2 us | 13.6 us at slow_cold | extraction | met |
| startup_peak | at most 1.32 V | 1.202 V | 1.213 V at fast_hot | extraction | met |
| load_undershoot | at most 150 mV | 100.9 mV | 113.2 mV at fast_hot | extraction | met |
| load_overshoot | at most 150 mV | 101.1 mV | 121.3 mV at fast_hot | extraction | met |
| load_undershoot_stretch | at most 80 mV | 100.9 mV | 113.2 mV at fast_hot | extraction | missed (stretch) |
| psrr_dc | at least 50 dB | 79.6 dB (2.2 V) | 78.8 dB at slow_cold, 2.2 V | extraction | met |
| psrr_100k | at least 26 dB | 42.2 dB (2.2 V) | 41.2 dB at fast_hot, 2.2 V | extraction | met |
| psrr_1m_stretch | at least 20 dB | 21.8 dB (2.2 V) | 20.7 dB at fast_hot, 2.2 V | extraction | met (stretch) |
| line_regulation | at most 5 mV/V | 0.035 mV/V | 0.051 mV/V at fast_hot | extraction | met |
| output_accuracy | at most 2.5 % | 0.61 % | 0.92 % at fast_hot | extraction | met |
| output_accuracy_mismatch | at most 2.5 %, 30 seeds | 1.07 % | 1.75 % at fast_hot, sample 21 | extraction | met |
| quiescent_current | at most 120 uA | 102.5 uA | (tt only) | extraction | met |
| model_psr_agreement | at most 3 dB | 0.08 dB | 0.25 dB at fast_hot | model against extraction | met |
| booster_stability (ldo_core) | at least 45 deg | 64.7 deg | 64.4 deg at slow_cold | extraction | met |
| macro_regulation (ldo_macro) | at most 30 mV | 7.4 mV | 11.0 mV at fast_hot | extraction of the whole macro | met |

The booster_stability row is the locked row of the drawn core, from `signoff run signoff/ldo_core.toml` in the same CI run, which ended `SIGNOFF PASS` (DRC, LVS, extraction, the core bench on the extracted blocks with the pass device as its schematic, and the planted layout fault). macro_regulation is the row of `signoff/ldo_macro.toml`, the mission bench on the extraction of the whole macro. The supply rejection at 100 kHz fell from 46.3 to 42.2 dB at tt with the pass device's 1 pF gate-drain capacitor, which also raised the worst phase margin from 48.2 to 55.7 deg (CI run of commit a02c2a5, fingers not merged). The rows are taken over both edges of the load step: the undershoot is the largest fall of VOUT below the level settled before an edge, after either edge, and the overshoot the largest rise above it.

The load step is carried by one pulse of each driver: at every CI corner the pull-down fires once on the rising edge, the pull-up once on the release, and neither fires on the 10 to 20 to 10 mA steps (figures of the loadstep bench below). The design aims at 120 mV at the CI corners, which fast_hot misses by 1 mV on the release. While the pull-up conducts late in the release edge, VOUT carries a ripple near 20 MHz of some 10 to 20 mV peak to peak at tt and slow_cold, below the overshoot peak (failure notes, section 22). On the mission bench's 0 to 10 mA step, which no row holds, the pull-down fires once at tt and slow_cold and twice at fast_hot, where VOUT swings between 1.16 and 1.23 V for about 600 ns; both weak points are listed in `signoff/pending`. The load-step plot at the three corners is `doc/img/loadstep_vout_extracted.png`, and VOUT through the mission on the extracted macro is `doc/img/mission_vout.png`.

Figures of the loadstep bench (every block extracted) and of the mission bench on the extraction of the whole macro, from the CI run of commit 3be181b:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| undershoot after the rising / falling edge | 100.9 / 11.3 mV | 97.0 / 8.3 mV | 113.2 / 0.0 mV |
| overshoot after the rising / falling edge | 2.4 / 101.1 mV | 2.7 / 91.1 mV | 0.0 / 121.3 mV |
| pull-down firings on the rising / falling edge / 10 to 20 to 10 mA steps | 1 / 0 / 0 | 1 / 0 / 0 | 1 / 0 / 0 |
| pull-up firings on the rising / falling edge / 10 to 20 to 10 mA steps | 0 / 1 / 0 | 0 / 1 / 0 | 0 / 1 / 0 |
| VOUT dip / rise on the 10 to 20 to 10 mA steps | 11.4 / 10.1 mV | 9.4 / 8.3 mV | 15.3 / 13.7 mV |
| macro_regulation (mission on the whole extracted macro) | 7.4 mV | 6.5 mV | 11.0 mV |
| highest VOUT while disabled through a 0.5 us supply ramp (macro) | 31.4 mV | 30.0 mV | 35.7 mV |
| lowest / highest VOUT after start-up (macro) | 1.119 / 1.294 V | 1.059 / 1.286 V | 1.119 / 1.314 V |

The disabled peak rose from 12 to 17 mV to 30 to 36 mV with the pass device's 1 pF gate-drain capacitor, through which the gate, held at VIN by the clamp, couples the supply ramp onto VOUT; it stays within the 50 mV that the plan allows.

With EN low the output discharge holds VOUT at 0 V, so the disabled level is 0 V.

Recorded figures of the other benches, from the schematic run of commit 5f7a986 unless named:

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| unity-gain frequency at no load / 20 mA, extraction (5) | 0.78 / 15.9 MHz | 0.79 / 16.7 MHz | 0.70 / 14.2 MHz (fallback) | loop |
| phase margin at no load / 20 mA, extraction (5) | 61.9 / 82.5 deg | 68.4 / 78.6 deg | 55.8 (fallback) / 86.3 deg | loop |
| VIN - V(GATE), lowest case, extraction (6) | 0.50 V | 0.65 V | 0.28 V | dc |
| lockout rising / falling threshold, extraction of the bias block | 1.930 / 1.784 V | 2.026 / 1.904 V | 1.857 / 1.688 V | lockout (7) |
| ENA toggles up / down on a rippled ramp, extraction of the bias block | 1 / 1 | 1 / 1 | 1 / 1 | lockout (7) |
| output noise at 1 kHz / 100 kHz, 20 mA (.noise result, extraction of the core) | 260 / 90 nV/rtHz | 238 / 71 nV/rtHz | 291 / 105 nV/rtHz | noise (3) |
| output noise 10 Hz to 100 kHz, 20 mA (.noise result, extraction of the core) | 41.4 uV rms | 37.9 uV rms | 44.0 uV rms | noise (3) |
| M13 source-drain voltage | 1.61 V | 0.34 V | 2.11 V | ota (1) |
| booster gain, bandwidth | 35.2 dB, 6.5 MHz | 35.1 dB, 6.3 MHz | 35.1 dB, 5.7 MHz | ota (1) |

(1) `signoff sim signoff/ldo.toml BENCH` on the netlists of that commit, run between commits 56531b6 and 5f7a986, which change benches only, because no locked row uses these benches and the sign-off run skips them.

(3) `signoff sim signoff/ldo.toml noise` at each corner on commit b54e53a, with the extracted core of that commit, before ldo_slew was rebuilt. The bench checks first that the kit's rppd and rhigh make 4kTR of thermal noise in .noise and that no device contribution is negative or not a number. The noise bench was not run again on the new ldo_slew, whose drivers are off at rest.

(5) The loop bench of the CI run of commit 3be181b, every block extracted. At fast_hot and no load its operating point came from ngspice's transient fallback; signoff counts that figure as measured, and the fallback is listed in `signoff/pending` (failure notes, section 29).

(6) The dc bench of the clean-clone CI run of commit f6391ee, every block extracted.

(7) `signoff sim signoff/ldo.toml lockout` at each corner on commit 1c3cc86, with the bias and soft-start blocks as their extractions.

The model, its parameters from block simulations and its other figures (load and line regulation, noise, the output-error budget) are described in the datasheet (`doc/datasheet.rst`), sections 4.1 to 4.3.

Plots are in `doc/img/`: VOUT through the load step at the three CI corners with every block extracted (`loadstep_vout_extracted.png`, from the loadstep runs of the CI run of commit 3be181b, made by `scripts/plot.py loadstep` on the bench's folder); VOUT through the mission profile on the extraction of the whole macro at tt (`mission_vout.png`, `signoff sim signoff/ldo_macro.toml mission` on commit 4f35942); the layout of the macro (`ldo_layout.png`) and of the core (`ldo_core_layout.png`), drawn by their scripts; from earlier runs, before the blocks were drawn, VOUT through the load step on the schematic (`loadstep_vout.png`, commit 4ce386f), and, with the extracted core, the loop gain at the eight loads (`loop_gain.png`) and start-up from enable (`startup_vout.png`) from runs of commit c3cbdf4, the supply rejection of the model against the transistors (`psr_model.png`, model bench on commit c3cbdf4) and the output noise density (`noise_density.png`, noise bench on commit b54e53a). `make plots` remakes them from new runs.

The crossings of the specification's ranges (fast_hot at 2.2 V; ss at 125 C; sf and fs at -40 C and 125 C; ff MOS with wcs passives; ss MOS with bcs passives) are run by `make crossings`, outside CI, and tabulated in `doc/crossings.rst`, which names its run and commit. On commit 1c3cc86, with every block extracted, every built bench ran at every crossing in 19 minutes (6 runs at a time). load_undershoot is missed at the five crossings at 125 C and 2.2 V (217.4 to 224.6 mV, against 268 to 282 mV before the blocks were drawn and the pass device gained its Miller capacitor): the pull-down fires once there, but its kick draws 0.2 pF times VIN from the gate, and at 2.2 V that is too little for the gate swing that 125 C needs. load_overshoot is met at every crossing (125.1 mV at most). The phase margin is 58.2 deg at the lowest, with no operating point from the transient fallback, and the lockout's thresholds lie between 1.721 and 2.103 V rising and 1.587 and 1.965 V falling, with 124 to 162 mV of hysteresis. The stretch row psrr_1m_stretch is missed at slow_hot, fs_hot and ff_wcs_hot (19.25 to 19.90 dB), and load_undershoot_stretch at every crossing. Every other row was met. Every miss is listed in `signoff/pending`.

### Layout

Each block is drawn by its own script from the kit's PCells and written with gdstk, with the sizes read from its subcircuit so that the layout cannot drift from it: `layout_core.py` (devices in rows, one Metal3 track per net above each row, one Metal4 line per net at the right, the MIM capacitors in a column; the input pair a two-by-two common centroid with dummies in its own well inside an ntap guard ring; MF and its twin, M3/M4 and M7/M8 split and interdigitated; the replicas of the pass device at its channel length with vertical fingers, XMGD in two 24 um fingers), `layout_pass.py` (the 4 mm device in four quadrants of 50 fingers of 20 um with its gate ladder fed from both ends, VIN and VOUT straps sized for 20 mA at 125 C, the clamps, the discharge, the hold RC and the Miller MIM), `layout_bias.py` (the beta multiplier's pair and mirrors in matched rows with dummies, the resistor strings mirrored about their array's centre), `layout_divider.py` (eight units as a common centroid with a dummy at each end), `layout_softstart.py` and `layout_cout.py` (twelve 75 x 75 um plates, bottom plates on VSS). Every block keeps TopMetal2 free and brings its ports to TopMetal1 pads. `layout_ldo.py` places the blocks in two rows with a channel between them, joins each pad by a TopMetal2 line to one TopMetal1 track a net, checks the spacing of every pair of TopMetal2 lines (TM2.b and TM2.bR), and writes the GDS and the LEF abstract (`make layout`; neither is committed).

The macro is 819.1 x 719.5 um (0.589 mm2). Its pins are TopMetal2 rectangles at the outline: VIN, VOUT, VSS and VREF at the left edge, EN at the right (datasheet, section 2.1). The table below gives the status of every block by view, from the sign-off runs of the CI run named in section 4.

| Block | Schematic | Layout | DRC | LVS | Extraction (devices, wiring) | Area (um2) |
|---|---|---|---|---|---|---|
| ldo_core | `cells/ldo_core.spice` and four blocks | `scripts/layout_core.py` | pass | pass | 228, 2,296 fF | 127,065 |
| ldo_pass | `cells/ldo_pass.spice` | `scripts/layout_pass.py` | pass | pass | 230, 1,444 fF | 9,465 |
| ldo_bias | `cells/ldo_bias.spice` | `scripts/layout_bias.py` | pass | pass | 139, 2,346 fF | 32,808 |
| ldo_divider | `cells/ldo_divider.spice` | `scripts/layout_divider.py` | pass | pass | 10, 100 fF | 1,267 |
| ldo_softstart | `cells/ldo_softstart.spice` | `scripts/layout_softstart.py` | pass | pass | 3, 37 fF | 7,845 |
| ldo_cout | `cells/ldo_cout.spice` | `scripts/layout_cout.py` | pass | pass | 12, 226 fF | 75,928 |
| ldo (macro) | `cells/ldo.spice` | `scripts/layout_ldo.py`, with its LEF | pass | pass | 632, 6,971 fF | 582,806 |

DRC is the kit's KLayout deck (density and antenna rules are not run by signoff for these cells), LVS is Magic's extraction matched by netgen, and the extraction is capacitance only. The regulator's benches simulate the pass device as Magic's extraction with its 200 fingers merged into one device of 4,000 um with ng = 200 and the summed junction areas (`scripts/merge_fingers.py`, run by `make layout`; the other blocks' parallel devices are simulated as drawn). Against the unmerged extraction, in a scratch ngspice run of the pass device alone at tt and ff, 27 and 125 C, the merged one carries the same drain current within 0.01 % and the same capacitance at VOUT within 0.06 %; the loadstep bench at tt (`signoff sim`, both run side by side on commit f46a98c) gave 100.9 / 101.1 mV of undershoot and overshoot with it against 101.8 / 101.3 mV unmerged, in 299 s against 450 s. The wiring between blocks, which only the macro's extraction holds, adds 20 fF to GATE, 128 fF to VOUT and 7 to 109 fF to each of the other nets, as `scripts/wire_loads.py` prints them from the extractions of the macro and of each block (`make wires`); `benches/ldo_reg.inc` carries these values with their lengths. The resistance of the 20 mA paths is not extracted: by the kit's sheet resistances the pass device's own TopMetal1 bars drop 1.0 to 3.5 mV each at 27 C (2.2 to 6.2 mV at the maximum resistances and 125 C), from the pass layout's own estimate in `scripts/layout_pass.py`. The macro's TopMetal2 bars from the VIN and VOUT pins to those bars are 7.2 um wide and about 127 um long before their first TopVia2, some 18 squares at the 14.5 mOhm per square of the kit's technology LEF, so each adds about 0.26 ohm, 5 mV at 20 mA (a hand estimate, not an extraction); their 16 mA/um of allowed average current density gives 115 mA. The planted layout fault of the macro configuration draws one divider unit in the wrong string, and LVS must catch it.

Each replica of the pass device keeps its channel length and orientation. `make replica` (outside CI) gives the ratio of each replica's current to its width share of the pass current at the three CI corners on the schematic: the adaptive-bias replicas XMRT and XMRS stay within 0.98 to 1.09 at every load from 0 to 20 mA, with a spread over the corners of at most 0.065; the load-window replicas XMHE and XMHU carry 1.13 to 1.32 of their share while they track (a 2 um finger gives 8 % more current per um than a 20 um one in the kit's model, and their drains sit near VIN), and XMGD, a diode on its own sink, sets G0 within 24 mV below and 6 mV above the no-load gate level.

![layout of the macro](doc/img/ldo_layout.png)

## 3. Sign-off tool

The project needs the machine's sign-off command `signoff`, which is installed with the PDK tools and is not part of this repository. It runs every bench at the corners of the locked limits, with a fixed-seed mismatch run where the specification asks for one, and holds each figure to its limit. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## 4. Set-up

Two commands cover normal use. The first runs the main job, the mission bench at the typical corner, which prints its figures and writes a plot of VOUT to `build/plots/mission_vout.png`. The second runs the tests.

```
make mission
make test
```

Both build what they need from a fresh clone: `make setup`, a prerequisite of both, installs the Python packages of `requirements.txt` (numpy, matplotlib, pytest, spicelib 1.6.4 and gdstk) into `python3` and gdstk into the Python named by `PYTHON_EXE` (default `/opt/eda/bin/python3`), which must have the klayout module, and `make mission` draws the blocks that it simulates.

`make layout` draws every block and the macro and writes `build/gds/*.gds` and `build/lef/ldo.lef`, then the pass device's merged extraction (`make merged`, `build/merged/ldo_pass.spice`); neither GDS, LEF nor extraction is committed. `make signoff` runs the three sign-off configurations: `signoff/ldo_core.toml` (the drawn core: DRC, LVS, extraction, the booster row and a planted layout fault), `signoff/ldo.toml` (every locked row on the blocks' extractions with the estimated wiring between them, the model bench, and two planted circuit faults: a divider unit of the wrong length, which output_accuracy must catch, and Rf returned to XA, which phase_margin must catch) and `signoff/ldo_macro.toml` (every block and the macro: DRC, LVS, extraction, the LEF abstract, the mission bench on the extraction of the whole macro for the row macro_regulation, and the planted layout fault of the divider). `make tables` writes the gm/ID tables that the device sizes cite. `make guess` remakes the operating-point guesses that the AC and DC benches include (`benches/op_guess*.inc`, generated and committed); `scripts/opguess.py --prune` renames the committed guesses for the drawn blocks' extracted node names and drops those that an extraction does not hold, and `--fill` adds guesses for the drawn blocks' other nodes from power-ups of their extractions, which is how the committed set was made after the blocks were drawn (failure notes, sections 24 and 27). Because of the extracted names, a regulator bench run with `signoff sim --schematic` fails on the guesses; the ota and slew benches, which build the regulator from the blocks, run the core's blocks as schematics. `make wires` prints the wire loads between the blocks for `benches/ldo_reg.inc`. `make crossings` runs the crossing corners and `make replica` the replica ratios, both outside CI.

CI (`.ci/run`) installs what it uses, builds the tables and the layouts, runs the README's two commands (`make mission` and `make test`), runs the three sign-off configurations whole, and prints `signoff/pending`. On a clean clone of commit 3be181b, with an empty HOME, CI ended with exit 0 in 25 minutes on this machine (8 cores): `make mission` and `make test` (129 passed), then `SIGNOFF PASS` for the core (drc, lvs, pex, booster_stability, its layout fault caught), for the regulator (`signoff/ldo.toml`: the 15 rows in 852 s, both planted circuit faults caught in 220 s) and for the macro (drc, lvs, pex and lef of every block and the macro, macro_regulation 7.4 / 6.5 / 11.0 mV, the divider fault caught by LVS). On commit f6391ee (the wire loads remade by `scripts/wire_loads.py`, the lockout bench's lower ramp, one reader of SPICE numbers) CI again ended with exit 0, in 23 minutes, with 145 tests passed, every verdict as above and every figure of the regulator's rows within 0.05 mV, 0.01 deg and 0.001 us of the run of 3be181b, so the tables of section 2 hold for it. The same CI on commit f46a98c, whose benches simulated the pass device's 200 fingers one by one, also passed, in 41 minutes, with the regulator's rows taking 1,514 s while other runs shared the machine. The kit's PCell library writes fixed file names into the temporary folder, so the layout scripts give it a folder of their own; before that, two layout builds at once, as signoff starts for two planted faults, could break each other (failure notes, section 30).

## 5. Contents

| Path | Contents |
|---|---|
| `cells/` | one subcircuit per block, sizes with their reasons |
| `benches/` | plain ngspice decks, one per bench of the locked limits, plus the ota, noise, slew, toggle and lockout benches, the command bench `core.py` of the booster loops, and the generated operating-point guesses |
| `meas/` | raw-file reader (spicelib's RawRead and the checks that it lacks), loop gain from Tian's probe, margin of the ldo_slew loop, load-step and start-up figures, sign check of noise contributions |
| `model/`, `benches/model.py` | small-signal and error model of the regulator, and its bench against the transistors |
| `scripts/gmid.py` | gm/ID tables of the thick-oxide devices, swept in ngspice |
| `scripts/opguess.py` | operating-point guesses from power-up transients |
| `scripts/crossings.py`, `crossings/` | crossing-corner runs and their table |
| `scripts/layout_*.py` | one layout script a block from the kit's PCells, written with gdstk (`layout_lib.py` holds their device, via and netlist helpers), and `layout_ldo.py`, the macro with its LEF |
| `scripts/replica.py` | replica current ratios over the corners (`make replica`) |
| `scripts/plot.py` | PNG plots from bench raw files |
| `signoff/` | the three sign-off configurations, the copies of the locked limits and the pending list |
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
| adaptive bias | none | tail and folding sinks grow with two replicas of 1/500 of the pass width, about 40 uA at 20 mA | slew current for the load edge and gm_in where supply rejection is specified, with the no-load loop unchanged |
| transient path | the differentiator MF only | ldo_slew: detectors coupled to VOUT, a pull-down that fires a bounded kick through 0.2 pF with a one-shot and a follow-on sink, a pull-up that stops at a replica's no-load gate level, load window, cross hold, hold-off after enable | the differentiator moves Cc times the VOUT swing into a gate that needs about eight times that, so alone it left 616 mV of undershoot; a kick of bounded charge fires once whatever the wiring on the driver's gate |
| disabled state | not stated | gate clamp held on by an RC from VIN through a fast supply ramp, output discharge while ENA is low | a supply ramp with EN low carried VOUT to 0.5 V before the bias logic existed |
| lockout | not stated | VIN lockout with a switched tap, 120 to 170 mV of hysteresis | a slow, noisy battery near the threshold must not restart the regulator |
| boosters | one gain booster per cascode | 10 uA each, and 1 pF from each booster's source node to VSS (lead-lag) | on the extracted core the booster loops had 25 to 27 deg and shared the main loop's crossing at 20 mA (failure notes, section 16) |
