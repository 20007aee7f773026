* ---------------------------------------------------------------------------
* ldo_slew_drive.spice   transient detectors and gate drivers
* ---------------------------------------------------------------------------
* Sizes from build/gmid/summary.txt (scripts/gmid.py), tt_27. A bias unit
* is 1 uA at tt_27 (0.72 uA at slow_cold, 1.44 uA at fast_hot).

.subckt ldo_slew_drive VIN A C GATE REFF VFB VBP VBN ENA VSS

* ---------------------------------------------------------------------------
* Pull-down on a falling VOUT
* ---------------------------------------------------------------------------

* detector diode on A, 1 uA from a VBN unit
* 12u/1u at 1 uA sits deep in weak inversion, so its current grows as
* exp(dA / n UT) when VOUT falls faster than the diode can follow (about
* 200 ns with the 3 pF coupling) and slow moves of VOUT are not seen.
* Twice the bias of a half unit doubles the current that the first tens of
* mV of a fall deliver to B.
XMPA  A    A    VIN VIN sg13_hv_pmos w=12u l=1u
XMNA  A    VBN  VSS VSS sg13_hv_nmos w=2u l=8u

* mirror of 6 against sinks of 8 units, so B idles low until the detector
* current exceeds 1.33 times its rest (dead zone x = 0.33)
* With 30 mismatch seeds at fast_hot, where DIBL of the 1 um mirror at
* 3.6 V eats most of x, B idled at 0.20 V at most, well under XMK's
* threshold.
XMPB1 B    A    VIN VIN sg13_hv_pmos w=12u l=1u
XMPB2 B    A    VIN VIN sg13_hv_pmos w=12u l=1u
XMPB3 B    A    VIN VIN sg13_hv_pmos w=12u l=1u
XMPB4 B    A    VIN VIN sg13_hv_pmos w=12u l=1u
XMPB5 B    A    VIN VIN sg13_hv_pmos w=12u l=1u
XMPB6 B    A    VIN VIN sg13_hv_pmos w=12u l=1u
XMNB1 B    VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XMNB2 B    VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XMNB3 B    VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XMNB4 B    VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XMNB5 B    VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XMNB6 B    VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XMNB7 B    VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XMNB8 B    VBN  VSS VSS sg13_hv_nmos w=2u l=8u

* kick: B empties K, which idles at VIN behind CK, down to a floor about
* VSW below VIN, so one firing draws a charge that follows temperature, as
* the pass device's gate swing does, and not VIN. A kick from VIN to ground
* drew 0.2 pF times VIN, too little at 2.2 V and 125 C and too much at
* -40 C once sized for that case (failure notes).
* 8u/0.5u empties K to the floor in a few ns once B passes its threshold
XMK   KD   B    VSS VSS sg13_hv_nmos w=8u l=0.5u
* XMKC stops the fall once its source-gate voltage is below XKD's. It has
* its own well on K, so it carries no body effect against XKD, and twice
* XKD's width, so that the floor is reached within the pulse. With VF's
* dip and the subthreshold tail K falls 1.01 V at slow_cold, 1.25 V at tt,
* 1.47 to 1.54 V at 125 C and 2.2 V and 1.62 V at fast_hot.
XMKC  KD   VF   K   K   sg13_hv_pmos w=16u l=0.5u
* 0.63 pF, so that a firing draws 0.64 pC at slow_cold, 0.79 pC at tt and
* 0.93 to 0.97 pC at 125 C and 2.2 V, where the kick from VIN drew 0.44 pC;
* bottom plate on K, so that the plate's capacitance to the substrate does
* not load the gate
XCK   GATE K            cap_cmim w=20.5u l=20.5u

