.. ---------------------------------------------------------------------------
.. datasheet.rst   datasheet of the 1.2 V core LDO
.. ---------------------------------------------------------------------------

=====================================================
1.2 V core LDO for IHP SG13G2: datasheet
=====================================================

1. Description
==============

The macro is a capacitor-less low-dropout regulator for the 1.2 V digital
core rail. It supplies 0 to 20 mA from a 2.2 to 3.6 V battery rail over
-40 to 125 C, with 100 pF of on-die MIM capacitance as its only output
capacitor. All devices are thick-oxide (sg13_hv_nmos, sg13_hv_pmos, rppd,
rhigh, cap_cmim), and the 0.6 V reference comes from outside the macro.

The loop uses current-buffer compensation after "An On-chip LDO Voltage
Regulator with Improved Current Buffer Compensation" (Lv, Bian, Yue),
sections II and III. Cc (1.5 pF) runs from VOUT through Rf (1 kOhm) into
the source of the gain-boosted NMOS cascode of a folded-cascode error
amplifier, so its current reaches the pass gate without a Miller
feed-forward path. MF, with its gate on the Cc branch, forms the
differentiator on the other folding node. Adaptive bias from two replicas
of the pass device (1/500 of its width) raises the amplifier's tail from
2.25 uA at no load to 46 uA at 20 mA. A class-B path (ldo_slew) senses
VOUT through MIM capacitors and drives the pass gate with a pull-down and a
pull-up that are off at rest. The pull-down fires a kick of bounded charge
through 0.63 pF: its node falls from VIN to a floor whose depth follows
temperature, as the gate swing does, and not VIN. The pull-up stops as the
gate reaches the no-load level of a replica of the pass device. A
comparator of VFB against REFF holds the pull-down off while VOUT is more
than 40 to 70 mV above its target, so that the fall of VOUT after an
overshoot, with the pass device turned off, does not fire it. While the
regulator is disabled, a clamp keeps the pass gate at VIN through a fast
supply ramp and an output discharge holds VOUT at 0 V.

The block diagram below shows the signal path.

::

  VREF --1k--> softstart --REFF--> (-) ota (+) <--VFB-- divider <------+
  EN   --1k--> bias --VBP, VBN, ENA, ENB                                |
                ota --GATE--> pass (4 mm sg13_hv PMOS) --> VOUT --------+--> cout 100 pF
                 ^XA   ^XB   ^replicas                  |   |
                 |     +--- Rf --NCC-- Cc --------------+   |
                 +--- MF (gate NCC), twin of MF on XB       |
                ldo_slew: pull-down and pull-up on GATE <---+
                  (held by a comparator of VFB against REFF)

The error amplifier with its boosters, the compensation and ldo_slew form
ldo_core. Every block is drawn, and the macro places them and wires them
(section 2.1). The regulator's benches simulate each block as its own
extraction with the wiring between blocks as estimated loads taken from
the drawn macro; the mission bench also runs on the extraction of the whole
macro.

2. Pins
=======

The pins of the macro are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Direction
     - Description
   * - VIN
     - supply
     - battery rail, 2.2 to 3.6 V
   * - VOUT
     - output
     - 1.2 V core rail, 0 to 20 mA, 100 pF on die. The stability figures
       are for the macro's own 100 pF alone. Capacitance that the load
       adds on VOUT lowers the phase margin at light load and is not
       covered.
   * - VREF
     - input
     - 0.6 V reference, seen through the 2 us soft-start filter
   * - EN
     - input
     - enable, VIN domain, active high. The macro has no power-good
       output: the load-step figures hold from 60 us after EN rises
       (section 3.2). EN low is no low-power shutdown.
   * - VSS
     - supply
     - ground

2.1 Outline and pin positions
-----------------------------

The macro is a rectangle of 862.24 x 719.52 um (0.620 mm2) with its origin
at the lower-left corner. Every pin is a TopMetal2 rectangle at the
outline, as the table below gives it from the LEF abstract
(build/lef/ldo.lef, written with the GDS by scripts/layout_ldo.py). The
abstract blocks Metal1 to TopMetal1 over the whole outline, and TopMetal2
under the macro's own wiring, so a chip can route TopMetal2 over the
macro's free area only.

