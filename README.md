# 1.2 V core LDO for IHP SG13G2

This is a capacitor-less low-dropout regulator hard macro for the 1.2 V digital core rail of an IHP SG13G2 microcontroller. It delivers 0 to 20 mA from a 2.2 to 3.6 V battery rail over -40 to 125 C, with 100 pF of on-die MIM capacitance as its only output capacitor. All devices are thick-oxide (sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh, cap_cmim). The 0.6 V reference comes from outside the macro.

The loop uses current-buffer compensation as described in "An On-chip LDO Voltage Regulator with Improved Current Buffer Compensation" (Lv, Bian, Yue), sections II and III. Cc runs from VOUT through Rf into the source (XB) of the gain-boosted NMOS cascode of a folded-cascode error amplifier, so the compensation current reaches the pass gate without a Miller feed-forward path. A differentiator made of MF, Rf and the same Cc pulls current from the other folding node (XA) on a rising output.

Two additions carry the load step, which the differentiator cannot carry in this process. Adaptive bias from two replicas of the pass device adds 1/457 of the pass current to the error amplifier's tail, and three quarters of it to each folding sink, so the amplifier has 2.25 uA of tail at no load and 46 uA at 20 mA. The class-B path ldo_slew senses VOUT through 1.5 and 2 pF MIM capacitors and drives the pass gate with an NMOS pull-down and a PMOS pull-up, both off at rest, held off for 15 to 25 us after enable and above a window of pass current, and each holding the other off for 300 ns once it fires.

Every block is a hand-written SPICE subcircuit in `cells/`, and every row of the specification has a bench in `benches/`. The whole regulator is transistor level and no block is drawn yet.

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

The error amplifier, the compensation and the transient path form `ldo_core`, the unit that is to be drawn. `ldo` is the top level with estimated wire loads on GATE, VOUT, VFB and REFF.

| Port | Direction | Description |
|---|---|---|
| VIN  | supply | battery rail, 2.2 to 3.6 V |
| VOUT | output | 1.2 V core rail, 0 to 20 mA |
| VREF | input  | 0.6 V reference |
| EN   | input  | enable, VIN domain, active high |
| VSS  | supply | ground |

## 2. Results

The table below gives every row of the locked limits at the typical corner (tt, 3.3 V, 27 C), with the worst case over the three CI corners (tt; slow_cold: ss, 2.2 V, -40 C; fast_hot: ff, 3.6 V, 125 C). All figures come from the schematic, with estimated wire loads, in the run `signoff run signoff/ldo.toml` of the committed netlists; the psr and noise figures at typical come from `signoff sim signoff/ldo.toml psr --corner tt` and `... noise --corner tt`. A row that is not met, or not measured at a corner, is listed in `signoff/pending` with its reason.

| Row | Limit | Typical | Worst over corners | Bench | Status |
|---|---|---|---|---|---|
| regulation_typical | at most 30 mV | 1.5 mV | (tt only) | mission | met |
| regulation | at most 30 mV | 1.5 mV | 11.9 mV at fast_hot | mission | met |
| phase_margin | at least 45 deg | 48.5 deg (no load) | 48.3 deg at fast_hot; slow_cold not measured | loop | pending |
| bias_startup | at least 0.5 uA | 1.00 uA | 0.72 uA at slow_cold | bias_start | met |
| startup_settle | at most 20 us | 7.9 us | 12.6 us at slow_cold | startup | met |
| startup_peak | at most 1.32 V | 1.202 V | 1.212 V at fast_hot | startup | met |
| load_undershoot | at most 150 mV | 616 mV | 704 mV at fast_hot | loadstep | missed, pending |
| load_overshoot | at most 150 mV | 668 mV | 733 mV at fast_hot | loadstep | missed, pending |
| load_undershoot_stretch | at most 80 mV | 616 mV | 704 mV at fast_hot | loadstep | missed (stretch) |
| psrr_dc | at least 50 dB | 74.4 dB (3.6 V) | 69.0 dB at fast_hot, 3.6 V; slow_cold 2.2 V not measured | psr | pending |
| psrr_100k | at least 26 dB | 26.7 dB (2.2 V) | 26.7 dB at tt, 2.2 V; slow_cold 2.2 V not measured | psr | pending |
| psrr_1m_stretch | at least 20 dB | 9.5 dB (2.2 V) | 8.6 dB at fast_hot, 2.2 V | psr | missed (stretch) |
| line_regulation | at most 5 mV/V | 0.005 mV/V | 0.029 mV/V at fast_hot | line | met |
| output_accuracy | at most 2.5 % | 0.16 % | 0.99 % at fast_hot; slow_cold not measured | dc | pending |
| output_accuracy_mismatch | at most 2.5 %, 30 seeds | 1.07 % | 1.94 % at fast_hot; slow_cold not valid | dc | pending |
| quiescent_current | at most 120 uA | 75.4 uA | (tt only) | iq | met |
| model_psr_agreement | at most 3 dB | no model yet | | model | pending |

Recorded figures at typical, from the same runs: unity-gain frequency 0.9 MHz at no load and 34 MHz at 20 mA (loop); output noise 538 nV/rtHz at 1 kHz and 79 uV rms from 10 Hz to 100 kHz at 20 mA (noise, .noise result); VIN - V(GATE) at least 0.50 V at tt and 0.28 V at fast_hot (dc); M13 source-drain voltage 0.42 V at slow_cold and booster gain 35 dB with 4.9 MHz bandwidth (ota, `signoff sim ... ota --corner slow_cold`).

The operating points of the AC and DC benches do not converge at slow_cold without ngspice's transient fallback, and that fallback stops there, so those rows are not yet measured at slow_cold. The load step misses its rows by a factor of four, because the error amplifier slews the 4 mm pass gate with its 2.25 uA tail only. Both are described in the failure notes, sections 4 and 6.

Plots from the same typical-corner runs are in `doc/img/`: VOUT through the mission profile (`mission_vout.png`), through the load step (`loadstep_vout.png`) and the loop gain at the eight loads (`loop_gain.png`), all from the schematic. `make plots` remakes them.

## 3. Sign-off tool

The project needs the machine's sign-off command `signoff`, which is installed with the PDK tools and is not part of this repository. It runs every bench at the corners of the locked limits, with a fixed-seed mismatch run where the specification asks for one, and holds each figure to its limit. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

## 4. Set-up

Two commands cover normal use. The first runs the main job, the mission bench at the typical corner, which prints its figures and writes a plot of VOUT to `build/plots/mission_vout.png`. The second runs the tests.

```
make mission
make test
```

`make signoff` runs the whole sign-off configuration, and `make tables` writes the gm/ID tables that the device sizes cite. CI (`.ci/run`) installs what it uses, builds the tables, runs the tests and the whole sign-off, and prints `signoff/pending`.

## 5. Contents

| Path | Contents |
|---|---|
| `cells/` | one subcircuit per block, sizes with their reasons |
| `benches/` | plain ngspice decks, one per bench of the locked limits, plus the ota and noise benches |
| `meas/` | raw-file reader, loop gain from Tian's probe, load-step and start-up figures |
| `scripts/gmid.py` | gm/ID tables of the thick-oxide devices, swept in ngspice |
| `scripts/plot.py` | PNG plots from bench raw files |
| `signoff/` | sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | design review findings, failure notes and plots |
| `tests/` | tests of the measurement code; their inputs are in `tests/cases/` |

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
| input pair | not stated | 2 uA tail, gm_in about 24 uS | margin at no load against rejection at 100 kHz |
