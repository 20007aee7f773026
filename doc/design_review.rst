.. ---------------------------------------------------------------------------
.. design_review.rst   review findings of the LDO plan and their cover
.. ---------------------------------------------------------------------------

==========================================
1.2 V core LDO: design review findings
==========================================

1. Findings on the plan
=======================

The plan was reviewed before circuit work by reviewers who read only the
requirements and the plan. Each finding below gives the failing case, its
severity, the fix taken in the first circuit and the test or run that covers
it. Figures name their run and come from the schematic unless marked.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Rf of 5.5 kOhm and gmF Rf near 1 put the Cc branch pole and the
       MF mirror pole inside the loop; 15 to 35 deg estimated.
     - serious
     - Rf is 1 kOhm (rppd) and MF carries 0.5 uA, so gmF Rf is about 0.01.
       Cc was cut from 4 pF to 1.5 pF, because at 4 pF the local Cc loop
       peaked at 20 mA (negative margin in a scratch sweep).
     - loop bench, eight loads 0 to 20 mA at every corner (row phase_margin)
   * - R2
     - An ideal 20 mA sink pulls a disabled output to -1200 V.
     - serious
     - The startup bench loads the output with 1.2 V / iload resistors from
       t = 0; sinks are used only where VOUT already regulates.
     - startup bench (rows startup_settle, startup_peak)
   * - R3
     - MF against M12, its drain voltage and an untracked M4 share break the
       offset budget.
     - serious
     - MF has a matched twin on XB whose gate is taken from XB through an
       rhigh low-pass, so M3 equals M4 and both folding nodes sit at the same
       voltage. MF and twin are 200 um2 each.
     - dc bench with 30 fixed seeds at every corner (row
       output_accuracy_mismatch): at most 1.07 % at tt and 1.94 % at
       fast_hot in the signoff run, schematic; slow_cold pending
   * - R4
     - The booster stack loses M13's headroom at slow_cold.
     - serious
     - M11 and M12 run in weak inversion (gm/ID 24), the resistors drop
       0.12 V and each booster has its own M13 of 4 um length. The ota bench
       at slow_cold gave 0.418 V of source-drain voltage for M13 (schematic,
       signoff sim ota --corner slow_cold), against the 0.2 V needed.
     - ota bench at slow_cold (figure m13_vsd_min_v); rows psrr_dc and
       line_regulation
   * - R5
     - With EN tied to VIN, GATE floats during a VIN ramp and VOUT follows VIN.
     - serious
     - ENA is released only when EN is high, VIN is above the lockout and the
       multiplier current has passed a threshold; GATE is pulled to VIN
       until then.
     - startup bench with ramp_us 0, 1 and 1000 (rows startup_settle,
       startup_peak)
   * - R6
     - A supply ramp starts the multiplier through junction capacitance, so a
       ramp alone does not prove the start-up circuit.
     - moderate
     - The bias_start bench sweeps VIN by .dc from the all-off solution and
       toggles EN in a transient. With the start-up removed, the .dc sweep
       still ended with the multiplier on, because the models have no stable
       zero state at tt and fast_hot and the solver's fallback leaves it at
       slow_cold. Only the enable toggle shows a missing start-up.
     - bias_start bench (row bias_startup), toggle half
   * - R7
     - Pass leakage at fast_hot pushes M8 into triode at no load.
     - serious
     - 40 uA divider, pass device at L = 0.5 um; the dc bench prints
       VIN - V(GATE).
     - dc bench at fast_hot (figure vin_gate_min_v, 0.28 V in the signoff
       run, schematic); rows output_accuracy, regulation
   * - R8
     - The plan's supply-rejection formula is 15 to 20 dB pessimistic.
     - moderate
     - No load-tracking tail. The model (not built yet) is to be a nodal
       solve with block parameters.
     - model bench (row model_psr_agreement, pending)
   * - R9
     - Kind models runs no DRC, LVS or extraction, and no row holds the
       boosters' stability.
     - moderate
     - Not built yet: the drawn ldo_core gets its own configuration of kind
       analog with a booster row.
     - ldo_core configuration (pending)