* floor reference: VSW is four bias units through nine rppd units of the
* bias block's Rs (36 x 27.6 mV), and the unit current follows T over the
* rppd, so VSW follows T as the gate swing between no load and a few mA
* does: 0.80 V at slow_cold, 1.00 V at tt, 1.19 to 1.26 V at 125 C and
* 2.2 V. XKD, XMKC's replica, has its source on VIN, so that VF keeps
* 0.35 V for the sinks at 125 C and 2.2 V.
XKD   VD   VD   VIN VIN sg13_hv_pmos w=8u l=0.5u
XRW1  VD   RW1  VSS rppd w=0.5u l=54u
XRW2  RW1  RW2  VSS rppd w=0.5u l=54u
XRW3  RW2  RW3  VSS rppd w=0.5u l=54u
XRW4  RW3  RW4  VSS rppd w=0.5u l=54u
XRW5  RW4  RW5  VSS rppd w=0.5u l=54u
XRW6  RW5  RW6  VSS rppd w=0.5u l=54u
XRW7  RW6  RW7  VSS rppd w=0.5u l=54u
XRW8  RW7  RW8  VSS rppd w=0.5u l=54u
XRW9  RW8  VF   VSS rppd w=0.5u l=54u
XKS1  VF   VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XKS2  VF   VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XKS3  VF   VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XKS4  VF   VBN  VSS VSS sg13_hv_nmos w=2u l=8u
* VF sits at the bottom of 248 kOhm, and XMKC's gate charge drags it down
* while K falls, which deepens the floor most at high VIN. About 1 pF of
* PMOS gate to VIN (4.4 fF/um2 at 1.6 V and more of source-gate voltage)
* holds its dip to 0.10 to 0.15 V and makes it follow the supply; a MIM
* capacitor of that size would pass the kit's recommended MIM area per
* chip, which the macro's MIM fills to within 0.1 %.
XCVF  VIN  VF   VIN VIN sg13_hv_pmos w=24u l=10u

* recharge of K, 0.5 uA from one VBP half unit; the charge taken from the
* gate returns over 1.4 to 1.8 us, which the loop follows
XMKR1 K    VBP  VIN VIN sg13_hv_pmos w=2u l=4u

* one-shot: B empties the timer T, KL rises once T is below about 0.9 V
* and holds B low until an eighth of a VBP unit has recharged T over it.
* T's 37 fF and some 0.1 pF of its wiring re-arm the detector 0.6, 1.0
* and 1.4 us after a firing at fast_hot, tt and slow_cold, so that a 0 to
* 10 mA step fires it once. The 2u/0.5u discharge empties T more slowly
* than XMK empties K, so that B stays up until K has reached its floor
* (25 to 39 ns).
XMT   T    B    VSS VSS sg13_hv_nmos w=2u l=0.5u
XTR   T    VBP  VIN VIN sg13_hv_pmos w=1u l=8u
XCT   T    VSS          cap_cmim w=5u l=5u
* weak long PMOS against a wide NMOS puts the threshold low
XKLP  KL   T    VIN VIN sg13_hv_pmos w=0.5u l=4u
XKLN  KL   T    VSS VSS sg13_hv_nmos w=4u l=0.5u
* 2u/0.5u sinks far more than the mirror's 6 uA into B at rest, so B
* falls within a few ns of KL
XKB   B    KL   VSS VSS sg13_hv_nmos w=2u l=0.5u

* follow-on sink, 3 uA on the gate while KL is high, for the part of the
* edge where the adaptive tail still lags the gate (6 VBN half units).
* Twice this current overdrove the gate at tt and fired the pull-down again.
* XFL opens it once VOUT is above its target (LO low), so that it never
* holds the gate below the no-load level against the amplifier's 2 uA
* while VOUT is high.
XFS   GATE KL   FS  VSS sg13_hv_nmos w=2u l=0.5u
* 2u/0.5u as XFS, a switch that takes little of the sink's headroom
XFL   FS   LO   FO  VSS sg13_hv_nmos w=2u l=0.5u
XFO   FO   VBN  VSS VSS sg13_hv_nmos w=6u l=8u

* ---------------------------------------------------------------------------
* Pull-up on a rising VOUT
* ---------------------------------------------------------------------------

* detector diode on C, I0 from a half VBP unit
* 0.5 uA in 4u/2u: gm/ID 17 at L=2u, VGS 0.62 V
XMNC  C    C    VSS VSS sg13_hv_nmos w=4u l=2u
XMPC  C    VBP  VIN VIN sg13_hv_pmos w=2u l=4u

