.. ---------------------------------------------------------------------------
.. failures.rst   design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===================================
1.2 V core LDO: design failures
===================================

Each note gives what was seen, its cause and the fix. Runs are schematic
simulations at tt (3.3 V, 27 C) unless a corner is named. The figures of
sections 1 to 4 come from scratch schematic runs with an ideal bias stand-in,
made before the bias block existed; the figures of the committed design, from
the sign-off run, are in the README.

1. Local Cc loop peaking at 20 mA
=================================

With Cc = 4 pF (the plan's value) the loop broken at the pass drain showed
59 deg at no load but -13 deg at 20 mA (scratch loop run, ideal bias). The
local loop through Cc, XB, M6 and the gate crosses at tens of MHz at heavy
load, above the complex pole pair that the boosted cascode and the gate
capacitance form. A sweep of Cc from 1 to 4 pF and of the cascode current
from 6 to 40 uA showed that Cc sets the heavy-load margin and that light load
needs gm_in / Cc^2 to be small. The fix was Cc = 1.5 pF with the input pair
cut to 2 uA of tail, which keeps gm_in / Cc near the plan's ratio. Lowering
Rf to 100 Ohm made the heavy-load margin worse, so Rf stays at 1 kOhm.

2. Cascode current too low after the tail was cut
=================================================

Scaling the folding sinks down with the tail (4 uA) to hold the offset
budget left 33 deg at 20 mA. The boosted Gm of M6 damps the local loop, so
the sinks went back to 8 uA with narrower cascodes (8 um), which gave 57.5
deg at no load and 63.5 deg at 20 mA with a 1.5 uA tail.

3. Supply rejection at 100 kHz
==============================

With a 1.5 uA tail the rejection at 100 kHz was 24.5 dB against the
specification's 26 dB. A MIM capacitor from GATE to VIN (1 to 4 pF) made no
difference, because the current buffer holds the gate to the output at mid
band. The rejection follows the main-loop bandwidth, so the tail went to
2 uA (26.8 dB, 50.9 deg at no load). This is a trade against the phase
margin at no load, and both rows have little margin at typical.

4. Load step slew-limited by the tail
=====================================

The first circuit gives 663 mV of undershoot and 715 mV of overshoot for the
0 to 20 mA step. The gate must move about 0.5 V, and the folded cascode can
steer only its 2 uA tail into about 10 pF of gate capacitance. A tail of
8 uA still gave 350 mV, so the fix needs a slew path that acts on large
errors only.

Attempt 1 (tail): 4x and 8x the tail, 350 and 497 mV of undershoot, and
the light-load margin falls. Not taken.

Attempt 2 (class-AB pull from the booster outputs): source followers from
B1 and B2 drove NMOS pull-downs on D5 and GATE. The operating point latched
with GATE at ground and VOUT at VIN: once GATE falls below XB plus a
saturation voltage, M6 stops conducting, B2 rails and the pull-down holds
itself on. Not taken.

Attempt 3 (the same path with its followers fed from the protected nodes):
the follower on B2 was fed from GATE and the one on B1 from D5, so neither
pull-down can be driven once its node falls toward the cascode's saturation
limit, and the latch is gone. The gain was small (347 mV under, 471 mV over
with 4 um pull-downs) and the untrimmed error grew to 3.3 %, because B2 only
reports the current balance at XB, which changes by the tail share, and not
the slow gate. Not taken.

The load-step rows stay open with the first circuit's figures. A slew path
needs an amplified copy of the VOUT error with a dead zone, so that it adds
no transconductance to the loop in small signal.

5. Bias block
=============

The following failures were met while the bias block was built, each with
the fix that was taken.

- ENA pulsed high for 20 ns right after enable, because the lockout output
  sat in its supply-good state while disabled. The lockout is now preset to
  supply-low, runs only once the bias is ready, and a 0.5 us ready filter
  follows it.
- A start-up chain of ten series PMOS devices had floating inner nodes that
  the enable edge pumped above VIN and that stalled ngspice. One 250 um device
  switched at its bottom replaced it.
- The lockout resistor string floated between two off devices at low VIN, so
  the .dc sweep stalled at -40 C. The loop current now feeds a grounded string.
- The lockout comparator output fell only to about 0.7 V and left an inverter
  half on (1 uA at fast_hot). A current-limited PMOS level shift was added.
- Lockout hysteresis stalled ngspice, both when switched by the comparator
  (slow ramps, and the regulator's start-up bench) and when switched by ENA
  (.dc sweep at fs, -40 C). The first circuit went without hysteresis; the
  hysteresis that replaced it is described in section 10.
- The ready detector watched only the multiplier core, so ENA rose while VBP
  still carried 2 nA during a 1 us ramp at slow_cold. It now also compares a
  VBP unit and a VBN unit against the loop current.
- A 50 ns start-up kick fired at about 1 V during a 1 us ramp, too early, and
  the slow leak path restarted the loop only 3 us later. The kick is now held
  until ready, within a 1 us window.

6. Operating points of the regulator benches
============================================

With ideal 20 mA sinks, every AC and DC bench failed its operating point,
because the sink has no solution while the regulator is off and the solver
passes through that state. The benches now use a sink that is exact at the
regulated output and collapses below 0.3 V, and the operating points at tt
and fast_hot converge. At slow_cold (2.2 V, -40 C) the loop, psr (2.2 V),
dc and noise benches still need ngspice's transient fallback, which stops
with a time step too small. Starting guesses for the core's nodes fixed the
line and ota benches there but not these four. The rows they feed stay in
the pending list until the operating point converges.

7. Operating points at slow_cold
================================

The whole regulator turned to NaN in .op at 2.2 V and -40 C. Removing
blocks one at a time showed that the bias block, the OTA and the divider
each converge alone, and that the first Newton solve of the whole circuit
already reported a singular matrix at a node between two rppd units or
inside one (scratch runs at ss, -40 C). Every such node hangs on the kit's
r3_cmc resistors, whose conductance vanishes and then turns to NaN when an
iterate puts a large voltage across them. Newton reached such iterates from
its starting point because the enable logic of ldo_bias (ENA, the ready
detector and the lockout) and the core nodes were far from their solution.
Given the enable logic at its rail levels and the core at its solution, the
same netlist converged directly. ngspice's gmin, gshunt and pivtol options
did not help.

The fix is in the benches. scripts/opguess.py powers the regulator up four
times at slow_cold from all nodes at zero (uic, so no operating point is
solved), at 2.2 and 3.6 V and at 0 and 20 mA, and writes a .nodeset for every
node, bilinear in vdd and sqrt(iload / 20 mA). Every AC and DC bench includes
it and changes vdd and iload by alterparam and reset, so the guesses follow
each case. The transient benches start from all nodes at zero with the
supply ramping in, because the operating point with the bias disabled also
failed at slow_cold once ldo_slew was added. With these guesses every AC and
DC bench reaches its operating point at tt, slow_cold and fast_hot without
the transient fallback (scratch runs of the loop, psr, line and dc decks).

8. Transient path
=================

The first cuts of ldo_slew, all at tt in scratch runs unless named, show
where the limits of the class-B path lie.

- A rate detector with K M Cd of 60 pF (mirror 4, driver 15, 1 pF) gave
  132 mV under and 123 mV over, but the drivers fired in turn at about
  10 MHz for 300 ns on the rising edge, a relay cycle between the pull-down,
  the pull-up and the Cc path. A cross hold, in which a firing driver holds
  the other off for about 300 ns, stopped the pull-up from firing in it.
- Disabling both drivers above a pass current of 0.9 mA, to keep the slew
  loop away from heavy load, gave 182 mV under and 430 mV over: on the
  release the pass current lags the load, so the pull-up was still disabled
  when it was needed. A window at 5 mA did not stop the ringing at light
  load either, and the first sign-off run went without a window.
- Without a window the regulator oscillated between 0.3 and 2.1 V in the
  mission bench at slow_cold once VIN stepped from 2.2 to 3.6 V at 20 mA
  (163.6 mV of settled error, row regulation), a relay cycle of the drivers
  at a load where the pass device's gm is 100 mS. The pull-down is now held
  off above about 3.7 mA of pass current and the pull-up above twice that,
  which gave 6.5 mV in the same bench and 128 mV of overshoot at tt.
- Raising Cc to 3 and 6 pF, to give the gate more undelayed rate feedback,
  made the regulator oscillate at 20 mA with ldo_slew in place (fast_hot).
- K M Cd of 120 pF (driver 20) made the pass device overshoot the load by
  400 mV at fast_hot. 90 pF (mirror 6, driver 10, 1.5 pF) was kept.
- Detector mirrors of 2 um length were 40 mV slower at fast_hot (189 mV
  under) than at 1 um, so the pull-down side kept 1 um. On the pull-up side
  a 1 um mirror idles 3 V above its diode at 3.6 V, and its DIBL ate the
  whole dead zone: at slow_cold and 3.6 V the idle pull-up gate sat 0.60 V
  below VIN and pulled VOUT 3.7 mV low (dc bench). 2 um mirrors with a
  dead zone of 0.25 fixed the nominal case, but in the sign-off run 10 of 90
  mismatch samples had the pull-up on at rest, with output errors up to
  100 % (slow_cold sample 17). A dead zone of 0.5 gave 169 mV of overshoot
  at fast_hot, 0.375 left one sample at 2.96 %. The mirror now works into D
  through a cascode on VBN, which removes the DIBL, with a dead zone of
  0.25: every one of the 90 samples idles below 0.04 V.
- With the cascode the last pull-up pulse of the release drove GATE past
  its no-load level (60 um pull-up, 151 mV at tt), and VOUT rang twice as
  the divider discharged it. The pull-up is now 40 um and held off below
  about 60 uA of pass current.
- The adaptive tail at 1/1830 of the pass current left 487 mV under and
  463 mV over without ldo_slew; raising it to 1/457 took the overshoot with
  ldo_slew from 116 to 103 mV at tt and from 159 to 141 mV at fast_hot.

9. Local loop of the adaptive bias
==================================

At fast_hot the loop bench read a loop gain of -180 deg from 0.1 Hz up at
5 to 20 mA, that is a loop with positive feedback at DC. The replica, the
tail and the cascodes form a local loop around GATE whose gain at DC is the
OTA's output resistance times the imbalance of the added XA and XB sinks.
With the replicas shrunk to nothing the loop gain was +117 dB at 10 mA; with
the XB sinks 1 % narrower it was +100 dB and with the XA sinks 1 % narrower
-89 dB, so the sign followed a 1 % difference. The XB sinks are now 3 %
narrower, so a heavier load leaves more current in M5 than in M6 and the
local loop is degenerative with room for 3 sigma of mismatch (0.4 % of
1 sigma). The offset that this costs is about 2 mV at VOUT at 20 mA.

10. Lockout hysteresis
======================

The hysteresis is an NMOS across the lowest three units of the lockout
string, switched by the lockout's own output OK, so the operating point is
unique outside the band. Its first cut at L = 0.5 um set the right
thresholds but the supply sweep at fs, -40 C stalled at 1.045 V, where the
beta multiplier has a fold: sweeping down its on state persists to about
0.8 V, sweeping up the near-zero state lasts to about 1.04 V, and whether
Newton lands after the jump depends on the netlist. The unchanged cell stalls
there too at 2 and 4 mV steps. Resetting OK by RUNN fixed that sweep but
failed the EN-high operating point at fs, -40 C and 2.2 V and stalled the
sf, -40 C sweep at 0.64 V, so it was dropped. The switch at L = 2 um passes
every sweep and operating point of a scratch matrix over seven corners
except an operating point inside the hysteresis band at fs, -40 C, where
three DC solutions exist and no bench solves one. This is a numerical margin,
not a proof: the fold of the start-up remains.

11. Slew bench
==============

Biasing each driver to 5 uA for the linearised slew loop pulled VOUT to VIN
in the operating point at no load, because the OTA can return only about its
2.25 uA tail to GATE there. At 1 uA the same happened at some loads: a
driver's current grows steeply with the current fed into its detector, and
past what the OTA can return to GATE the only DC solution has VOUT at VIN.
The bench now linearises the loop at the drivers' idle point, just below
conduction, and the loadstep and toggle benches count how the drivers act
above it. The bench's pull-up coupling capacitor was first left at 1.5 pF
after the cell's had grown to 2 pF; it now matches the cell.

13. Load-step bench at sf, -40 C
================================

At the sf, -40 C, 2.2 V crossing the load-step run stopped at 1.53 us with
"timestep too small" at the supply node, in the step after the lockout
output OK switched. With a 1 ns step limit the same start-up passed the
edge without trouble, so the stop is numerical. The bench's step limit went
from 20 ns to 10 ns; the run then completed (118.8 mV under, 126.9 mV over),
and the undershoot and overshoot at tt moved by 0.6 and 2.0 mV.

12. Enable toggle
=================

When EN falls, VBN and VBP collapse two gate delays before ENA falls and
ldo_slew resets its drivers. For about 10 ns the pull-down sees its sinks
gone while its mirror still conducts, and its gate rises to 0.63 V (toggle
bench at tt). The pass gate is then being pulled to VIN, and VOUT does not
move. The toggle bench counts this as one firing while EN is low; after EN
returns no driver fires. It is recorded, not mended.

14. Load step at 125 C and 2.2 V
================================

The crossings (make crossings on commit 4ce386f) missed load_undershoot at
all five 125 C corners at 2.2 V, by 8 to 16 mV (158.2 mV at ff, 165.5 mV at
ss with wcs passives), while fast_hot at 3.6 V holds 144.9 mV. In the
load-step run at ff, 125 C, 2.2 V VOUT falls 45 mV in the first 20 ns of the
edge and reaches its lowest point 40 to 45 ns in, about what 100 pF alone
gives for a 20 mA/us ramp over that time (k t^2 / 2C = 160 mV at 40 ns): the
pull-down gate rises only from 20 ns on, and the pass gate then needs its
whole swing from the idle level. At 2.2 V the pull-down sees 1.5 V of
drain-source voltage instead of 2.9 V, so it carries less current for the
same gate drive; the undershoot is 13 mV larger than at 3.6 V.

Attempt 1 raised the gain of the pull-down path. Load-step runs on scratch
copies at ff, 125 C, 2.2 V and at ss, 125 C, 2.2 V (undershoot, mV):

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Pull-down, coupling capacitor
     - ff, 2.2 V
     - ss, 2.2 V
   * - 10 um, 1.5 pF (as built)
     - 158.2
     - 165.5
   * - 14 um, 1.8 pF
     - 146.8
     - 155.0
   * - 14 um, 2.0 pF
     - 145.5
     - 153.9
   * - 16 um, 1.8 pF
     - 144.6
     - oscillated (VOUT 828 mV up)

Each step gains less, and the driver loop loses its gain margin before
slow_hot is met: at 1.9 times the built gain it oscillated. The circuit was
left as built. What the first 40 ns need is pass current that does not wait
for a rate signal that grows from zero, for example a larger idle current
in the pass device or a gate pre-biased closer to conduction, each of which
costs quiescent current or the no-load margin; none was tried.


15. Wiring of the drawn core
============================

The first layout of ldo_core passed DRC and LVS but its extraction cost the
regulator its phase margin at high load: 19.8 deg at 20 mA at slow_cold,
against 57.5 deg on the schematic (loop bench, signoff sim on the working
tree, not committed). Its tracks and spine lines lay in name order at
0.5 um pitch over the whole block, which coupled XA to XB by 144 fF and the
detector C to the pull-down gate B by 102 fF. VSS shields between the lines
made it worse (10.5 deg): they put 150 to 400 fF from XA, XB, B1, B2, T1 and
T2 to ground.

The loop deck of that run was then rerun by ngspice alone with parts of the
extracted wiring removed (scratch runs at slow_cold, 20 mA). Without any
wiring capacitance the margin was 62.8 deg; without the wiring on the
amplifier's inner nets (xota_*) it was 62.0 deg; removing only the wiring on
XA and XB gave 19.8 deg from 10.5, and only that on B1 and B2 32.5 deg. The
same 200 fF added to XA and XB in the schematic moved the margin by 2 deg
only, so the cost lies in the booster nodes B1, B2, T1 and T2.

The layout now groups its rows: those of ldo_slew together, then the
amplifier's PMOS row next to the resistors, the boosters and cascodes next to
them and the input pair on top. Every row ends at the spine, each track runs
from the first terminal of its net only, the drivers' gates and detectors
stand at the right end of their rows, and every signal line has two empty
places on each side. The extraction on commit 61fc12c holds 49 and 62 fF on
XA and XB, 20 to 29 fF on B1, B2, T1 and T2, and 62 and 63 fF on the
drivers' gates B and D. On the layout before the booster lead-lag (section
16), ngspice alone with the wiring on B2 or T2 removed raised the margin at
20 mA by 13 and 12 deg: ten femtofarads on a booster node moved the main
loop by over ten degrees, which is the booster-loop finding of the design
review (R20). With the lead-lag the sign-off run on commit 61fc12c gave
47.4, 40.7 and 49.3 deg at tt, slow_cold and fast_hot (schematic: 49.1 deg
worst), so phase_margin was missed at slow_cold, 20 mA.

The loop deck of that corner (20 mA only) was then rerun by ngspice alone on
the extraction of commit ec859ee with parts changed (scratch runs): as
extracted 40.7 deg; without the booster capacitors 43.7 deg; without any
wiring 43.0 deg; without both 62.8 deg; without both and with the model's
default junction areas or pre_layout left to the model, 62.8 and 61.0 deg.
The booster capacitors swept from 0.3 to 8 pF gave 36.0 to 43.5 deg. So the
wiring and the lead-lag each cost the main loop about 20 deg at 20 mA, not
added: both slow the booster near the main loop's crossing at 20 to 25 MHz,
where the loop of B2 crosses too (section 16). Meeting both rows needs the
boosters well above that crossing (more current in M11 and M12, less
capacitance on B) or a main loop that crosses lower at 20 mA. The first was
taken (section 16, attempt 4): the sign-off run on commit 31fff4f gives
49.1, 48.1 and 49.9 deg at tt, slow_cold and fast_hot, and phase_margin is
met on the extraction.

16. Booster loops
=================

The core bench breaks each booster loop at its cascode gate in the whole
regulator. On the schematic at tt the loop of B2 had 32.5 deg at 20 mA and
that of B1 43.6 deg at no load; on the first extractions the worst was 22.5
to 27.0 deg (B2 at 20 mA, slow_cold). The loop of B2 closes through M6 and
GATE as well as through XB, so at 20 mA, where the main loop crosses at 20 to
30 MHz, the two loops share their crossing region.

Attempt 1 (schematic, scratch copies at tt) put a MIM capacitor from B1 and
from B2 to VSS. At 100, 250 and 500 fF the loop of B1 went to 61, 73 and
81 deg, but that of B2 at 20 mA fell to 13.3, 8.8 and 10.7 deg: slowing the
booster's output moves its crossing into the main loop's. Attempt 2 was the
layout of section 15, which raised the worst margin from 22.5 to 27.0 deg.

Attempt 3 puts the capacitor on the booster's source node instead: 1 pF from
T1 and from T2 to VSS (a lead-lag). Above 1/(2 pi R1 C), about 6.6 MHz, the
booster's load is R1 alone and its gain falls to gm11 R1, about 3, while its
DC gain stays. On scratch copies of the extraction at slow_cold, 0.3, 0.5, 1
and 2 pF gave 52.5, 61.0, 67.8 and 73.2 deg for the boosters and 36.0, 38.3,
40.7 and 42.3 deg for the main loop at 20 mA. With 1 pF drawn, the sign-off
run of the core (signoff run signoff/ldo_core.toml on commit 61fc12c,
extracted) gives 72.0, 68.8 and 74.5 deg at tt, slow_cold and fast_hot, and
the row booster_stability is met; but the main loop keeps 40.7 deg at
20 mA at slow_cold (section 15).

Attempt 4 makes the boosters faster, so that their loops sit above the main
loop's crossing at 20 mA instead of beside it. Scratch runs on the
extraction of commit ec859ee at slow_cold, with the booster sources M13a and
M13b doubled to 10 uA: without the lead-lag 58.7 deg for the main loop at
20 mA and 46.1 deg for the boosters, with it 48.0 and 65.1 deg (the
boosters' resistors had been meant to halve in those runs but were left at
45 um by a slip in the script, which the next runs found). Drawn with M11
and M12 doubled to 60 um as well (commit da17d4b), the main loop fell to
39.9 deg: the wider drains put their capacitance back on B1 and B2. With the
resistors halved to keep the level shift at 0.12 V it was 38.5 deg, as the
booster's gain above the lead-lag's zero halves with them. The boosters now
carry 10 uA in 30 um with 24 kOhm loads and the 1 pF lead-lag; M13 keeps
0.22 V of source-drain voltage at slow_cold (ota bench). The quiescent
current rises by 10 uA, to 94.1 uA. The sign-off runs on commit 31fff4f give
65.3, 65.0 and 67.8 deg for the boosters at tt, slow_cold and fast_hot and
48.1 deg worst for the main loop: both rows are met on the extraction.

17. Transient path on the extracted core
========================================

With the extracted core the load step rings instead of settling. In the
sign-off run on commit 61fc12c the pull-down fired 4 to 5 times on the
rising edge, each firing drove the pass gate far past its 20 mA level, VOUT
overshot to 2.1 to 2.4 V with the load still a few mA, and its fall then
fired the rate detector again. VOUT swung 0.64 to 2.40 V at tt and down to
0.11 V at slow_cold. With the faster boosters (commit 31fff4f) it is the
same: 4 to 5 firings and VOUT between 0.80 and 2.41 V, and the step bench
finds VOUT rising first at every corner and gives no figure. The mission
bench settles within 1 us after the 10 mA edge and meets regulation, with
VOUT between 0.91 and 2.23 V on the way.

Scratch runs of the mission deck at tt by ngspice alone, on the first
extraction with parts of its wiring removed, found the cause in the drivers'
gates: without the wiring on B, D and DM the mission was as clean as on the
schematic (1.115 to 1.24 V), while removing the wiring on the detector
inputs, on the hold nodes or on the window nodes, the coupling from C to B
alone or the rail capacitance of B, D and DM alone did not help. About 60 fF
of wiring on B and D, against roughly as much of the devices' own, keeps
each driver on longer after its detector current falls.

Grouping the rows of ldo_slew and moving the drivers next to the spine took
B from 75 to 62 fF and did not mend it. Two scratch changes of the
extracted netlist were run through the load-step deck: a 1 pF pull-down
coupling capacitor with a 2 um driver diode (a third of the gain) stopped
the ringing at tt, two pull-down firings, but left 168 mV of undershoot; a
PMOS limiting the pull-down mirror to 20 or 40 uA let VOUT collapse by over
2 V. A further scratch sweep on the extraction of commit ec859ee, with the
driver diode at 1, 1.5 and 2 um and the coupling capacitor at 1.2 and
1.5 pF, rang at tt in every case (four pull-down firings) and where it did
not ring at fast_hot left 177 to 185 mV of undershoot there: less gain
cannot meet both. The load-step rows stay pending. What the path needs is a driver whose
firing ends with its detector current whatever its gate capacitance, for
example a faster discharge of B that does not cut the gain, designed with
the wiring of the drawn core in its benches.

18. Start-up bench with the extracted core
==========================================

In the sign-off run on commit 61fc12c the start-up run at tt, 20 mA, with
VIN and EN ramping in 1 us stopped at 1.10012 ms, just after the ramp began,
with "timestep too small" at the supply node; the other 17 runs met both
rows. The same deck with a step limit of 100 ns instead of 200 ns, run by
ngspice alone, completed with 7.7 us of settling and a 1.193 V peak, so the
stop is numerical. The bench's step limit is now 100 ns.

After the change of ldo_slew in section 20 the same stop came back in
other cases: at fast_hot with no load and an EN step (at the EN edge), and
with a 50 ns limit at fast_hot with a 1 us ramp and at slow_cold with
20 mA and a 1 ms ramp, each time at VS1, the node between the bench's
0.5 Ohm and 1 nH supply feed, which had no capacitance. With 1 pF of pad
capacitance on VS1 and the 100 ns limit all 18 runs completed and met both
rows (signoff sim startup at the three corners, tree of commit b26a7a6).


19. Model rejection 10 dB high
==============================

The first run of the model bench at tt (before commit 1c55010) gave a
rejection of 57.3 dB at 100 kHz against the transistors' 46.8 dB, while the
DC figures agreed to 0.01 dB. The gate capacitances read from the kit's
models were the intrinsic ones only: PSP reports the gate overlaps apart
(cgsol, cgdol), and without them the pass device's gate-drain capacitance,
which carries VIN's ripple onto GATE, was mostly missing. With the overlaps
added to cgs and cgd the difference is 0.38 dB at tt, 0.33 dB at slow_cold
and 0.44 dB at fast_hot (model bench on commit c3cbdf4). The 1 kHz noise was
2.5 dB high for the same kind of reason: the flicker noise of the HV PMOS
falls as 1/f^1.15, not 1/f, and the model now reads each device's slope.

20. Load step on the drawn core, attempts 4 and 5
=================================================

Scratch load-step runs at tt on the extraction of commit 38b8037, with
every inner node of ldo_slew saved, showed the relay of section 11 back in
two forms. On the rising edge the first pull-down firing took HB, the
cross-hold node, only to 2.4 V, too little to hold D, and the pull-up fired
on the rebound and lifted the gate above its no-load level. With the
cross hold stronger, the pull-down alone still refired each time the
amplifier's Cc path brought VOUT back down, with a growing amplitude. Moving
the coupling between B and the detector nodes A and C to ground did not
help, while removing the wiring capacitance of B did (107 mV under).

Attempt 4 made the cross-hold devices XHB1 and XHD1 four times wider and
halved the pull-down mirror (driver diode 2 um, M = 5). The ringing
stopped at every corner and load_overshoot was met (142.0, 146.2 and
145.2 mV), but the first dip of the rising edge left 159.9, 166.5 and
186.4 mV of undershoot at tt, slow_cold and fast_hot (signoff sim loadstep
on commit edc5753). The dip was set by the detector: at 4u/1u and 0.5 uA
the detector diode is in moderate inversion, and its current had only
doubled after A fell 50 mV, so B rose too late. A larger coupling
capacitor, a smaller dead zone, a stronger pull-down or twice the
detector current each moved the dip by less than 10 mV, or rang at
slow_cold.

Attempt 5 widened the fall detector and its mirror to 12u/1u, deep in weak
inversion, with the pull-down mirror at M = 3.3 (diode 3 um). Scratch runs
of the extraction found M = 5 ringing at slow_cold and M = 4 not. On the
drawn core (signoff sim loadstep on the cells of commit b26a7a6) the
undershoot is 149.5, 140.5 and 177.4 mV and the overshoot 142.8, 145.5 and
145.1 mV at tt, slow_cold and fast_hot. VOUT settles within about 200 ns
of the rising edge after two pull-down firings. After the release edge,
when the pass device is off and the divider discharges VOUT, it falls to
1.051 V at slow_cold about 1 us later and recovers. load_undershoot is
still missed at fast_hot by 27 mV: with bcs capacitors the output falls
faster, and the pass device at 125 C needs a larger gate swing for the
first milliampere. A further scratch sweep (coupling capacitor up to
2.5 pF, pull-down up to 20 um, and a refractory hold that keeps the
pull-down off for about 300 ns after a firing) reached 149 to 155 mV at
fast_hot only where slow_cold rang, or where the dip after the release
edge at slow_cold grew to 153 to 157 mV, so no setting met both ends.

At the crossings (make crossings on commit b26a7a6) the load step misses
at seven of the eight: 195 to 207 mV of undershoot at the five crossings at
125 C and 2.2 V, and 152 to 182 mV of overshoot at sf and fs at -40 C and
at the two crossings at 125 C with wcs passives. The present sizing is a
compromise between the ringing at the cold end and the late first
response at the hot end; closing both needs a pull-down whose first
response does not depend on the detector's gain, which was not found.

21. Pull-down as a bounded kick
===============================

The pull-down of sections 14 to 20 was a current mirror from the detector
into the pass gate, so the charge of a firing grew with the time that its
gate B stayed up, and the wiring on B set that time. It was replaced by a
kick: B switches a node K, which idles at VIN, to VSS, and K reaches the
gate through a small MIM capacitor CK. A firing then moves at most CK
times VIN out of the gate, whatever B does. K recharges through 1 uA, and
while K is below about 0.9 V an inverter holds B low and switches a
follow-on sink onto the gate, so the detector is re-armed only after
about 250 ns. The runs below are `signoff sim loadstep` on the drawn core
with the cells of commit 18963aa changed as stated (scratch copies of the
tree, not committed), figures at tt and fast_hot unless named.

Attempt 6 used CK = 0.6 pF, a 6 uA follow-on sink and the old detector
(0.5 uA, dead zone 0.5) with a 3 pF coupling capacitor. The kick drew
about 2 pC from the gate within 10 ns, the pass current rose to several
mA with the load still under 1 mA, and VOUT rose to 2.0 V at tt. The gate
needs about 0.2 V, some 1 pC, in the first 30 ns, and the pass current
grows exponentially with the gate swing, so a kick must be sized close
to that charge.

Attempt 7 used CK = 0.3 pF and a 3 uA follow-on sink. The pull-down fired
once at tt and slow_cold, with 125.5 and 119.1 mV of undershoot after the
rising edge, and twice at fast_hot (141.2 mV). CK = 0.4 pF overdrove the
gate at tt (VOUT 534 mV down after the rebound); a 6 uA follow-on sink
fired the pull-down twice at tt and fast_hot. The dip was set by the
detector's latency: B reached the kick switch's threshold 30 to 40 ns
after the edge.

Attempt 8 doubled the detector bias to 1 uA and set the dead zone to 0.33
(eight sinks of a unit against a mirror of six), which doubles the
current that the first tens of mV of the fall deliver to B, with
CK = 0.25 pF. The pull-down fired once at every corner, with 104.1,
100.3 and 123.8 mV after the rising edge at tt, slow_cold and fast_hot
and no rebound above the level. This is the cell as committed. The
release edge still rang in these runs, because the old pull-up drove the
gate past its no-load level and the kick then caught the dip that
followed (section 22).

22. Pull-up that stops at the no-load gate level
================================================

The pull-up of sections 14 to 20 was a mirror from its detector into the
gate, held off by a replica below about 60 uA of pass current. On the
release it fired twice at tt and slow_cold, drove the gate past its
no-load level and turned the pass device off, so the divider alone
discharged VOUT, which fell 113 mV below its level at tt and 143 mV at
slow_cold about 1 us after the edge (the landed cells of commit b26a7a6
measured by the both-edge meas.step). With the kick pull-down of section
21 that dip fired the kick, whose charge then overshot at no load, and the
two drivers fell into a relay cycle of about 1 us (29 to 41 pull-down
firings after the release in the runs of section 21).

The pull-up now carries its current through a series device XMUX. A
differential pair compares GATE with G0, the gate voltage of a 48 um
replica of the pass device at the pass device's no-load current density,
and XMUX carries 20 times the share of the pair's tail beyond a fixed
current, so the pull-up current falls to zero as the gate reaches its
no-load level. The pull-up's load window was widened to about 12 mA and
its coupling capacitor to 8 pF, so that it acts through most of the
release edge. Runs of ``signoff sim loadstep`` on scratch copies of the
tree with the pull-down of section 21 (not committed) gave one pull-up
firing per release at every corner and post-release dips of 4 to 27 mV.
Scratch runs of the stop with the old pull-down (copies of the tree of
commit 18963aa, not committed) found the following. A 1/50 replica whose
enable followed the driver's gate lagged it by about 90 ns, so the
pull-up was blocked and then jumped to full strength (two to three
firings, 150 to 181 mV over). A replica kept on behind a cascode stayed in
triode down to about 1 mA, and its drain charge held the comparison node
for 20 to 30 ns, so the gate ran past its no-load level (68 to 77 mV dip
at tt). A replica behind a switch lagged by about 100 ns (four firings at
fast_hot). The old window of eight half units fired the new pull-up twice
at tt and four times at fast_hot. A reference at twice the no-load
density stopped the pull-up too early (116 / 111 / 134 mV over). Reading
GATE on a transistor gate of a pair, as committed, follows the gate
within a few ns. Removing the old low-current hold-off XMHL made the
rising edge ring, so it is kept. In the same runs a comparator balanced at
rest (G0 at the no-load density) left the dc bench's operating point
unsolved in 1 of 30 mismatch samples at tt; a reference at half the
no-load density (96 um), which keeps the comparator decided at rest,
solved all 90 samples there.

With the pull-up at 40 um, the pull-up and its detector rang near 20 MHz
while the pull-up conducted late in the release edge (VOUT ripple of 25
and 49 mV peak to peak at tt and slow_cold, taken as VOUT less its 100 ns
running mean from 80.56 to 80.92 us). Halving the pull-up to 20 um cut
that ripple to 6 and 19 mV and left the overshoot at 108.4 / 96.9 /
130.6 mV at tt / slow_cold / fast_hot. A 0.1 pF capacitor on the driver's gate D made
the ripple larger, and halving the driver's gain again (diode 8 um as
well) raised the overshoot to 133.9 / 120.9 mV at tt / slow_cold. The cell
as committed has the 20 um pull-up. With a window of seven units (about
14 mA) the pull-up's gate crossed the firing threshold at fast_hot as the
rising edge ended at 20 mA (pull-up counted once on the rising edge, in a
clean-clone CI run of commit 6097dbe); six units (about 12 mA) removed it
at a cost of 1 to 3 mV on the load-step figures, but the ripple grew again
to 16 and 32 mV at tt and slow_cold (CI run of commit f1b9f33); why the
window moves it was not traced. The ripple stays below the overshoot
peak and is left as the open weak point of this pull-up: its detector
loop has too little margin while it conducts.