2. Cases of the second review
=============================

A second reading of the plan gave three more cases. The table below records
the outcome of each.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A fast rise of VOUT overdrives M12, which pulls the shared M13 drain
       down and turns M5 off, so the MF path is cut while VOUT still rises.
     - serious
     - M11/R1 and M12/R2 have separate PMOS sources (M13a, M13b). Each booster
       is then a high-gain stage whose resistor only shifts the level.
     - loadstep bench prints the gate of M5: at tt it dips to 1.479 V from
       1.488 V while VOUT rises (schematic, signoff sim loadstep); ota
       bench prints booster gain (35 dB) and bandwidth
   * - S2
     - The MF path acts only on overshoot, and the undershoot has no budget.
     - serious
     - Still open. The first circuit misses both load-step rows by a wide
       margin (670 mV and 723 mV at tt), because the folded cascode can move
       GATE only with its 2.25 uA tail. Three attempts at a slew path failed
       (failure notes, section 4). A path driven by an amplified copy of the
       VOUT error with a dead zone is needed.
     - loadstep bench (rows load_undershoot, load_overshoot, pending)
   * - S3
     - No regulator row is held on the extracted core.
     - serious
     - Not built yet. When ldo_core is drawn, its kind-analog configuration
       must run every regulator bench with the extracted core inside ldo, and
       the model's PSR must be compared with that netlist.
     - ldo_core configuration (pending)

3. Findings on the first circuit and the revised plan
=====================================================