* mirror of 8 against sources of 10 half units, dead zone x = 0.25
* The mirror works into D through a cascode on VBN, so its drain sits near
* C whatever VIN is: without it, DIBL over the 3 V from C to D at 3.6 V ate
* the dead zone and left the pull-up on in mismatch samples at slow_cold
* (failure notes). 3 sigma of the ratio is 14 % (diode and units 8 um2 at
* gm/ID 17, sources 8 um2 each).
XMND1 DM   C    VSS VSS sg13_hv_nmos w=4u l=2u
XMND2 DM   C    VSS VSS sg13_hv_nmos w=4u l=2u
XMND3 DM   C    VSS VSS sg13_hv_nmos w=4u l=2u
XMND4 DM   C    VSS VSS sg13_hv_nmos w=4u l=2u
XMND5 DM   C    VSS VSS sg13_hv_nmos w=4u l=2u
XMND6 DM   C    VSS VSS sg13_hv_nmos w=4u l=2u
XMND7 DM   C    VSS VSS sg13_hv_nmos w=4u l=2u
XMND8 DM   C    VSS VSS sg13_hv_nmos w=4u l=2u
* cascode, 4 uA at gm/ID 20 in 16u/1u, VGS 0.62 V, leaving 0.28 V on DM
XMNDC D    VBN  DM  VSS sg13_hv_nmos w=16u l=1u
XMPD1  D    VBP  VIN VIN sg13_hv_pmos w=2u l=4u
XMPD2  D    VBP  VIN VIN sg13_hv_pmos w=2u l=4u
XMPD3  D    VBP  VIN VIN sg13_hv_pmos w=2u l=4u
XMPD4  D    VBP  VIN VIN sg13_hv_pmos w=2u l=4u
XMPD5  D    VBP  VIN VIN sg13_hv_pmos w=2u l=4u
XMPD6  D    VBP  VIN VIN sg13_hv_pmos w=2u l=4u
XMPD7  D    VBP  VIN VIN sg13_hv_pmos w=2u l=4u
XMPD8  D    VBP  VIN VIN sg13_hv_pmos w=2u l=4u
XMPD9  D    VBP  VIN VIN sg13_hv_pmos w=2u l=4u
XMPD10 D   VBP  VIN VIN sg13_hv_pmos w=2u l=4u

* driver diode and pull-up, 5 times the diode current
* At twice this width the pull-up and its detector rang near 20 MHz while
* the pull-up conducted late in the release edge.
XMDD  D    D    VIN VIN sg13_hv_pmos w=4u l=0.5u
XMUP  GATE D    UM  VIN sg13_hv_pmos w=20u l=0.5u

* stop at the no-load gate level
* XMUX, in series with the pull-up, carries 20 times the share of the
* 4 uA tail that XMC2 takes beyond the 2 uA of XMUS1/2. The pair balances
* when GATE reaches G0, so the pull-up current falls to zero there and the
* pass device is never driven off while VOUT is high.
XMUX  UM   UX   VIN VIN sg13_hv_pmos w=40u l=0.5u
XMUD  UX   UX   VIN VIN sg13_hv_pmos w=2u l=0.5u
XMUS1 UX   VBP  VIN VIN sg13_hv_pmos w=4u l=4u
XMUS2 UX   VBP  VIN VIN sg13_hv_pmos w=4u l=4u
XMC1  VIN  GATE CS  VSS sg13_hv_nmos w=4u l=1u
XMC2  UX   G0   CS  VSS sg13_hv_nmos w=4u l=1u
XMCT1 CS   VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XMCT2 CS   VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XMCT3 CS   VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XMCT4 CS   VBN  VSS VSS sg13_hv_nmos w=2u l=8u

* G0, the no-load gate level: a 48 um replica of the pass device at the
* same L and current density (0.5 uA against 40 uA in 4 mm); 0.6 pF to
* VIN makes it follow supply ripple as the gate does
XMGD  G0   G0   VIN VIN sg13_hv_pmos w=48u l=0.5u
XMGS  G0   VBN  VSS VSS sg13_hv_nmos w=1u l=8u
XCG0  VIN  G0           cap_cmim w=20u l=20u