23. Disabled regulator under a fast supply ramp
===============================================

With EN low, a supply ramping from 0 to VIN in 0.5 us carried VOUT to
0.511, 0.402 and 0.582 V at tt, slow_cold and fast_hot (mission bench,
VOUT from 0 to 1 us, cells of commit 18963aa). The pass gate lagged VIN
because ENA, whose low level turns on the gate pull-up, is not defined
before the bias runs, and the gate of the old pull-down in ldo_slew
drifted up during the ramp and sank up to about 0.2 mA from GATE.

A PMOS clamp from VIN to GATE was added to ldo_pass: two 80 um devices in
series, one held on by HOLD, an RC from VIN (1 MOhm rhigh and 1 pF, about
1 us), and one on ENA, so that the path opens once ENA rises. With the
clamp alone the peak fell to 77, 51 and 90 mV. What remained came through
capacitance, not conduction: the far plate of ldo_slew's detector
capacitor follows VIN during the ramp (44 mV at tt through 1.5 pF, in a
scratch run with the pass device removed), and the pass device's own
drain capacitance gave about 34 mV. An output discharge, a 10u/0.5u NMOS
from VOUT to VSS driven by an inverter of ENA that runs from VIN alone,
now holds VOUT while ENA is low. With both, and the 3 pF detector
capacitor of section 21, the peak is 14.3, 12.5 and 17.2 mV at tt,
slow_cold and fast_hot (signoff sim mission on commit 1b61ba1), and the
disabled level is 0 V.