The first circuit and the revised plan (adaptive bias, ldo_slew, lockout
hysteresis) were read again and eleven more cases came back. The table
below records the fix taken in the second circuit and the run that covers
each; R20 is covered since the core was drawn, on its extraction.
"signoff run" is ``signoff run signoff/ldo.toml`` on the schematic; the
recorded benches, which no locked row uses and which the sign-off run
therefore skips, were run by ``signoff sim signoff/ldo.toml BENCH --corner
C`` at tt, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R10
     - The differentiator cannot carry the load step: 616 mV under and
       668 mV over at tt in the first circuit.
     - serious
     - Adaptive bias from two pass-device replicas (1/457) in ldo_ota, and
       the class-B path ldo_slew: rate detectors on VOUT through 1.5 and
       2 pF, a pull-down and a pull-up on GATE, both held off above a
       pass-current window (failure notes, sections 8 and 9).
     - loadstep bench by signoff sim at every corner on commit 4ce386f:
       worst 144.9 mV under and 139.8 mV over, both at fast_hot (rows
       load_undershoot, load_overshoot); make crossings on the same commit:
       158.2 to 165.5 mV under at the five crossings at 125 C and 2.2 V,
       missed and listed as pending (failure notes, section 14). With the
       extracted core (signoff run on commit 31fff4f) the load step rings
       and both rows are missed and pending (failure notes, section 17);
       make crossings on commit 38b8037 (extracted core) gave no load-step
       figure at any crossing for the same reason. After the change of
       ldo_slew in failure notes section 20, signoff sim loadstep on the
       drawn core of commit b26a7a6 gives 149.5, 140.5 and 177.4 mV under
       and 142.8, 145.5 and 145.1 mV over at tt, slow_cold and fast_hot:
       load_overshoot is met, load_undershoot is missed at fast_hot and
       stays pending. make crossings on commit b26a7a6 misses the load
       step at seven of the eight crossings (195 to 207 mV under at the
       five at 125 C), listed as pending. With the kick pull-down and
       the pull-up that stops at the no-load gate level (section 4, R21
       and R22) the CI run of commit f1b9f33 meets both rows at every
       corner, 134.2 mV under and 131.3 mV over at worst (fast_hot)
   * - R11
     - 50 uA of pull-down reaches 1 mA too late.
     - serious
     - The pull-down is sized for 150 uA. On the drawn core its mirror
       is M = 3.3 (45 uA into its diode) behind a fall detector in weak
       inversion (12u/1u), because M = 10 rang with the wiring of the
       drivers' gates (failure notes, section 20); it fires within about
       35 ns of the edge.
     - loadstep bench at slow_cold and fast_hot (rows load_undershoot,
       load_undershoot_stretch, the stretch row missed at 144.9 mV). The
       mirror was since replaced by the kick of R21, which fires 30 to
       40 ns after the edge; the CI run of commit f1b9f33 gives 105.1,
       101.4 and 134.2 mV under at tt, slow_cold and fast_hot
   * - R12
     - The pull-down and pull-up form a relay loop that rings.
     - serious
     - A firing driver holds the other off for about 300 ns, and both are
       held off above the load window. The pull-down still fires two to
       three times on the rising edge, a decaying cycle with itself and the Cc
       path, and once after the release peak; the loop linearised at the
       drivers' idle point stays below 0 dB at every load. Biasing a driver
       into conduction has no regulated DC solution at light load, so the
       margin at the edge of conduction itself is not measured (failure
       notes, section 11).
     - slew bench on commit 4ce386f: peak loop gain at idle -24.5, -24.9
       and -18.6 dB at tt, slow_cold and fast_hot, no crossing; loadstep
       bench on the same commit: the pull-down fires 2, 2 and 3 times on
       the rising edge and 1, 1 and 0 times on the falling one, the pull-up
       0 times on the rising edge and once on the falling one, at every
       corner. With the extracted core (commit 31fff4f) the pull-down fires
       4, 4 and 5 times on the rising edge and the pull-up 1, 2 and 3
       times: the relay is back, through about 60 fF of wiring on the
       drivers' gates (failure notes, section 17). With the cross hold four
       times stronger and the pull-down mirror at M = 3.3 (commit b26a7a6,
       failure notes, section 20) the pull-down fires 2, 2 and 2 times on
       the rising edge and the pull-up 0 times, and the slew bench gives
       -28.3, -28.5 and -19.3 dB, no crossing. With the kick and the
       stopped pull-up (R21, R22) the CI run of commit f1b9f33 counts one
       pull-down firing on the rising edge and one pull-up firing on the
       release at every corner, and none elsewhere; the slew bench was not
       run on these cells
   * - R13
     - The soft-start ramp and enable toggles fire the detectors.
     - serious
     - ldo_slew is held off, with detector inputs, driver gates and hold
       nodes reset, until ENS rises 15 to 25 us after ENA (a small current
       into 2 pF), more than five soft-start time constants at slow_cold.
     - startup bench at every ramp and load in the signoff run (rows
       startup_settle, startup_peak, worst 12.6 us and 1.212 V); toggle
       bench once at every corner: no driver fires after EN returns, the
       peak is 1.2125 V at fast_hot and VOUT settles 4.4 to 12.6 us after
       EN; the pull-down fires once for about 10 ns while the bias shuts
       down (failure notes, section 12). On the extracted core (toggle
       bench at tt on commit b5c8e93) the same: peak 1.2021 V, settled
       7.8 us after EN, one firing while EN is low, none after
   * - R14
     - A fixed tail cannot carry the rest of the edge without losing the
       no-load margin.
     - serious
     - The tail stays at 2.25 uA at no load and grows by 44 uA at 20 mA
       through a replica of the pass device.
     - loop bench over eight loads at every corner in the signoff run
       (row phase_margin, worst 49.1 deg at tt, no load; on the extracted
       core, commit 31fff4f, 48.1 deg at slow_cold, 20 mA)
   * - R15
     - The rejection estimate was wrong and gate capacitance to ground
       costs about 0.6 dB per 0.1 pF.
     - serious
     - The adaptive rise of gm_in at 20 mA carries the row; ldo_slew adds
       the 20 fF drain of its pull-down to ground and the replicas face
       VIN.
     - psr bench at every corner and both supplies in the signoff run
       (rows psrr_dc, psrr_100k, worst 44.9 dB at 100 kHz at fast_hot and
       2.2 V); the model bench is not built
   * - R16
     - The dead zones drift and have no matched reference.
     - moderate
     - Each dead zone is a ratio of matched units fed from the same bias
       (x = 0.33 for the pull-down since the kick of R21, 0.25 for the
       cascoded pull-up, 3 sigma of the ratio 14 to 16 %). A first pull-up
       mirror without the cascode was left on by DIBL and mismatch in
       samples at slow_cold. With x = 0.33 the pull-down gate B idled at
       0.20 V at most over 30 seeds at fast_hot, where DIBL of its 1 um
       mirror at 3.6 V is largest, well under the kick switch's threshold.
     - dc bench with 30 seeds at every corner (row output_accuracy_mismatch,
       figures pulldown_idle_max_v and pullup_idle_max_v)
   * - R17
     - The whole-regulator operating point fails at 2.2 V and -40 C.
     - serious
     - Generated starting guesses for every node in every AC and DC bench,
       transient benches started from zero with the supply ramping in
       (failure notes, section 7).
     - signoff run: no transient-fallback note for any AC or DC bench; the
       bias_start sweep from the all-off state keeps its note (R6). At the
       crossings fast_hot_2v2 and sf_hot the loop and slew benches still
       reached 6 and 3 of 8 operating points only through the fallback
       (make crossings on commit 4ce386f, schematic core, and again on
       commits 38b8037 and b26a7a6 with the extracted core), listed as
       pending
   * - R18
     - The lockout has no hysteresis and ENA chatters.
     - serious
     - A tap switch across three units of the lockout string, driven by
       the lockout's own output (failure notes, section 10).
     - lockout bench at tt, slow_cold and fast_hot: rising threshold 1.85
       to 2.01 V, hysteresis 110 to 158 mV, one ENA toggle each way
   * - R19
     - The line figure uses the sweep's end points only.
     - moderate
     - The figure is the largest VOUT difference over the whole sweep over
       1.4 V. It stays small (0.032 to 0.054 mV/V) because VOUT rises and
       then falls across the sweep, so the end points nearly meet.
     - line bench at every corner in the signoff run (row line_regulation)
   * - R20
     - The booster loops ring: a 1 uA step into XB moves the booster
       output 1.5 times its final step (ota bench at tt).
     - moderate
     - Each booster carries 10 uA instead of 5, which puts its loop above
       the main loop's crossing at 20 mA, and has a lead-lag: 1 pF from its
       source node T to VSS, so that above 6.6 MHz its load is R alone. A
       capacitor on B1 and B2 instead traded one loop against the other
       (failure notes, section 16).
     - core bench of the ldo_core configuration at every corner, extracted
       (signoff run signoff/ldo_core.toml on commit 31fff4f): 65.3, 65.0
       and 67.8 deg at tt, slow_cold and fast_hot
       (row booster_stability, met); before the lead-lag 25.5 to 27.0 deg