* ---------------------------------------------------------------------------
* Cross hold
* ---------------------------------------------------------------------------

* A firing driver holds the other one off for about 300 ns (74 fF charged
* over 2 V by a half unit), so the pass device's own overshoot after a
* fast correction cannot fire the opposite driver and start a relay cycle.
* XHB1 and XHD1 are four times the first size: on the drawn core a short
* firing took HB only to 2.4 V at tt, too little to hold D, and the
* pull-up fired on the rebound (failure notes).
XHB1  HB   B    VSS VSS sg13_hv_nmos w=4u l=0.5u
XHB2  HB   VBP  VIN VIN sg13_hv_pmos w=2u l=4u
XHBC  HB   VSS          cap_cmim w=7u l=7u
XHB3  D    HB   VIN VIN sg13_hv_pmos w=1u l=0.5u

XHD1  HD   D    VIN VIN sg13_hv_pmos w=8u l=0.5u
XHD2  HD   VBN  VSS VSS sg13_hv_nmos w=1u l=8u
XHDC  HD   VSS          cap_cmim w=7u l=7u
XHD3  B    HD   VSS VSS sg13_hv_nmos w=1u l=0.5u
* HD is also held up while VOUT is above its target (LO low), so the
* pull-down stays off through an overshoot and the hold time after it
* 1u/0.5u as XHB3, a switch far stronger than HD's half-unit sink
XHL   HD   LO   VIN VIN sg13_hv_pmos w=1u l=0.5u

* ---------------------------------------------------------------------------
* Level of VOUT
* ---------------------------------------------------------------------------

* LO is high while VOUT is below its target plus 40 to 70 mV. After a large
* overshoot the amplifier drives the gate past its no-load level, and with
* the pass device off the divider's 40 uA draws VOUT down at up to
* 0.4 V/us, which the pull-down's detector takes for a load edge. Its kick
* and follow-on sink then took the gate below the no-load level, VOUT rose
* again, and the loop kept firing with VOUT up to 2.2 V (failure notes).
* While LO is low the pull-down is held off (XHL) and the follow-on sink
* open (XFL), and the amplifier alone brings VOUT down.
* Three 4u/2u inputs on VFB against two on REFF put the threshold 19 to
* 35 mV above REFF at VFB (ss at -40 C to ff at 125 C) with 2 mV of 1 sigma
* of mismatch (30 seeds of the kit's mismatch models, scratch DC runs of
* the comparator alone). The lowest seed, 15.2 mV at ss and -40 C, stays
* above the 9.4 mV at most between VFB and REFF that the worst sample of
* output_accuracy_mismatch (1.57 %) leaves, so LO is high at rest.
* tail, one VBP unit
XLT   LC   VBP  VIN VIN sg13_hv_pmos w=4u l=4u
* inputs in a well of their own on LC: with the well on VIN, their
* gate-well capacitance coupled the supply into REFF and cost 2.7 dB of
* supply rejection at 100 kHz (failure notes)
XLP1  LN1  VFB  LC  LC  sg13_hv_pmos w=4u l=2u
XLP2  LN1  VFB  LC  LC  sg13_hv_pmos w=4u l=2u
XLP3  LN1  VFB  LC  LC  sg13_hv_pmos w=4u l=2u
XLR1  LN2  REFF LC  LC  sg13_hv_pmos w=4u l=2u
XLR2  LN2  REFF LC  LC  sg13_hv_pmos w=4u l=2u
* mirror load of VBN unit size, 8 um long for matching
XLM1  LN1  LN1  VSS VSS sg13_hv_nmos w=2u l=8u
XLM2  LN2  LN1  VSS VSS sg13_hv_nmos w=2u l=8u
* weak long PMOS against a wide NMOS puts the threshold low, under the
* highest level of LN2, about a source-gate voltage above REFF
XLIP  LO   LN2  VIN VIN sg13_hv_pmos w=0.5u l=4u
XLIN  LO   LN2  VSS VSS sg13_hv_nmos w=2u l=0.5u

* ---------------------------------------------------------------------------
* Load window
* ---------------------------------------------------------------------------