24. Operating-point guesses remade on the new cells
===================================================

``make guess`` on commit 157f1f4 remade the guesses from power-up
transients at slow_cold with the new nodes of ldo_slew and ldo_pass. With
them, the loop bench's operating point failed at tt and fast_hot in a
clean-clone CI run of commit 6097dbe (Transient op failed, timestep too
small), and phase_margin was not measured there. With the guesses of
commit 157f1f4, which name none of the new nodes, the loop bench reaches
every operating point at the three corners without the transient
fallback (49.9, 48.2 and 50.5 deg, ``signoff sim loop`` on the cells of
commit 733c5d6), but the dc bench's operating point failed for mismatch
sample 2 at tt and fast_hot (clean-clone CI run of commit 733c5d6), which
left output_accuracy_mismatch unmeasured for those samples. More
iterations for the operating point (itl1 and itl6 of 1000) did not help.
The committed guesses are therefore of two generations: op_guess_reg.inc
(loop and core benches) from commit 157f1f4, and op_guess.inc and
op_guess_top.inc (the other AC and DC benches) remade on the final cells.
The cause of either failure was not traced, and ``make guess`` alone does
not give a working set. A likely cause of the dc failure is the pull-up's
stop, whose comparator is balanced at rest (section 22); the reference at
half the no-load density that solved every sample in the scratch runs was
not run with the kick pull-down, and is not in the committed cells. The mission bench of the CI run of commit 6097dbe
also stopped at fast_hot (timestep too small at VS1 just after the EN
edge); it now has the 1 pF supply pad capacitance of the startup bench
(section 18).

