* ---------------------------------------------------------------------------
* ldo_ota.spice   folded-cascode error amplifier with gain boost
* ---------------------------------------------------------------------------
* Sizes from build/gmid/summary.txt (scripts/gmid.py), |VDS| = 0.6 V, tt_27.

.subckt ldo_ota VIN INP INN GATE XA XB VBP VBN VSS

* tail, 2.25 units of the VBP unit (w=4u l=4u, 1 uA)
* gm_in sets the trade between the margin at no load (output pole near the
* main crossover) and supply rejection at 100 kHz. At tt, 1.5 uA gave 59 deg
* and 24.5 dB, 2.5 uA 46 deg and 28.5 dB, 2.25 uA 48 deg and 26.7 dB (2.2 V).
XM0   TAIL VBP VIN VIN  sg13_hv_pmos w=9u l=4u

* input pair, 80 um2 each, well on the tail
* 1.1 uA in 80 um is 0.014 uA/um: gm/ID 24 at L=1u, gm 27 uS
XM1   XA INP TAIL TAIL  sg13_hv_pmos w=40u l=1u
XM1b  XA INP TAIL TAIL  sg13_hv_pmos w=40u l=1u
XM2   XB INN TAIL TAIL  sg13_hv_pmos w=40u l=1u
XM2b  XB INN TAIL TAIL  sg13_hv_pmos w=40u l=1u

* folding sinks, 8 units of the VBN unit (w=2u l=8u, 1 uA), 128 um2
* gm/ID 6 at L=8u: 0.5 uA/um, Vdsat 0.27 V
* The cascode current sets the boosted Gm that damps the local Cc loop at
* 20 mA; 4 uA left 33 deg there, 8 uA gives over 60 deg.
XM3   XA VBN VSS VSS    sg13_hv_nmos w=16u l=8u
XM4   XB VBN VSS VSS    sg13_hv_nmos w=16u l=8u

* cascodes, 7.5 uA each (sink plus MF share less the pair)
* gm/ID 11 at L=1u: 1 uA/um, Vdsat 0.17 V; narrow to keep B1, B2 and XB light
XM5   D5 B1 XA VSS      sg13_hv_nmos w=8u l=1u
XM6   GATE B2 XB VSS    sg13_hv_nmos w=8u l=1u

* output mirror, 160 um2 each
* gm/ID 8 at L=4u: 0.2 uA/um, Vdsat 0.19 V
XM7   D5 D5 VIN VIN     sg13_hv_pmos w=40u l=4u
XM8   GATE D5 VIN VIN   sg13_hv_pmos w=40u l=4u

* gain boosters, weak to moderate inversion to keep XA and XB low
* gm/ID 21 at L=0.5u: 0.33 uA/um, so 10 uA in 30 um; VGS 0.64 V
* 10 uA rather than 5 puts the booster loops above the main loop's crossing
* at 20 mA (20 to 25 MHz); at 5 uA the two shared it, and on the extraction
* either the boosters or the main loop lost their margin. The current grows,
* not the width: 60 um doubled the drain capacitance on B1 and B2 and gave
* the gain back (failure notes, sections 15 and 16).
XM11  B1 XA VSS VSS     sg13_hv_nmos w=30u l=0.5u
XM12  B2 XB VSS VSS     sg13_hv_nmos w=30u l=0.5u

* booster loads, 24 kOhm, 0.24 V at 10 uA
* Half the length (0.12 V) halved the booster's gain above the lead-lag's
* zero and left the main loop 38.5 deg at 20 mA at slow_cold on the
* extraction, against 48 deg at full length (scratch runs). M13 keeps its
* source-drain voltage above Vdsat at slow_cold (ota bench).
XR1   T1 B1 VSS         rppd w=0.5u l=45u
XR2   T2 B2 VSS         rppd w=0.5u l=45u

* booster sources, 10 units each
* One source per booster, so that an overdriven M12 cannot pull the gate of
* M5 down with it and cut the fast path through XA.
XM13a T1 VBP VIN VIN    sg13_hv_pmos w=40u l=4u
XM13b T2 VBP VIN VIN    sg13_hv_pmos w=40u l=4u

* booster lead-lag: 1 pF from each source node to VSS, so that above
* 1/(2 pi R1 C) = 6.6 MHz the booster's load is R1 alone and its gain falls
* to gm11 R1, about 5. Without it the loop of B2 had 27 deg at 20 mA on the
* extraction of the 5 uA boosters (core bench), and 45 deg with 10 uA
* (scratch run at slow_cold); with both, 65.0 deg (signoff run of the core
* on commit 31fff4f, failure notes, section 16).
XCT1  T1 VSS             cap_cmim w=25.8u l=25.8u
XCT2  T2 VSS             cap_cmim w=25.8u l=25.8u

* ---------------------------------------------------------------------------
* Adaptive bias
* ---------------------------------------------------------------------------

* replicas of one 8 um finger each at the pass device's L, 1/500 of its
* width and 1.00 to 1.09 of that share over the corners (make replica):
* about 40 uA at 20 mA, 0.08 uA at the 40 uA minimum load
* The tail replica feeds the tail directly, so the added tail has no mirror
* pole. The sink replica feeds a diode that sets the added folding sinks.
* The added tail carries the gate through the rest of a load edge once
* ldo_slew has moved it, and raises gm_in where supply rejection is
* specified.
XMRT  TAIL GATE VIN VIN   sg13_hv_pmos w=8u l=0.5u
XMRS  NAD  GATE VIN VIN   sg13_hv_pmos w=8u l=0.5u

* added sinks, 0.75 of the added tail on each folding node, so each cascode
* keeps a quarter of it; four diode units against three on each side
* 11 uA a unit at 20 mA in 6u/4u: gm/ID 5 at L=4u tt_27, VGS 0.99 V,
* Vdsat 0.32 V, under the 0.45 V of XA and XB at slow_cold
* XA and XB must match, because their difference is an input offset at
* heavy load: 72 um2 a side gives 0.4 % of 1 sigma, 2 mV at VOUT for 3 sigma.
* The XB side is 3 % narrower on purpose. The replica, the tail and the
* cascodes form a local loop around GATE whose gain at DC is the OTA's
* output resistance times a tiny imbalance, so its sign follows a 1 %
* difference of these sinks; with XB the smaller, a heavier load leaves
* more current in M5 than in M6, which pulls GATE back up (degenerative) with
* room for 3 sigma of mismatch. The offset that this costs is 2 mV at VOUT
* at 20 mA.
XMAD1 NAD  NAD  VSS VSS   sg13_hv_nmos w=6u l=4u
XMAD2 NAD  NAD  VSS VSS   sg13_hv_nmos w=6u l=4u
XMAD3 NAD  NAD  VSS VSS   sg13_hv_nmos w=6u l=4u
XMAD4 NAD  NAD  VSS VSS   sg13_hv_nmos w=6u l=4u
XMAA1 XA   NAD  VSS VSS   sg13_hv_nmos w=6u l=4u
XMAA2 XA   NAD  VSS VSS   sg13_hv_nmos w=6u l=4u
XMAA3 XA   NAD  VSS VSS   sg13_hv_nmos w=6u l=4u
XMAB1 XB   NAD  VSS VSS   sg13_hv_nmos w=5.82u l=4u
XMAB2 XB   NAD  VSS VSS   sg13_hv_nmos w=5.82u l=4u
XMAB3 XB   NAD  VSS VSS   sg13_hv_nmos w=5.82u l=4u

.ends ldo_ota