* The pull-down is held off while the pass current is above about 3.7 mA
* (2.6 mA at slow_cold, 5.3 mA at fast_hot), a one-finger replica of the
* pass device against four half units, and the pull-up above about 12 mA
* (six units), so that it acts through most of a release edge. With seven
* units the pull-up crossed its threshold at fast_hot as the rising edge
* ended at 20 mA.
* At 20 mA the pass device's gm is 100 mS and the drivers' loop cycled with
* a supply step (mission bench at slow_cold, failure notes); above the
* window the OTA with its adaptive tail carries the gate. The pull-up's
* window is wider because on the release the pass current lags the load.
XMHE  HE   GATE VIN VIN sg13_hv_pmos w=2u l=0.5u
XMHS1 HE   VBN  VSS VSS sg13_hv_nmos w=1u l=8u
XMHS2 HE   VBN  VSS VSS sg13_hv_nmos w=1u l=8u
XMHS3 HE   VBN  VSS VSS sg13_hv_nmos w=1u l=8u
XMHS4 HE   VBN  VSS VSS sg13_hv_nmos w=1u l=8u
XIHP  HEN  HE   VIN VIN sg13_hv_pmos w=1u l=0.5u
XIHN  HEN  HE   VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XWB   B    HE   VSS VSS sg13_hv_nmos w=1u l=0.5u
XMHU  HU   GATE VIN VIN sg13_hv_pmos w=2u l=0.5u
XMHT1 HU   VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XMHT2 HU   VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XMHT3 HU   VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XMHT4 HU   VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XMHT5 HU   VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XMHT6 HU   VBN  VSS VSS sg13_hv_nmos w=2u l=8u
XIUP  HUN  HU   VIN VIN sg13_hv_pmos w=1u l=0.5u
XIUN  HUN  HU   VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XWD   D    HUN  VIN VIN sg13_hv_pmos w=1u l=0.5u

* pull-up also held off below about 60 uA of pass current (30 um replica,
* 1/133, against a half unit), so it is off at rest and stops before the
* gate passes its no-load level
XMHL  HL   GATE VIN VIN sg13_hv_pmos w=30u l=0.5u
XMHLS HL   VBN  VSS VSS sg13_hv_nmos w=1u l=8u
XWL   D    HL   VIN VIN sg13_hv_pmos w=1u l=0.5u

* ---------------------------------------------------------------------------
* Hold-off after enable
* ---------------------------------------------------------------------------

* ENS rises once Q, charged by an eighth of a VBP unit, crosses the
* inverter threshold: 2 pF over VIN/2 at 0.09 to 0.18 uA is 15 to 25 us,
* more than five soft-start time constants at slow_cold (2.9 us each).
XIAP  ENAN ENA  VIN VIN sg13_hv_pmos w=1u l=0.5u
XIAN  ENAN ENA  VSS VSS sg13_hv_nmos w=0.5u l=0.5u

XMQC  Q    VBP  VIN VIN sg13_hv_pmos w=1u l=8u
XCQ   Q    VSS          cap_cmim w=36.5u l=36.5u
XMQR  Q    ENAN VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* long first inverter against the crowbar current of the slow ramp on Q
XIQP  QN   Q    VIN VIN sg13_hv_pmos w=0.5u l=4u
XIQN  QN   Q    VSS VSS sg13_hv_nmos w=0.5u l=4u
XISP  ENS  QN   VIN VIN sg13_hv_pmos w=1u l=0.5u
XISN  ENS  QN   VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XITP  ENSN ENS  VIN VIN sg13_hv_pmos w=1u l=0.5u
XITN  ENSN ENS  VSS VSS sg13_hv_nmos w=0.5u l=0.5u

* reset while held off: detector inputs to their rails, driver gates off,
* hold nodes released. This also leaves no node without a DC path while
* the bias is down.
XRA   A    ENS  VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XRC   C    ENSN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XRB   B    ENSN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
XRK   K    ENS  VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XRT   T    ENS  VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XRD   D    ENS  VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XRHB  HB   ENS  VIN VIN sg13_hv_pmos w=0.5u l=0.5u
XRHD  HD   ENSN VSS VSS sg13_hv_nmos w=0.5u l=0.5u

.ends ldo_slew_drive