25. Port lanes of the core coupled the supply onto the reference
================================================================

To reach the macro's wiring, each port of ldo_core rises from its Metal4
spine line to a TopMetal1 pad above the rows, over a Metal5 lane. In the
first cut the lanes ran 0.6 um apart in the spine's order, so GATE lay
beside REFF for some 200 um: the extraction put 31.6 fF from GATE on REFF
(0.9 fF before), and the supply rejection at 100 kHz and 2.2 V fell from
46.3 to 40.3 dB at tt (model bench on the first cut; the psr bench gave
the same). REFF is the soft-start's output, some 185 kOhm at 100 kHz, so
a few fF from a net that carries the supply ripple moves the reference.
Lanes 2.3 um apart in an order that keeps GATE beside VOUT only left
5.8 fF (44.1 dB), because the Metal4 risers of GATE, VBN and VBP still ran
beside REFF's and VFB's for 100 um. VSS shields on both sides of REFF's
riser and between VBP and VFB, fed from the VSS lane, brought it to 1.0 fF
and 46.1 dB (``signoff sim psr`` at tt, with only the core drawn).

26. Extracted blocks and the model bench
========================================

With the divider drawn, its extraction lists the units in Magic's order,
with Magic's names for the inner nets, and holds the two shorted dummies.
The model bench took the first four resistors as the upper string, which
is true of the schematic only; it now follows the string from VOUT to VFB
and from VFB to VSS by their nets. The model also left out the wiring
capacitance of the pass device, which the extraction holds (395 fF from
GATE to VIN, 132 fF to VOUT); it is now in the model, except that of the
hold resistor's string. With every block drawn the model agrees with the
transistors within 0.26 dB at 100 kHz at tt (``signoff sim model``).