.. list-table::
   :header-rows: 1
   :widths: 12 12 38 38

   * - Pin
     - Layer
     - Rectangle (um)
     - Note
   * - VIN
     - TopMetal2
     - 0.00, 486.45 to 10.00, 493.65
     - left edge; the bar runs 170 um over the pass device's source bar
   * - VOUT
     - TopMetal2
     - 0.00, 474.25 to 10.00, 481.45
     - left edge; the bar runs 160 um over the pass device's drain bar
   * - VSS
     - TopMetal2
     - 0.00, 389.75 to 10.00, 399.75
     - left edge, end of the 10 um VSS track
   * - VREF
     - TopMetal2
     - 0.00, 379.75 to 10.00, 382.75
     - left edge, beside the soft-start
   * - EN
     - TopMetal2
     - 852.24, 411.75 to 862.24, 414.75
     - right edge, beside the bias block

The blocks stand in two rows with a wiring channel between them. The lower
row holds the soft-start, the divider, the core and the bias block, the
upper row the pass device (left) and the output capacitor. Each block keeps
TopMetal2 free and brings its ports to TopMetal1 pads; the macro joins them
with TopMetal2 lines to one TopMetal1 track a net in the channel.

3. Electrical characteristics
=============================

3.1 Sources
-----------

Every figure names its source and run. Extraction means the regulator with
every block as its Magic extraction. Schematic means the whole regulator
from its schematics, before the
core was drawn. Model means the Python model of section 4. Minimum, typical
and maximum are taken over the three sign-off corners: tt (3.3 V, 27 C),
slow_cold (ss, 2.2 V, -40 C, wcs passives) and fast_hot (ff, 3.6 V, 125 C,
bcs passives). The runs are named in the table below.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - What was run
   * - A
     - ``signoff run`` of ``signoff/ldo.toml``, ``signoff/ldo_core.toml``
       and ``signoff/ldo_macro.toml`` on commit ad8fcb7, each ended
       ``SIGNOFF PASS``: every row at each corner with the mismatch
       samples and the planted faults, and the model bench; every block
       simulated as its extraction (the pass device's fingers merged),
       the mission bench's output error also on the extraction of the
       whole macro
   * - B
     - ``signoff sim signoff/ldo.toml`` of the lockout and ota benches,
       which no row holds, at each corner on commit ad8fcb7
   * - D
     - ``signoff sim signoff/ldo.toml noise`` at each corner on commit
       b54e53a (extraction, .noise), before ldo_slew was rebuilt; the
       noise bench was not run again, and the noise figures of section
       3.2 come from the model bench's .noise run of the transistors in
       run A

3.2 Characteristics
-------------------

The electrical characteristics are listed in the table below. A limit is
the specification's, and a row that misses it is marked.

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 10 8 14 10 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Run
   * - output error, mission profile
     -
     - 7.4
     - 11.1
     - mV
     - at most 30
     - extraction
     - A
   * - output accuracy, untrimmed
     -
     - 0.61
     - 0.92
     - %
     - at most 2.5
     - extraction
     - A
   * - output accuracy, 30 mismatch seeds
     -
     - 1.10
     - 1.50
     - %
     - at most 2.5
     - extraction
     - A
   * - line regulation, 2.2 to 3.6 V, 20 mA
     -
     - 0.035
     - 0.051
     - mV/V
     - at most 5
     - extraction
     - A
   * - load regulation, small signal at 20 mA, 2.2 V
     - 0.128
     - 0.142
     - 0.164
     - mV/mA
     -
     - extraction
     - A
   * - supply rejection at DC, 20 mA, 2.2 V
     - 78.8
     - 79.6
     -
     - dB
     - at least 50
     - extraction
     - A
   * - supply rejection at 100 kHz, 20 mA, 2.2 V
     - 41.1
     - 42.0
     -
     - dB
     - at least 26
     - extraction
     - A
   * - supply rejection at 1 MHz (stretch)
     - 20.6
     - 21.8
     -
     - dB
     - at least 20
     - extraction
     - A
   * - phase margin, 0 to 20 mA, the macro's 100 pF alone on VOUT
     - 61.6
     - 62.5
     -
     - deg
     - at least 45
     - extraction
     - A
   * - unity-gain frequency, no load
     - 0.69
     - 0.75
     - 0.75
     - MHz
     -
     - extraction
     - A
   * - unity-gain frequency, 20 mA
     - 13.9
     - 15.6
     - 16.3
     - MHz
     -
     - extraction
     - A
   * - booster loop margin (ldo_core)
     - 64.3
     - 64.6
     -
     - deg
     - at least 45
     - extraction
     - A
   * - quiescent current, no load (tt only)
     -
     - 107.5
     -
     - uA
     - at most 120
     - extraction
     - A
   * - start-up settling to 2 %
     -
     - 8.3
     - 13.6
     - us
     - at most 20
     - extraction
     - A
   * - start-up peak
     -
     - 1.203
     - 1.214
     - V
     - at most 1.32
     - extraction
     - A
   * - bias current at start-up, lowest
     - 0.73
     - 1.00
     -
     - uA
     - at least 0.5
     - extraction
     - A
   * - load-step undershoot, 0 to 20 mA in 1 us
     -
     - 102.8
     - 113.1
     - mV
     - at most 150
     - extraction
     - A
   * - load-step overshoot, 20 to 0 mA in 1 us
     -
     - 102.6
     - 123.4
     - mV
     - at most 150
     - extraction
     - A
   * - output noise at 1 kHz, 20 mA, 2.2 V
     - 238
     - 260
     - 291
     - nV/rtHz
     -
     - extraction, .noise
     - A
   * - output noise at 100 kHz, 20 mA, 2.2 V
     - 71
     - 90
     - 105
     - nV/rtHz
     -
     - extraction, .noise
     - A
   * - output noise, 10 Hz to 100 kHz, 20 mA, 2.2 V
     - 37.8
     - 41.4
     - 43.9
     - uV rms
     -
     - extraction, .noise
     - A
   * - VIN lockout, rising threshold
     - 1.857
     - 1.930
     - 2.026
     - V
     -
     - extraction
     - B
   * - VIN lockout, falling threshold
     - 1.688
     - 1.784
     - 1.904
     - V
     -
     - extraction
     - B
   * - drawn area of ldo_core
     -
     - 142,757
     -
     - um2
     -
     - layout
     - A
   * - drawn area of the macro, 862.24 x 719.52 um
     -
     - 613,501
     -
     - um2
     -
     - layout
     - A

The load step was measured with every block drawn (run A) and is judged over
both edges: the undershoot is the largest fall of VOUT below the level
settled before an edge, after either edge, and the overshoot the largest
rise above it. At every corner the pull-down fires once on the rising edge
and the pull-up once on the release, and neither fires on the 10 to 20 to 10
mA steps, which stay inside the load windows and move VOUT by 15.7 mV at
most. The dip after the release is 0 to 5.7 mV, and the pull-down does not
fire after the release: the level comparator holds it off while VOUT is
more than 40 to 70 mV above its target. The design aims at 120 mV at the
three corners, which fast_hot misses by 3 mV on the release. While
the pull-up conducts late in the release edge, VOUT carries a ripple near
20 MHz of some 10 to 20 mV peak to peak at tt and slow_cold, below the
overshoot peak. With EN low, a supply ramping in 0.5 us lifts VOUT by
34.3 mV at most on the extraction of the whole macro (mission bench, run
A); the disabled level is 0 V.

The load-step figures hold from 60 us after EN rises, once the transient
path's hold-off has ended and its detectors have settled. The hold-off
lasts up to 40 us, the time that an eighth of a bias unit (0.09 uA at ss
and -40 C) takes to charge its 2 pF to half of a 3.6 V supply, and the
pull-up detector's node C, held at ground until then, recharges its 8 pF
at half a unit to the detector's gate-source voltage (0.62 V at tt) in
some 14 us at slow_cold, so 20 us are allowed for it. A 0 to 20 mA step or
its release in 1 us before then fails the undershoot or overshoot row. The
mission bench's 0 to 20 to 0 mA pulse, 30 to 40 us after EN, comes before
then: at slow_cold VOUT falls to 1.100 V and rises to 1.359 V on
the extraction of the whole macro (run A), and returns to regulation.

The load-step figures are for an edge from a settled output, at least 2 us
after the previous load edge. The pull-down re-arms 0.6 to 1.4 us after a
firing and its kick node recharges over 1.4 to 1.8 us (the cell's
sizing). Four 0 to 20 to 0 mA pulses with edges 2 us apart fired the
pull-down once on each rising edge, with 99 to 114 mV of undershoot at the
three corners (scratch runs of the loadstep deck with that load, on the
tree of commit be0a1a0). Edges closer than the drivers take to re-arm get
a smaller kick or none and fail the undershoot row.

With EN low the supply current is not specified and is not small. With the
bias off, the load-window replica nodes of ldo_slew (HE, HU and HL) have
no defined level, and the inverters that read them conduct; the level
comparator's node LN2 is not held either. EN low is no low-power
shutdown.

The output noise is the .noise result of ngspice at 20 mA and 2.2 V, the
transistor figures of the model bench (run A). The noise bench, at the
corner's own supply, first checks that the kit's rppd and rhigh models
make 4kTR of thermal noise in .noise (ratio 1.000001 at every corner in
run D), and that no device's contribution to the output is negative or
not a number (5,045 generators checked in run D); it was not run again.
In run D the largest single source was the 200 kOhm rhigh of the
soft-start filter, whose corner lies near 90 kHz.

4. Model
========

4.1 Equations and parameters
----------------------------

The model (package ``model``) is a nodal small-signal solve of the
regulator at its operating point. Each MOS device adds its drain current
gm v_gs + gds v_ds + gmb v_bs, its gate, drain and source capacitances and
its junction conductances, and each resistor and capacitor its admittance.
The nodes are those of the schematic: the pass device between VIN, GATE
and VOUT; the output with the MIM array, the wire loads, the divider and
the load, which is an ideal sink; the input pair with its tail and the
adaptive replicas; the folding nodes XA and XB with their sinks, cascodes,
boosters and lead-lag capacitors; the mirror onto GATE; Cc, Rf, MF and its
twin; and the devices of ldo_slew, which are off at rest but for the floor
reference of its kick and the level comparator. VBP, VBN and ENA
follow VIN as the bias block's own simulation gives, and REFF is held by
the soft-start capacitor. Supply rejection is the solve with VIN driven,
the loop gain is the return ratio of the pass device's transconductance,
and output noise sums every device's drain noise (thermal, and flicker
falling as 1/f to the power of the model's slope), every resistor's 4kT/R,
and the noise of VBP, VBN and REFF, through the adjoint transimpedance to
VOUT.

The parameters come from block simulations at the same corner, run by the
``model`` bench at 20 mA and 2.2 V. The whole regulator is simulated once
for its operating point and for the transistor figures. The drawn core and
the pass device are then simulated alone with their ports held at that
operating point, and every device's gm, gds, gmb, capacitances and noise
densities are read from the kit's models. The divider and the MIM array
give their values, the bias block its supply transfer and output noise
with the core's gate capacitance as its load, and the soft-start the noise
of REFF. Every finger of the extracted core must fit a place in the model,
or the bench fails.

4.2 Agreement with the transistors
----------------------------------

The model's figures and the transistors' are compared in the table below
(run A, at 20 mA and 2.2 V). The row model_psr_agreement holds the
difference at 100 kHz to at most 3 dB.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (model / transistors)
     - tt
     - slow_cold
     - fast_hot
   * - rejection at 100 kHz (dB)
     - 42.1 / 42.0
     - 42.8 / 42.6
     - 40.9 / 41.1
   * - difference at 100 kHz (dB)
     - 0.04
     - 0.16
     - 0.19
   * - rejection at DC (dB)
     - 79.6 / 79.6
     - 78.9 / 78.8
     - 79.3 / 79.2
   * - rejection at 1 MHz (dB)
     - 20.6 / 21.8
     - 21.3 / 22.4
     - 19.2 / 20.6
   * - load regulation (mV/mA)
     - 0.142 / 0.142
     - 0.128 / 0.128
     - 0.167 / 0.164
   * - noise at 1 kHz (nV/rtHz)
     - 259 / 260
     - 237 / 238
     - 290 / 291
   * - noise at 100 kHz (nV/rtHz)
     - 88.3 / 89.8
     - 69.8 / 71.2
     - 104.1 / 105.1
   * - noise, 10 Hz to 100 kHz (uV rms)
     - 41.2 / 41.4
     - 37.5 / 37.8
     - 43.8 / 43.9
   * - loop margin at 20 mA, model only (deg)
     - 61.7
     - 60.3
     - 63.5

At 1 MHz the model is 1.2 to 1.4 dB pessimistic at every corner; the
resistors' body capacitance, which the kit's resistor model holds inside
and does not report, is left out. At fast_hot the model's load regulation
is 2 % worse than the transistors'. The model's loop margin is the return
ratio of the pass device, not the loop broken at the pass drain as in the
loop bench, and is not compared with the locked phase-margin row.

4.3 Output-error budget
-----------------------

The untrimmed output error is budgeted from the kit's local mismatch at
the sizes of the blocks: 7.0 mV um and 0.5 % um for the HV NMOS threshold
and current factor, 4.5 mV um and 0.4 % um for the HV PMOS, and 1.5 % um
for the rppd sheet resistance, all read from the kit's mismatch libraries.
A current error on a folding node is divided by the transconductance of one
side of the input pair, and every input offset reaches VOUT doubled. The
3-sigma terms at 20 mA are listed in the table below (run A, model).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Term (3 sigma, mV at VOUT)
     - tt
     - slow_cold
     - fast_hot
   * - input pair M1/M2, 80 um2 each
     - 4.28
     - 4.28
     - 4.29
   * - folding sinks M3/M4
     - 1.07
     - 0.87
     - 1.33
   * - output mirror M7/M8
     - 1.12
     - 1.05
     - 1.23
   * - MF against its twin
     - 0.17
     - 0.14
     - 0.21
   * - added sinks MAA/MAB at 20 mA
     - 4.30
     - 4.15
     - 4.32
   * - divider, four rppd units over four
     - 2.52
     - 2.52
     - 2.52
   * - sum, linear
     - 13.5
     - 13.0
     - 13.9
   * - root-sum-square
     - 6.8
     - 6.6
     - 6.8

The linear sum is 45 % of the specification's 30 mV. The 30-seed
mismatch run of the transistors (run A) stays within 1.50 %, or 18 mV,
which includes the systematic error of 6 to 11 mV.

5. Typical curves
=================

The plots below come from single runs at tt unless named.

Load step with every block extracted at tt, slow_cold and fast_hot (run A):
the 0 to 20 mA edge, the release, and the 10 to 20 to 10 mA steps.

.. image:: img/loadstep_vout_extracted.png

Supply rejection at 20 mA and 2.2 V, model and transistors (run A).

.. image:: img/psr_model.png

Loop gain at the eight loads of the loop bench, extraction (run A).

.. image:: img/loop_gain.png

Start-up from enable at no load and 20 mA, extraction (run A).

.. image:: img/startup_vout.png

Output noise density at 20 mA, .noise result (run D).

.. image:: img/noise_density.png

Layout of ldo_core, 392.5 x 363.7 um, drawn by the layout script (commit ad8fcb7).

.. image:: img/ldo_core_layout.png

6. Design review and changes from the original design
=====================================================

6.1 Design review findings
--------------------------

The plan was reviewed before circuit work, and the findings are kept with
their fixes and the runs that cover them in the design review findings.
The findings that shaped the circuit most are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Id
     - Failing case
     - Fix
   * - R1
     - Rf and gmF Rf put two poles inside the loop
     - Rf of 1 kOhm, MF at 0.5 uA
   * - R10
     - the differentiator alone left 616 mV of undershoot
     - adaptive bias and the class-B path ldo_slew
   * - R12
     - the pull-down and pull-up form a relay loop
     - cross hold, four times stronger on the drawn core, and a load window
   * - R15
     - gate capacitance to ground costs rejection
     - adaptive rise of gm_in at 20 mA; the model solves it
   * - R17
     - the operating point fails at 2.2 V and -40 C
     - generated starting guesses for every node
   * - R18
     - the lockout chatters
     - a switched tap with 110 to 160 mV of hysteresis
   * - R20
     - the booster loops ring
     - 10 uA boosters with a lead-lag of 1 pF

6.2 Changes from the original 0.18 um design
--------------------------------------------

The reference design regulates 1.8 V at up to 100 mA in a 0.18 um process.
The changes of this macro and their reasons are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 30 32

   * - Item
     - Reference design
     - This macro
     - Reason
   * - devices
     - thin-oxide CMOS
     - thick-oxide sg13_hv only
     - the 3.6 V battery rail
   * - output
     - 1.8 V
     - 1.2 V from 0.6 V, divider ratio 2
     - the core rail
   * - load
     - 0 to 100 mA
     - 0 to 20 mA, pass device 4 mm at L = 0.5 um
     - the core's demand and the headroom at 2.2 V
   * - resistors
     - ideal values
     - rppd divider (30 kOhm), rppd and rhigh elsewhere
     - kit resistors only
   * - Rf
     - 100 kOhm
     - 1 kOhm
     - a large Rf puts the Cc branch pole inside the loop
   * - Cc
     - 3 pF
     - 1.5 pF
     - the local Cc loop peaks at 20 mA above about 2 pF
   * - boosters
     - one shared source
     - one source per booster, 10 uA each, 1 pF lead-lag
     - an overdriven booster could turn the other cascode off, and the
       booster loops must stay above the main loop's crossing
   * - adaptive bias
     - none
     - 1/500 of the pass width into the tail and the folding sinks
     - slew current for the load edge and gm_in where rejection is
       specified, with the no-load loop unchanged
   * - transient path
     - the differentiator MF only
     - ldo_slew: detectors coupled to VOUT, a pull-down that fires a
       kick of bounded charge whose floor follows temperature, not VIN,
       a pull-up that stops at a replica's no-load gate level, load
       windows, cross hold, a comparator that holds the pull-down off
       while VOUT is above its target, hold-off after enable
     - the differentiator moves Cc times the VOUT swing into a gate that
       needs about eight times that
   * - disabled state
     - not stated
     - gate clamp held on by an RC from VIN, output discharge while ENA
       is low
     - a fast supply ramp with EN low carried VOUT to 0.5 V
   * - lockout
     - not stated
     - VIN lockout with a switched tap
     - a slow, noisy battery near the threshold must not restart the
       regulator

7. Open items
=============

Every block and the macro are drawn, and every row of the specification
is simulated with every block extracted. At two crossings of the
specification's ranges (ff, 125 C, 2.2 V, with bcs and with wcs passives)
the loop bench's operating point at one load needs ngspice's transient
fallback (make crossings on commit ad8fcb7). The stretch row
load_undershoot_stretch (80 mV) is missed at every corner and crossing,
and psrr_1m_stretch at five of the 125 C, 2.2 V crossings (19.17 to
19.96 dB). On the mission's 0 to 10 mA step, which no row holds, VOUT
rises 20 to 36 mV above its level after the kick, and on its pulse 30 to
40 us after EN, before the load-step figures hold, VOUT rises some
165 mV at slow_cold. A supply ramp of 0.2 V/us at no load, which no row
holds, moves VOUT between 1.13 and 1.36 V and fires the pull-down several
times before it settles (scratch run at tt). Every open item is listed in
the project's pending list, which the sign-off run prints, with its
figure and run.