4. Findings on the drawn core and the transient path
====================================================

The drawn core was read as netlists and load-step waveforms of its
extraction, and the plan was revised (section 2 of the plan: five rules for
ldo_slew, the load step judged over both edges, the disabled supply ramp).
The table below records the fix taken and the run that covers each
finding. "CI run" is the clean-clone run of .ci/run named in the README,
section 4, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R21
     - ldo_slew rings on the extracted core: the pull-down fires twice on
       the rising edge and VOUT swings 1.05, 1.256 and 1.07 V within
       200 ns at tt.
     - serious
     - The pull-down is a kick: B empties a node K that idles at VIN
       behind 0.63 pF down to a floor, so a firing moves a bounded charge
       whatever the wiring on B; a one-shot on a timer of its own holds B
       low for 0.6 to 1.4 us while a 3 uA follow-on sink acts (failure
       notes, sections 21 and 32).
     - loadstep bench at every corner in the CI run: one pull-down firing
       on the rising edge and none elsewhere (figures pulldown_rise,
       pulldown_fall, pulldown_mid)
   * - R22
     - The dip after the load release is counted by no row (1.050 V at
       slow_cold, 143 mV under).
     - serious
     - meas.step takes both rows over both edges. The pull-up carries its
       current through a series device that a pair comparing GATE with a
       replica's no-load gate level turns off, so it ends at that level
       (failure notes, section 22).
     - tests/test_meas_step.py (a dip after the release and a rise after
       the rising edge, each in both orders); loadstep bench figures
       undershoot_fall_mv and overshoot_rise_mv in the CI run
   * - R23
     - The load step has no margin for the passives and the hot
       low-supply corners.
     - serious
     - Aim of 120 mV at the three CI corners. The undershoot meets it
       and the overshoot misses it at fast_hot; every crossing meets both
       rows since the kick's charge follows temperature and not VIN
       (failure notes, sections 21 and 32).
     - loadstep bench in the CI run (rows load_undershoot,
       load_overshoot); make crossings (doc/crossings.rst), misses listed
       in signoff/pending
   * - R24
     - A disabled regulator passes a fast supply ramp to VOUT (0.5 V at
       tt).
     - moderate
     - A PMOS clamp from VIN to GATE held on by an RC from VIN and
       released by ENA, and an output discharge while ENA is low, both in
       ldo_pass (failure notes, section 23).
     - mission bench, figure vout_disabled_peak_v, at every corner in the
       CI run
   * - R25
     - The main job fails on a fresh clone for want of the layout and of
       gdstk.
     - moderate
     - ``make mission`` builds the layout, and ``make setup`` (a
       prerequisite of the layout and of the tests) installs the Python
       packages and gdstk.
     - .ci/run calls ``make mission`` and ``make test`` in its clean
       clone
   * - R26
     - A small dead zone could fire the drivers on steps between non-zero
       loads.
     - serious
     - The load window holds the pull-down off above about 3.7 mA and the
       pull-up above about 12 mA of pass current.
     - loadstep bench: a 10 to 20 to 10 mA step at every corner in the CI
       run (figures pulldown_mid, pullup_mid, mid_undershoot_mv,
       mid_overshoot_mv)
   * - R27
     - One firing per edge leaves the middle of the rising edge short of
       gate current.
     - serious
     - The follow-on sink carries 3 uA for the 250 ns of the one-shot.
       Twice that current overdrove the gate and fired the pull-down
       again.
     - loadstep bench: firing counts and undershoot at every corner
   * - R28
     - A 2 mm pass device was thought to lose headroom at slow_cold.
     - moderate
     - None needed: the 4 mm pass device stays, so the headroom that the
       finding doubted is that of the landed design.
     - dc bench (figure vin_gate_min_v) and loop bench (row phase_margin)
       at slow_cold in the CI run
   * - R29
     - A capacitor from GATE to VIN large enough for the ramp inflates
       every gate budget.
     - serious
     - No such capacitor; the clamp of R24 is off while ENA is high.
     - psr bench at every corner in the CI run (rows psrr_dc, psrr_100k)
   * - R30
     - A capacitor switched onto XB at light load remembers VOUT.
     - serious
     - Not applicable: the switched capacitor was not built.
     - none
   * - R31
     - The loop bench's loads miss the switch-over of a load-dependent
       compensation.
     - moderate
     - Not applicable: the switched capacitor was not built.
     - none
   * - R32
     - A whole drawn macro can break the CI time.
     - moderate
     - Every block is drawn; the CI wall time is recorded in the
       README.
     - CI wall time in the README, section 4
   * - R33
     - tt, 125 C, 2.2 V: 223 mV of undershoot; the kick drew 0.2 pF times
       VIN.
     - serious
     - K falls to a floor that follows temperature, not VIN (failure
       notes, section 32).
     - make crossings, crossing tt_hot (doc/crossings.rst)
   * - R34
     - The documents gave load-step and stability figures without their
       conditions, and no current with EN low.
     - moderate
     - Wait after EN, edge spacing, added VOUT capacitance and EN-low
       current stated in the datasheet, sections 2 and 3.2.
     - none, documents only
   * - R35
     - After an early release VOUT stayed near 1.6 V: the divider's fall
       fired the kick again and again.
     - serious
     - A comparator of VFB against REFF holds the pull-down off while VOUT
       is above its target (failure notes, section 33).
     - mission bench's pulse at every corner and crossing