27. Operating-point guesses on extracted blocks
===============================================

A ``.nodeset`` on a node that does not exist stops ngspice with an error,
so every regulator bench failed once the divider was drawn: the guesses
named its inner nodes N1 to N6, which Magic calls otherwise. ``opguess.py
--prune`` now renames the committed guesses of every drawn block to its
flat extraction's names (xbias.xsk.m1 becomes xbias.xsk_m1) and drops the
guesses of nodes that an extraction does not hold: 22 in each file, the
inner nodes of the divider and of the bias block's resistor strings, which
the solver finds from their ends.

28. The drawn pass device has less gate-drain capacitance than its schematic
============================================================================

With the pass device simulated as its extraction, the loop's margin at
20 mA fell from 55.4 to 40.6 deg at tt and from 48.7 to 34.8 deg at
slow_cold, the loop bench needed the transient fallback at fast_hot, and a
0 to 10 mA step in the mission bench drove VOUT to 1.43 V and then to
0.98 V within 150 ns at tt (``signoff sim`` of loop, loadstep and mission
on scratch copies of the tree after commit 14c792d, the pass device alone
switched between schematic and extraction). The I-V curves of the two are
equal to seven digits, but the kit's model with its layout estimates
(pre_layout, which signoff turns off for an extracted device) gives the
4 mm device 2.95 pF from gate to drain and 6.33 pF on its gate at 8 mA and
tt, while the 200 drawn fingers with their extracted wiring have 1.90 pF
and 4.86 pF (an ngspice AC run of both side by side). The loop and
ldo_slew had been sized on the schematic's figures.

