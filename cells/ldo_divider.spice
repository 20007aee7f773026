* ---------------------------------------------------------------------------
* ldo_divider.spice   feedback divider, ratio 2
* ---------------------------------------------------------------------------

.subckt ldo_divider VOUT VFB VSS

* Dummies at the ends of the drawn row. Both ends are on VSS, so they carry
* no current, and LVS drops them.
XRD1  VSS  VSS VSS      rppd w=2u l=28.6u
XRD2  VSS  VSS VSS      rppd w=2u l=28.6u

* eight 3.75 kOhm units at 260 Ohm/sq, 2 um wide; 40 uA at 1.2 V is the minimum load
XRU1  VOUT N1 VSS       rppd w=2u l=28.6u
XRU2  N1   N2 VSS       rppd w=2u l=28.6u
XRU3  N2   N3 VSS       rppd w=2u l=28.6u
XRU4  N3  VFB VSS       rppd w=2u l=28.6u
XRL1  VFB  N4 VSS       rppd w=2u l=28.6u
XRL2  N4   N5 VSS       rppd w=2u l=28.6u
XRL3  N5   N6 VSS       rppd w=2u l=28.6u
XRL4  N6  VSS VSS       rppd w=2u l=28.6u

.ends ldo_divider
