# 1.2 V core LDO for IHP SG13G2

This is a capacitor-less low-dropout regulator hard macro for the 1.2 V digital core rail of an IHP SG13G2 microcontroller. It delivers 0 to 20 mA from a 2.2 to 3.6 V battery rail over -40 to 125 C, with 100 pF of on-die MIM capacitance as its only output capacitor. All devices are thick-oxide (sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh, cap_cmim). The 0.6 V reference comes from outside the macro.

The loop uses current-buffer compensation as described in "An On-chip LDO Voltage Regulator with Improved Current Buffer Compensation" (Lv, Bian, Yue), sections II and III. Cc runs from VOUT through Rf into the source (XB) of the gain-boosted NMOS cascode of a folded-cascode error amplifier, so the compensation current reaches the pass gate without a Miller feed-forward path. A differentiator made of MF, Rf and the same Cc pulls current from the other folding node (XA) on a rising output.

Two additions carry the load step, which the differentiator cannot carry in this process. Adaptive bias from two replicas of the pass device adds the current of two 8 um replicas (1/500 of its width) to the error amplifier's tail, and three quarters of it to each folding sink, so the amplifier has 2.25 uA of tail at no load and 46 uA at 20 mA. The class-B path ldo_slew senses VOUT through 3 and 8 pF MIM capacitors. On a falling VOUT its pull-down fires a bounded kick: it pulls a node that idles at VIN down to a floor, and that node reaches the pass gate through 0.63 pF. The floor lies a bias current times a string of rppd units below VIN, so the charge of a firing follows temperature, as the gate swing that the pass device needs does, and not VIN: 0.64 pC at slow_cold, 0.79 pC at tt and 0.93 to 0.97 pC at 125 C and 2.2 V. A one-shot then holds the detector off for 0.6 to 1.4 us while a 3 uA follow-on sink acts. A comparator of VFB against REFF holds the pull-down off, and opens its follow-on sink, while VOUT is more than 40 to 70 mV above its target: after an overshoot the amplifier turns the pass device off and the divider draws VOUT down fast enough to look like a load edge, and a kick fired then drove the loop into repeated firings. On a rising VOUT its pull-up carries its current through a series device that a pair comparing the gate with a replica's no-load gate level turns off, so the pull-up ends as the gate reaches that level. Both drivers are off at rest, held off for 15 to 25 us after enable at the CI corners (up to 40 us over the specification's ranges) and above a window of pass current, and each holds the other off for about 300 ns once it fires. While the regulator is disabled, a clamp held on by an RC from VIN keeps the pass gate at VIN through a fast supply ramp, and an output discharge holds VOUT at ground.

Every block is a hand-written SPICE subcircuit in `cells/`, and every row of the specification has a bench in `benches/`. The whole regulator is transistor level, and every block is drawn by a short script of its own from the kit's PCells (`scripts/layout_*.py`). `scripts/layout_ldo.py` places the blocks, wires them and writes the hard macro's GDS and LEF abstract. Every regulator bench simulates each block as its own Magic extraction, with the wiring between blocks as estimated loads taken from the drawn macro (`benches/ldo_reg.inc`), and the mission bench also runs on the extraction of the whole macro.

## 1. Block diagram

```
  VREF --1k--> ldo_softstart --REFF--> (-) ldo_ota (+) <--VFB-- ldo_divider <--+
  EN   --1k--> ldo_bias --VBP, VBN, ENA, ENB                                     |
                      ldo_ota --GATE--> ldo_pass (4 mm sg13_hv PMOS) --> VOUT ---+--> ldo_cout 100 pF
                        ^XA    ^XB  ^replicas of the pass device     |   |
                        |      +--- Rf 1k --NCC-- Cc 1.5 pF ---------+   |
                        +--- MF (gate NCC), twin of MF on XB (ldo_comp)  |
                      ldo_slew: pull-down and pull-up on GATE <--3 pF, 8 pF----+
                        (held by a comparator of VFB against REFF)
```

The error amplifier, the compensation and the transient path form `ldo_core`. `ldo` is the top level: the six blocks and nothing else, so that it is the schematic that LVS compares with the drawn macro. The benches of the block-by-block configuration instantiate `ldo_wired` (`benches/ldo_reg.inc`), the same blocks with the wiring between them as capacitance, each value with the length of wire that it stands for. The pass device carries 1 pF of MIM from gate to drain, which restores the Miller capacitance that the kit's device model estimates for an undrawn device and the drawn one lacks (failure notes, section 28).

| Port | Direction | Description |
|---|---|---|
| VIN  | supply | battery rail, 2.2 to 3.6 V |
| VOUT | output | 1.2 V core rail, 0 to 20 mA; the stability figures are for the macro's own 100 pF alone (datasheet, section 3.2) |
| VREF | input  | 0.6 V reference |
| EN   | input  | enable, VIN domain, active high; no power-good output, and the load-step figures hold from 60 us after EN rises; EN low is no low-power shutdown (datasheet, section 3.2) |
| VSS  | supply | ground |

## 2. Results

The table below gives every row of the locked limits at the typical corner (tt, 3.3 V, 27 C), with the worst case over the three CI corners (tt; slow_cold: ss, 2.2 V, -40 C; fast_hot: ff, 3.6 V, 125 C). Every figure comes from `signoff run` of `signoff/ldo.toml`, `signoff/ldo_core.toml` and `signoff/ldo_macro.toml` on commit ad8fcb7 (run A), each of which ended `SIGNOFF PASS` with its planted faults caught. Every bench simulates each block as its own Magic extraction (the pass device's fingers merged into one device), with the wiring between blocks as estimated loads from the drawn macro. A row that is not met is listed in `signoff/pending` with its reason. No operating point of the AC and DC benches at the CI corners, nor of the dc bench's 90 mismatch samples, needed ngspice's transient fallback (every run log of run A read for it); the bias_start sweep from the all-off state is the allowed exception.

| Row | Limit | Typical | Worst over corners | Source | Status |
|---|---|---|---|---|---|
| regulation_typical | at most 30 mV | 7.4 mV | (tt only) | extraction | met |
| regulation | at most 30 mV | 7.4 mV | 11.1 mV at fast_hot | extraction | met |
| phase_margin | at least 45 deg | 62.5 deg | 61.6 deg at fast_hot | extraction | met |
| bias_startup | at least 0.5 uA | 1.00 uA | 0.73 uA at slow_cold | extraction | met |
| startup_settle | at most 20 us | 8.3 us | 13.6 us at slow_cold | extraction | met |
| startup_peak | at most 1.32 V | 1.203 V | 1.214 V at fast_hot | extraction | met |
| load_undershoot | at most 150 mV | 102.8 mV | 113.1 mV at fast_hot | extraction | met |
| load_overshoot | at most 150 mV | 102.6 mV | 123.4 mV at fast_hot | extraction | met |
| load_undershoot_stretch | at most 80 mV | 102.8 mV | 113.1 mV at fast_hot | extraction | missed (stretch) |
| psrr_dc | at least 50 dB | 79.6 dB (2.2 V) | 78.8 dB at slow_cold, 2.2 V | extraction | met |
| psrr_100k | at least 26 dB | 42.0 dB (2.2 V) | 41.1 dB at fast_hot, 2.2 V | extraction | met |
| psrr_1m_stretch | at least 20 dB | 21.8 dB (2.2 V) | 20.6 dB at fast_hot, 2.2 V | extraction | met (stretch) |
| line_regulation | at most 5 mV/V | 0.035 mV/V | 0.051 mV/V at fast_hot | extraction | met |
| output_accuracy | at most 2.5 % | 0.61 % | 0.92 % at fast_hot | extraction | met |
| output_accuracy_mismatch | at most 2.5 %, 30 seeds | 1.10 % | 1.50 % at fast_hot, sample 25 | extraction | met |
| quiescent_current | at most 120 uA | 107.5 uA | (tt only) | extraction | met |
| model_psr_agreement | at most 3 dB | 0.04 dB | 0.19 dB at fast_hot | model against extraction | met |
| booster_stability (ldo_core) | at least 45 deg | 64.6 deg | 64.3 deg at slow_cold | extraction | met |
| macro_regulation (ldo_macro) | at most 30 mV | 7.4 mV | 11.1 mV at fast_hot | extraction of the whole macro | met |

The booster_stability row is the locked row of the drawn core, from the core bench of `signoff/ldo_core.toml` (the core bench on the extracted blocks with the pass device as its schematic). macro_regulation is the row of `signoff/ldo_macro.toml`, the mission bench on the extraction of the whole macro. The quiescent current includes the 4 uA of the kick's floor reference and the 1 uA of the level comparator. The mission profile holds a 0 to 20 to 0 mA pulse 30 to 40 us after EN, and the regulation rows judge the level settled 18 us after its release with the others. The rows are taken over both edges of the load step: the undershoot is the largest fall of VOUT below the level settled before an edge, after either edge, and the overshoot the largest rise above it.

The load step is carried by one pulse of each driver: at every CI corner the pull-down fires once on the rising edge, the pull-up once on the release, and neither fires on the 10 to 20 to 10 mA steps (figures of the loadstep bench below). The design aims at 120 mV at the CI corners, which fast_hot misses by 3 mV on the release. While the pull-up conducts late in the release edge, VOUT carries a ripple near 20 MHz of some 10 to 20 mV peak to peak at tt and slow_cold, below the overshoot peak (failure notes, section 22). When the one-shot ends, 0.6 to 1.4 us into the rising edge, the follow-on sink lets go and VOUT steps by up to 45 mV (fast_hot) within the edge. After the release the level comparator holds the pull-down off while VOUT is more than 40 to 70 mV above its target, and the pull-down does not fire after any release of the loadstep and mission benches. On the mission bench's 0 to 10 mA step, which no row holds, the pull-down fires once at every corner and VOUT rises 34 / 20 / 36 mV above its level after the kick (scratch reruns of run A's mission decks with the drivers' gates saved). The load-step figures hold only from 60 us after EN and for edges at least 2 us apart (datasheet, section 3.2); the mission's pulse comes before then, and on the extracted macro VOUT falls to 1.097 / 1.100 / 1.096 V and rises to 1.296 / 1.359 / 1.316 V at tt / slow_cold / fast_hot on it, and returns to regulation. The load-step plot at the three corners is `doc/img/loadstep_vout_extracted.png`, and VOUT through the mission on the extracted macro is `doc/img/mission_vout.png`.

Figures of the loadstep bench (every block extracted) and of the mission bench on the extraction of the whole macro, from run A:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| undershoot after the rising / falling edge | 102.8 / 5.7 mV | 99.5 / 2.8 mV | 113.1 / 0.0 mV |
| overshoot after the rising / falling edge | 15.3 / 102.6 mV | 11.8 / 92.9 mV | 6.8 / 123.4 mV |
| pull-down firings on the rising / falling edge / 10 to 20 to 10 mA steps | 1 / 0 / 0 | 1 / 0 / 0 | 1 / 0 / 0 |
| pull-up firings on the rising / falling edge / 10 to 20 to 10 mA steps | 0 / 1 / 0 | 0 / 1 / 0 | 0 / 1 / 0 |
| VOUT dip / rise on the 10 to 20 to 10 mA steps | 11.6 / 10.8 mV | 9.6 / 9.0 mV | 15.7 / 14.6 mV |
| macro_regulation (mission on the whole extracted macro) | 7.4 mV | 6.5 mV | 11.1 mV |
| highest VOUT while disabled through a 0.5 us supply ramp (macro) | 31.5 mV | 30.2 mV | 34.3 mV |
| lowest / highest VOUT after start-up (macro), on the pulse 30 to 40 us after EN | 1.097 / 1.296 V | 1.100 / 1.359 V | 1.096 / 1.316 V |

The disabled peak comes through the pass device's 1 pF gate-drain capacitor, through which the gate, held at VIN by the clamp, couples the supply ramp onto VOUT; it stays within the 50 mV that the plan allows.

With EN low the output discharge holds VOUT at 0 V, so the disabled level is 0 V.

Recorded figures of the other benches, from run A unless named:

| Figure | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| unity-gain frequency at no load / 20 mA, extraction | 0.75 / 15.6 MHz | 0.75 / 16.3 MHz | 0.69 / 13.9 MHz | loop |
| phase margin at no load / 20 mA, extraction | 62.5 / 82.3 deg | 69.1 / 78.3 deg | 61.6 / 86.1 deg | loop |
| VIN - V(GATE), lowest case, extraction | 0.50 V | 0.65 V | 0.28 V | dc |
| lockout rising / falling threshold, extraction of the bias block | 1.930 / 1.784 V | 2.026 / 1.904 V | 1.857 / 1.688 V | lockout (2) |
| ENA toggles up / down on a rippled ramp, extraction of the bias block | 1 / 1 | 1 / 1 | 1 / 1 | lockout (2) |
| output noise at 1 kHz / 100 kHz, 20 mA and 2.2 V (.noise result, extraction) | 260 / 90 nV/rtHz | 238 / 71 nV/rtHz | 291 / 105 nV/rtHz | model (1) |
| output noise 10 Hz to 100 kHz, 20 mA and 2.2 V (.noise result, extraction) | 41.4 uV | 37.8 uV | 43.9 uV | model (1) |
| M13 source-drain voltage, extraction | 1.46 V | 0.22 V | 1.91 V | ota (2) |
| booster DC gain, extraction | 35.1 dB | 34.3 dB | 35.0 dB | ota (2) |

(1) The transistor figures of the model bench, a .noise run of the whole regulator. The noise bench, which no row holds, checks first that the kit's rppd and rhigh make 4kTR of thermal noise in .noise and that no device contribution is negative or not a number; it was not run on commit ad8fcb7 (datasheet, section 3.1).

(2) `signoff sim signoff/ldo.toml lockout` and `ota` at each corner on commit ad8fcb7 (run B), which the sign-off run does not run because no row holds them.

The model, its parameters from block simulations and its other figures (load and line regulation, noise, the output-error budget) are described in the datasheet (`doc/datasheet.rst`), sections 4.1 to 4.3.

Plots are in `doc/img/`, each made by `scripts/plot.py` from run A's run folders: VOUT through the load step at the three CI corners with every block extracted (`loadstep_vout_extracted.png`), VOUT through the mission profile on the extraction of the whole macro at tt (`mission_vout.png`), the loop gain at the eight loads (`loop_gain.png`), start-up from enable at tt (`startup_vout.png`) and the supply rejection of the model against the transistors at tt (`psr_model.png`); the layout of the macro (`ldo_layout.png`) and of the core (`ldo_core_layout.png`), drawn by their scripts on commit ad8fcb7; from earlier runs, VOUT through the load step on the schematic before the blocks were drawn (`loadstep_vout.png`, commit 4ce386f) and the output noise density (`noise_density.png`, noise bench on commit b54e53a). `make plots` remakes them from new runs.

The crossings of the specification's ranges (fast_hot at 2.2 V; ss at 125 C; tt, sf and fs at 125 C and sf and fs at -40 C; ff MOS with wcs passives; ss MOS with bcs passives; all at 2.2 V) are run by `make crossings`, outside CI, and tabulated in `doc/crossings.rst`, which names its run and commit. On commit ad8fcb7, with every block extracted, every built bench ran at every crossing (3 runs at a time), the mission bench among them. regulation is met at every crossing (6.2 to 11.1 mV), so VOUT returns to regulation after the mission's early pulse everywhere; load_undershoot is met at every crossing, 94.3 to 133.9 mV (slow_hot the highest), and load_overshoot at 128.2 mV at most; the pull-down fires once on every rising edge and never after a release, and the pull-up once on every release. The phase margin is 58.7 deg at the lowest; the loop bench's operating point needed ngspice's transient fallback at fast_hot_2v2 (2 mA) and ff_wcs_hot (0.2 mA), where the margins are 60.4 and 63.0 deg, and these are listed in `signoff/pending`. The lockout's thresholds lie between 1.721 and 2.103 V rising and 1.587 and 1.965 V falling. The stretch row psrr_1m_stretch is missed at slow_hot, sf_hot, fs_hot, tt_hot and ff_wcs_hot (19.17 to 19.96 dB), and load_undershoot_stretch at every crossing. Every other row was met. Every miss is listed in `signoff/pending`.

### Layout

Each block is drawn by its own script from the kit's PCells and written with gdstk, with the sizes read from its subcircuit so that the layout cannot drift from it: `layout_core.py` (devices in rows, one Metal3 track per net above each row, one Metal4 line per net at the right, the MIM capacitors in a column; the input pair a two-by-two common centroid with dummies in its own well inside an ntap guard ring; MF and its twin, M3/M4 and M7/M8 split and interdigitated; the replicas of the pass device at its channel length with vertical fingers, XMGD in two 24 um fingers; the kick's floor cascode in an NWell of its own on its source, under the rppd rows of the floor string; the level comparator's inputs in an NWell of their own on their sources, in rows above the input pair; the tallest MIM plate at the top of the column, and the pad band just above the column's highest strap), `layout_pass.py` (the 4 mm device in four quadrants of 50 fingers of 20 um with its gate ladder fed from both ends, VIN and VOUT straps sized for 20 mA at 125 C, the clamps, the discharge, the hold RC and the Miller MIM), `layout_bias.py` (the beta multiplier's pair and mirrors in matched rows with dummies, the resistor strings mirrored about their array's centre), `layout_divider.py` (eight units as a common centroid with a dummy at each end), `layout_softstart.py` and `layout_cout.py` (twelve 75 x 75 um plates, bottom plates on VSS). Every block keeps TopMetal2 free and brings its ports to TopMetal1 pads. `layout_ldo.py` places the blocks in two rows with a channel between them, joins each pad by a TopMetal2 line to one TopMetal1 track a net, checks the spacing of every pair of TopMetal2 lines (TM2.b and TM2.bR), and writes the GDS and the LEF abstract (`make layout`; neither is committed).

The macro is 862.24 x 719.52 um (0.620 mm2). Its pins are TopMetal2 rectangles at the outline, as the LEF abstract gives them (um, lower left to upper right): VIN 0.00, 486.45 to 10.00, 493.65; VOUT 0.00, 474.25 to 10.00, 481.45; VSS 0.00, 389.75 to 10.00, 399.75; VREF 0.00, 379.75 to 10.00, 382.75, all at the left edge; EN 852.24, 411.75 to 862.24, 414.75 at the right edge (datasheet, section 2.1). The table below gives the status of every block by view, from `signoff run signoff/ldo_macro.toml` of run A (commit ad8fcb7). The kit's DRC deck holds the recommended MIM area per chip (MIM.gR, 174,800 um2 as the deck counts it); the macro's MIM stands 83 um2 below it.

| Block | Schematic | Layout | DRC | LVS | Extraction (devices, wiring) | Area (um2) |
|---|---|---|---|---|---|---|
| ldo_core | `cells/ldo_core.spice` and four blocks | `scripts/layout_core.py` | pass | pass | 269, 3,168 fF | 142,757 |
| ldo_pass | `cells/ldo_pass.spice` | `scripts/layout_pass.py` | pass | pass | 230, 1,444 fF | 9,465 |
| ldo_bias | `cells/ldo_bias.spice` | `scripts/layout_bias.py` | pass | pass | 139, 2,346 fF | 32,808 |
| ldo_divider | `cells/ldo_divider.spice` | `scripts/layout_divider.py` | pass | pass | 10, 100 fF | 1,267 |
| ldo_softstart | `cells/ldo_softstart.spice` | `scripts/layout_softstart.py` | pass | pass | 3, 37 fF | 7,845 |
| ldo_cout | `cells/ldo_cout.spice` | `scripts/layout_cout.py` | pass | pass | 12, 226 fF | 75,928 |
| ldo (macro) | `cells/ldo.spice` | `scripts/layout_ldo.py`, with its LEF | pass | pass | 663, 7,864 fF | 613,501 |

DRC is the kit's KLayout deck (density and antenna rules are not run by signoff for these cells), LVS is Magic's extraction matched by netgen, and the extraction is capacitance only. The regulator's benches simulate the pass device as Magic's extraction with its 200 fingers merged into one device of 4,000 um with ng = 200 and the summed junction areas (`scripts/merge_fingers.py`, run by `make layout`; the other blocks' parallel devices are simulated as drawn). Against the unmerged extraction, in a scratch ngspice run of the pass device alone at tt and ff, 27 and 125 C, the merged one carries the same drain current within 0.01 % and the same capacitance at VOUT within 0.06 %; the loadstep bench at tt (`signoff sim`, both run side by side on commit f46a98c) gave 100.9 / 101.1 mV of undershoot and overshoot with it against 101.8 / 101.3 mV unmerged, in 299 s against 450 s. The wiring between blocks, which only the macro's extraction holds, adds 20 fF to GATE, 128 fF to VOUT and 7 to 114 fF to each of the other nets, as `scripts/wire_loads.py` prints them from the extractions of the macro and of each block (`make wires`); `benches/ldo_reg.inc` carries these values with their lengths. The resistance of the 20 mA paths is not extracted: by the kit's sheet resistances the pass device's own TopMetal1 bars drop 1.0 to 3.5 mV each at 27 C (2.2 to 6.2 mV at the maximum resistances and 125 C), from the pass layout's own estimate in `scripts/layout_pass.py`. The macro's TopMetal2 bars from the VIN and VOUT pins to those bars are 7.2 um wide and about 127 um long before their first TopVia2, some 18 squares at the 14.5 mOhm per square of the kit's technology LEF, so each adds about 0.26 ohm, 5 mV at 20 mA (a hand estimate, not an extraction); their 16 mA/um of allowed average current density gives 115 mA. The planted layout fault of the macro configuration draws one divider unit in the wrong string, and LVS must catch it.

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

`make layout` draws every block and the macro and writes `build/gds/*.gds` and `build/lef/ldo.lef`, then the pass device's merged extraction (`make merged`, `build/merged/ldo_pass.spice`); neither GDS, LEF nor extraction is committed. `make signoff` runs the three sign-off configurations: `signoff/ldo_core.toml` (the drawn core: DRC, LVS, extraction, the booster row and a planted layout fault), `signoff/ldo.toml` (every locked row on the blocks' extractions with the estimated wiring between them, the model bench, and two planted circuit faults: a divider unit of the wrong length, which output_accuracy must catch, and Rf returned to XA, which phase_margin must catch) and `signoff/ldo_macro.toml` (every block and the macro: DRC, LVS, extraction, the LEF abstract, the mission bench on the extraction of the whole macro for the row macro_regulation, and the planted layout fault of the divider). `make tables` writes the gm/ID tables that the device sizes cite. `make guess` remakes the operating-point guesses that the AC and DC benches include (`benches/op_guess*.inc`, generated and committed); `scripts/opguess.py --prune` renames the committed guesses for the drawn blocks' extracted node names and drops those that an extraction does not hold, `--fill` adds guesses for the drawn blocks' other nodes, and for the core's nets G0, CS and those of the level comparator alone, from power-ups of their extractions, and `--refit` gives UX, the pull-up's stop node, whose level at rest moves by half a volt between the corners, the mean of power-ups at slow_cold and fast_hot; this is how the committed set was made after the blocks were drawn (failure notes, sections 24, 27, 32 and 33). Because of the extracted names, a regulator bench run with `signoff sim --schematic` fails on the guesses; the ota and slew benches, which build the regulator from the blocks, run the core's blocks as schematics. `make wires` prints the wire loads between the blocks for `benches/ldo_reg.inc`. `make crossings` runs the crossing corners and `make replica` the replica ratios, both outside CI.

CI (`.ci/run`) installs what it uses, builds the tables and the layouts, runs the README's two commands (`make mission` and `make test`), runs the three sign-off configurations whole (`signoff/ldo_core.toml` with its layout fault, `signoff/ldo.toml` with its two planted circuit faults, `signoff/ldo_macro.toml` with the divider's layout fault), and prints `signoff/pending`. The last clean-clone CI run whose time is recorded here, that of commit f6391ee with an empty HOME, ended with exit 0 in 23 minutes on this machine (8 cores). The kit's PCell library writes fixed file names into the temporary folder, so the layout scripts give it a folder of their own; before that, two layout builds at once, as signoff starts for two planted faults, could break each other (failure notes, section 30).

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
| transient path | the differentiator MF only | ldo_slew: detectors coupled to VOUT, a pull-down that fires a bounded kick through 0.63 pF down to a floor that follows temperature, with a one-shot and a follow-on sink, a pull-up that stops at a replica's no-load gate level, load window, cross hold, a comparator of VFB against REFF that holds the pull-down off while VOUT is above its target, hold-off after enable | the differentiator moves Cc times the VOUT swing into a gate that needs about eight times that, so alone it left 616 mV of undershoot; a kick of bounded charge fires once whatever the wiring on the driver's gate, and a kick whose charge followed VIN was too small at 2.2 V and 125 C; fired on the fall of VOUT after an overshoot, the kick drove the loop into repeated firings |
| disabled state | not stated | gate clamp held on by an RC from VIN through a fast supply ramp, output discharge while ENA is low | a supply ramp with EN low carried VOUT to 0.5 V before the bias logic existed |
| lockout | not stated | VIN lockout with a switched tap, 120 to 170 mV of hysteresis | a slow, noisy battery near the threshold must not restart the regulator |
| boosters | one gain booster per cascode | 10 uA each, and 1 pF from each booster's source node to VSS (lead-lag) | on the extracted core the booster loops had 25 to 27 deg and shared the main loop's crossing at 20 mA (failure notes, section 16) |