The gate-drain capacitance is a Miller capacitance across the pass
device that splits the gate pole from the output's at heavy load. 1.45 pF
from GATE to VIN, which restores the gate's total but not the Miller
part, left the margins at 40.6, 35.1 and 39.5 deg; 1.0 pF from GATE to the
pass drain raised them to 61.4, 66.8 and 56.4 deg at tt, slow_cold and
fast_hot (scratch runs, the capacitor as an ideal element in the bench's
top level). It is now a 26 x 26 um MIM in ldo_pass (XCM).

The kick of ldo_slew draws a fixed charge, so on the lighter gate it moved
the gate 35 mV further, and on the 10 mA step the pull-down fired again
and again as its recharge pushed the gate back. With the Miller capacitor,
a 0.2 pF kick and half the recharge current (0.5 uA), the pull-down fires
once on the 0 to 20 mA edge at the three CI corners (101.8, 97.6 and
114.7 mV of undershoot, 101.0, 89.8 and 122.3 mV of overshoot) and on a
0 to 10 mA edge fires once at tt and twice at fast_hot (scratch runs of
the loadstep bench with its first edge at 10 mA). The kick at 0.25 pF with
the Miller capacitor fired twice on the 0 to 20 mA edge at fast_hot and
four times on the 10 mA edge there.

29. No-load operating point at fast_hot with the drawn pass device
===================================================================

With the pass device simulated as its extraction, the loop bench's
operating point at no load and fast_hot (ff, 3.6 V, 125 C) fails Newton,
gmin stepping and source stepping, and ngspice's transient fallback finds
it; every other load and corner converges. With the schematic pass device
and the same guesses it converges (a scratch run on commit 4f35942 with the
pass device's layout key removed). Guesses for the new nodes of the drawn
blocks from power-ups of their extractions (``opguess.py --fill``), none
for them, and a 1 TOhm shunt on every node (rshunt) each left the fallback
in place (scratch runs). The extraction holds the 200 fingers one by one,
each with Magic's junction areas, and the floating bodies of the hold
resistor's 16 units. With the 200 fingers merged into one device
(``scripts/merge_fingers.py``) the no-load point still needs the fallback,
for the operating point and for both AC runs' own, and ngspice's singular
matrix warnings during gmin and source stepping name inner nets of the
bias block and the divider (``signoff sim loop --corner fast_hot`` on the
tree of commit 3be181b, and the same in that commit's clean-clone CI run).
Which node stops Newton was not traced further.
signoff counts phase_margin as measured at the fallback point (55.7 deg in
the CI run of commit a02c2a5), and the project keeps the fallback listed in
signoff/pending.

30. Planted circuit faults on the drawn blocks
==============================================

In the CI run of commit 9327ac7 the fault of a divider unit of
the wrong length was not caught: its patch changes the divider's subcircuit,
but the regulator's benches simulate the divider's extraction, which was
drawn before the patch, so output_accuracy stayed met. The divider's layout
script reads the unit sizes from the subcircuit, and the fault now rebuilds
the layouts after the patch, as the fault of Rf on XA does. Run alone on the
tree of commit 9327ac7 with that change (``signoff run signoff/ldo.toml
--only faults``), output_accuracy failed at 2.80 to 3.64 %.

The same CI run found the fault of Rf returned to XA caught again, where
since commit f1b9f33 the loop bench had given no figure for it at 10 mA.
phase_margin failed at the three CI corners (-20.2 to -12.6 deg in the run
above), so its pending row was removed. Which of the changes since then
(the drawn blocks, the Miller capacitor) brought the figure back was not
traced.

In the run above, signoff built the two faults' layouts at the same time.
The kit's PCell library writes and removes files of fixed names in the
temporary folder at import, which had stopped an earlier CI run (commit
49a353c) when a second sign-off run imported it at the same moment. The
layout scripts now load it with a temporary folder of their own; two ``make
layout`` runs at once in two copies of the tree both finished, with the same
polygons as one run alone.
31. Lockout bench floor below the falling threshold
===================================================

In ``make crossings`` on commit dda6582 the lockout bench failed to run at
ff_wcs_hot (ff, 125 C, 2.2 V, wcs resistors): its supply ramp stopped at 1.6
V, and the falling threshold there lies just below it, so ENA never fell. In
the run of commit e1cd7cd ENA had fallen at 1.593 V only because the ramp's
ripple carried VIN below 1.6 V. The ramp now goes down to 1.4 V in 400 us
each way (2.3 to 5.5 mV/us, against 2 to 5.7 before), and the bench finds
1.721 V rising and 1.587 V falling there (``signoff sim
crossings/ldo_crossings.toml lockout --corner ff_wcs_hot`` on the tree of
commit 1c3cc86), one toggle each way.

32. Kick charge at 125 C and 2.2 V
==================================

The tt crossing at 125 C and 2.2 V with typical passives, added to the
crossings, missed load_undershoot with 223.1 mV as the five skewed hot
crossings did (``signoff sim crossings/ldo_crossings.toml loadstep
--corner tt_hot`` on commit 2c5c4ce). The pull-down fired once, but its
kick switched K from VIN to ground behind 0.2 pF, so it drew 0.2 pF times
VIN, 0.44 pC at 2.2 V. The gate swing that the pass device needs between
no load and a few mA grows with temperature, and a kick that follows VIN
is smallest at the lowest supply. The runs below are ``signoff sim
loadstep`` (and ``mission`` where named) on scratch copies of the tree
from commit 2c5c4ce on, with the cell changed as stated and every block
extracted.

Attempt 1 scaled CK in the old kick. At tt, 125 C, 2.2 V, 0.28, 0.33 and
0.40 pF gave 173.5, 146.4 and 122.0 mV (127.6 mV at ss, 116.7 mV at ff,
both 125 C and 2.2 V, with 0.40 pF), but at -40 C and 2.2 V the same
0.40 pF overdrove the gate: VOUT rose 88 mV above its level after the
rising edge at slow_cold and 72 mV at sf_cold, with no gain in
undershoot (95.4 and 92.0 mV), because there the dip is set by the
detector's latency. A charge that follows VIN cannot serve both ends of
the temperature range at one supply.

Attempt 2 stopped K at a floor: a PMOS cascode XMKC between K and the
switch, its gate on a replica diode that sat below a string of rppd units
carrying four bias units, so that the floor lies VSW below VIN and VSW
follows T as the bias current does. With both devices in the VIN well the
replica carried its body effect, which left its sinks 0.15 V at ss,
125 C, 2.2 V: the floor was squeezed at 2.2 V but not at 3.3 V, where K
fell further (1.1 V at tt, 125 C, 2.2 V, 1.45 V at fast_hot). With
0.79 pF, tt, 125 C, 2.2 V gave 150.1 mV; with 1.0 pF it gave 126.8 mV and
slow_hot 133.8 mV, but at tt VOUT rose 47.7 mV above its level after the
rising edge.

Attempt 3 put the replica XKD on VIN above the string, so that VF keeps
0.35 to 0.47 V for the sinks. The 0 to 20 mA edge was no longer
overdriven at any corner run, and with 1.2 pF and nine units slow_hot
gave 134.0 mV (102.2, 99.3 and 111.6 mV at tt, slow_cold and fast_hot).
On the mission bench's 0 to 10 mA step, however, the pull-down fired twice
at tt with VOUT 71 mV above its level, and three times at fast_hot, where
it had fired once and twice. VF sits at the bottom of 248 kOhm, and the
cascode's gate capacitance dragged it down with K (by 0.8 V at tt with a
16 um cascode), so the floor fell with the kick and the charge grew at the
higher supplies; a 16 um cascode with 0.86 or 1.0 pF gave 119 or 160 mV
of rise on that step at tt.

Attempt 4 put XMKC, 16 um, in a well of its own on K, so that it has no
body effect against XKD, held VF by a 1 pF MIM capacitor to VIN and took
CK to 0.66 pF. It met every load-step row (126.7 to 133.2 mV at the hot
crossings, 102.3, 99.2 and 112.4 mV at the CI corners) and fired once on
the mission's 10 mA step at tt, but the macro's DRC failed MIM.gR, the
kit's recommended MIM area per chip: the rule counted 176,325 um2 against
174,800 um2, where the design before had stood 710 um2 below it. The rule
counts twice the area of the MIM layer, so new plates may add at most
355 um2.

Attempt 5 left out the MIM on VF and shrank the timer's capacitor to
5 x 5 um at an eighth of a VBP unit. Without the capacitor VF followed K
down, most at high VIN: K fell 2.23 V at tt and 2.68 V at fast_hot, and
VOUT rose 242 and 175 mV above its level after the rising edge (``signoff
sim loadstep``). Attempt 6 hung XKD below the string in a well of its own,
so that VF was its diode node, but the string above it is 275 kOhm, and VF
still fell from 1.48 to 0.10 V at tt (299 mV of rise).

Attempt 7 is the cell as committed: the replica on VIN above the string as
in attempt 3, XMKC in its own well as in attempt 4, CK 0.63 pF, the timer
of attempt 5, and VF held by about 1 pF of PMOS gate (24 x 10 um) to VIN
instead of a MIM. K falls 1.01 V at slow_cold, 1.25 V at tt, 1.47 to
1.54 V at 125 C and 2.2 V and 1.62 V at fast_hot. The hot crossings at
2.2 V gave 127.2 mV (tt), 133.5 mV (ss), 128.0 mV (sf), 126.3 mV (fs) and
120.9 mV (ff), the CI corners 102.4, 99.1 and 112.7 mV, with 128.5 mV of
overshoot at most, and the pull-down fires once on the rising edge in
every one of these runs. The timer re-arms the detector 0.6 to 1.4 us after
a firing, so on the mission's 0 to 10 mA step it fires once at tt (VOUT
29 mV above its level, 18 mV before) and once at fast_hot, where it fired
twice before. The macro's MIM stands 83 um2 below MIM.gR's limit as the
rule counts it (a KLayout sum of the MIM layer of the macro's GDS).

The core bench's no-load operating point at fast_hot needed ngspice's
transient fallback with the new cell, which the bench refuses. A scratch
search on that deck found that guesses for nodes of ldo_slew that the
core bench's guess file lacked (CS, G0, UM, UX and the like) were enough.
Guesses for all of the core's named nets broke the loop bench at tt, so
``opguess.py --fill`` adds those of G0 and CS alone. The loop bench's
operating point still needs the fallback at two crossings (2 mA at
fast_hot_2v2, 0.2 mA at ff_wcs_hot); they are listed in signoff/pending.

At slow_cold the mission's 0 to 10 mA step, 29 us after EN, comes as the
transient path's hold-off ends, so the kick fires late and partly and VOUT
falls to 0.994 V (1.074 V before, when the hold-off had ended 0.3 us
before the step). The hold-off capacitor charged about 4 % more slowly in
these runs; which change of the cell or layout caused that was not traced.

33. Repeated firings after an early release
===========================================

The mission profile's 0 to 20 to 0 mA pulse, 30 to 40 us after EN, left
VOUT at 1.615 V 17 us after the release at slow_cold (regulation 414.8 mV
on the block-by-block regulator, 422.9 mV on the extracted macro; ``signoff
sim mission`` on commit 8407c09). The release came 14 us after the
transient path's hold-off ended, while the pull-up's detector was still
recharging, so the pull-up acted only at the end of the edge and VOUT rose
205 mV. The amplifier then drove the gate past its no-load level G0, the
pass device turned off, and the divider drew VOUT down at 0.22 V/us. The
pull-down's detector, biased at one unit, fires on a steady fall of about
0.08 V/us, so it fired as the cross hold ended; the kick and then the
follow-on sink (3 uA for 1.4 us against the amplifier's 1.6 uA) took the
gate below G0, VOUT rose again, and the cycle repeated every 1.7 us while
VOUT drifted up. At tt a pulse with 0.1 us edges held VOUT at 1.34 to
1.41 V with a firing every 0.9 us. The runs below are scratch ngspice runs
of the mission and loadstep decks, with ldo_core as its schematic and the
other blocks extracted unless said otherwise; in that form the loadstep
bench's release at tt and slow_cold fired the pull-down once or twice after
the release edge as well.

Attempt 1 opened the follow-on sink while VOUT was above its target, by a
comparator of VFB and REFF (LO). At slow_cold VOUT still cycled between
1.20 and 1.29 V: the kick alone took the gate about 25 mV below G0.

Attempt 2 biased the detector diode at eight units, so that a steady fall
must exceed 0.63 V/us at slow_cold, above the 0.4 V/us at most that the
divider draws. Every stuck case returned to 1.2 V, but on the drawn core
the loadstep undershoot rose to 135.7, 129.3 and 153.9 mV at tt, slow_cold
and fast_hot (102.4, 99.1 and 112.7 mV before; ``signoff sim loadstep``):
with the higher conductance A follows VOUT for only about 15 ns, B's drive
grows with the slope instead of exponentially with A's fall, and the kick
came 7 ns later.

Attempt 3 is the cell as committed, but for the well of the comparator's
inputs (below): the one-unit diode, and LO holds the
pull-down off through HD while VOUT is above its target plus 40 to 65 mV
(and for the cross-hold time after), besides opening the follow-on sink.
Every stuck case returned to 1.2 V. A first layout put the comparator's
PMOS row in the VIN well, whose one rectangle spans the rows between, and
shorted VIN to VSS through the NMOS rows; the row has a well of its own.
Without guesses for the comparator's nodes the core and loop benches
needed ngspice's transient fallback at tt, and ``opguess.py --fill`` adds
them.

On the committed cell, one of the 30 mismatch samples of the dc bench at
tt (sample 3) found no operating point at 2.2 V and no load; ngspice's
transient fallback stopped before the hold-off had ended, and each point
of the bench's supply sweep fell back again (19 fallbacks in 25 minutes of
``signoff run``). The same deck converged from the final node voltages of
a power-up transient, and from them with only UX, the pull-up's stop node,
taken from the transient (2.06 V) and every other guess as committed.
UX lies at a balance at rest: with the gate at G0 its diode carries almost
no current, so its level moves by half a volt with the corner (1.53 V at
slow_cold, 2.00 V at fast_hot, 2.2 V, no load) and with mismatch, and the
committed guess came from slow_cold alone. A guess from 1.7 to 2.0 V let
sample 3 converge, and ``opguess.py --refit`` gives UX the mean of
power-ups at slow_cold and fast_hot (1.77 V there). Inserting the
comparator's devices had moved the mismatch draws of every device, so the
samples were new ones.

With that guess the dc bench's full run still met samples at slow_cold
(22 and 27) and fast_hot (3) that found no operating point at no load,
and no single guess for UX served all four failing samples (scratch runs
of their decks with UX from VIN less 0.05 V to the old guess, or none).
Every failure lay at no load, where UX is at its balance; at 20 mA each
point converged. Reaching no load from 20 mA by a DC sweep of the load
failed in two other samples at tt, and in the nominal deck at 12 mA,
where the pull-up's load window switches. The dc bench now takes no load
from a transient that starts at the converged operating point of 20 mA
and 2.2 V, drops the load to none and steps the supply through the
corner's own to 3.6 V, each level settled for 18 us. The 90 samples and
the three corners then ran with no fallback, with the corners' figures as
before (0.61, 0.54 and 0.92 % of output error; ``signoff sim dc`` at each
corner).

With the comparator's inputs in the VIN well, ``signoff run`` gave supply
rejection at 100 kHz of 39.5, 40.2 and 39.0 dB at tt, slow_cold and
fast_hot (42.2 dB at tt before the comparator), and model_psr_agreement
rose to 2.95, 2.98 and 2.25 dB (limit 3 dB). The inputs' gate-well
capacitance coupled the supply into REFF, which sits behind the
soft-start's 200 kOhm. With the inputs in a well of their own on their
sources, as the amplifier's input pair has, ``signoff sim psr`` gave
42.0, 42.6 and 41.1 dB and ``signoff sim model`` 0.04, 0.16 and 0.19 dB.
The comparator's threshold, with 30 mismatch seeds a corner as before,
lies 19 to 35 mV above REFF at VFB (lowest seed 15.2 mV, at ss and
-40 C).

On commit ad8fcb7 the three sign-off configurations passed (``signoff
run``, run A of the datasheet): the mission bench's pulse returns to
regulation at every corner (7.4, 6.5 and 11.1 mV of regulation error at
tt, slow_cold and fast_hot), load_undershoot is 102.8, 99.5 and 113.1 mV
and load_overshoot 102.6, 92.9 and 123.4 mV, with one firing of each
driver per edge and none of the pull-down after a release, and the
supply rejection at 100 kHz is 42.0, 42.6 and 41.1 dB.
