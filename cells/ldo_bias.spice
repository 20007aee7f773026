* ---------------------------------------------------------------------------
* ldo_bias.spice   beta-multiplier bias, start-up and enable logic
* ---------------------------------------------------------------------------
* Sizes from build/gmid/summary.txt (scripts/gmid.py), |VDS| = 0.6 V, tt_27.
* The unit current is 1.0 uA at tt_27 and follows T/R of the rppd, so it is
* about 0.72 uA at slow_cold and 1.45 uA at fast_hot.

* ---------------------------------------------------------------------------
* Logic gates, thick oxide on VIN
* ---------------------------------------------------------------------------

* gm/ID 5 at L=0.5u tt_27: NMOS 18.8 uA/um, PMOS 4.6 uA/um
.subckt ldo_bias_inv A Y VIN VSS wp=1u wn=0.5u
XP    Y   A   VIN  VIN  sg13_hv_pmos w={wp} l=0.5u
XN    Y   A   VSS  VSS  sg13_hv_nmos w={wn} l=0.5u
.ends ldo_bias_inv

* three PMOS in series, each 3u for 14 uA at gm/ID 5
.subckt ldo_bias_nor3 A B C Y VIN VSS
XPA   M1  A   VIN  VIN  sg13_hv_pmos w=3u l=0.5u
XPB   M2  B   M1   VIN  sg13_hv_pmos w=3u l=0.5u
XPC   Y   C   M2   VIN  sg13_hv_pmos w=3u l=0.5u
XNA   Y   A   VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
XNB   Y   B   VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
XNC   Y   C   VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
.ends ldo_bias_nor3

* stacked NMOS 1u or 2u, 19 to 38 uA each at gm/ID 5
.subckt ldo_bias_nand2 A B Y VIN VSS
XPA   Y   A   VIN  VIN  sg13_hv_pmos w=1u l=0.5u
XPB   Y   B   VIN  VIN  sg13_hv_pmos w=1u l=0.5u
XNA   Y   A   M1   VSS  sg13_hv_nmos w=1u l=0.5u
XNB   M1  B   VSS  VSS  sg13_hv_nmos w=1u l=0.5u
.ends ldo_bias_nand2

.subckt ldo_bias_nand4 A B C D Y VIN VSS
XPA   Y   A   VIN  VIN  sg13_hv_pmos w=1u l=0.5u
XPB   Y   B   VIN  VIN  sg13_hv_pmos w=1u l=0.5u
XPC   Y   C   VIN  VIN  sg13_hv_pmos w=1u l=0.5u
XPD   Y   D   VIN  VIN  sg13_hv_pmos w=1u l=0.5u
XNA   Y   A   M1   VSS  sg13_hv_nmos w=2u l=0.5u
XNB   M1  B   M2   VSS  sg13_hv_nmos w=2u l=0.5u
XNC   M2  C   M3   VSS  sg13_hv_nmos w=2u l=0.5u
XND   M3  D   VSS  VSS  sg13_hv_nmos w=2u l=0.5u
.ends ldo_bias_nand4

.subckt ldo_bias VIN EN VBP VBN ENA ENB VSS

* ---------------------------------------------------------------------------
* Beta multiplier, K = 8
* ---------------------------------------------------------------------------

* M1 and the eight M2 are one unit each, repeated for matching
* M1 1 uA in 4u: gm/ID 11 at L=4u tt_27, 0.24 uA/um, VGS 0.71 V
* M2 1 uA in 32u: gm/ID 20 at L=4u tt_27, 0.033 uA/um
XM1   VGN  VGN  VSS  VSS  sg13_hv_nmos w=4u l=4u
XM2a  VGP  VGN  NR   VSS  sg13_hv_nmos w=4u l=4u
XM2b  VGP  VGN  NR   VSS  sg13_hv_nmos w=4u l=4u
XM2c  VGP  VGN  NR   VSS  sg13_hv_nmos w=4u l=4u
XM2d  VGP  VGN  NR   VSS  sg13_hv_nmos w=4u l=4u
XM2e  VGP  VGN  NR   VSS  sg13_hv_nmos w=4u l=4u
XM2f  VGP  VGN  NR   VSS  sg13_hv_nmos w=4u l=4u
XM2g  VGP  VGN  NR   VSS  sg13_hv_nmos w=4u l=4u
XM2h  VGP  VGN  NR   VSS  sg13_hv_nmos w=4u l=4u

* M3 and M4 1 uA in 8u: gm/ID 9 at L=4u tt_27, 0.13 uA/um, VSG 0.83 V
XM3   VGP  VGP  VIN  VIN  sg13_hv_pmos w=8u l=4u
XM4   VGN  VGP  VIN  VIN  sg13_hv_pmos w=8u l=4u

* Rs, four rppd units of 260 ohm/sq at 0.5u x 54u, 27.6 kOhm each
XRS1  NR   RS1  VSS  rppd w=0.5u l=54u
XRS2  RS1  RS2  VSS  rppd w=0.5u l=54u
XRS3  RS2  RS3  VSS  rppd w=0.5u l=54u
XRS4  RS3  VSS  VSS  rppd w=0.5u l=54u

* ---------------------------------------------------------------------------
* Start-up
* ---------------------------------------------------------------------------

* leak device, 250 um of channel with its gate on VSS
* gm/ID 5 at L=8u tt_27 is 0.25 uA/um at VSG 1.04 V. At the full VIN this
* gives 0.19 uA at tt_27, 0.08 uA at slow_cold and 0.19 uA at fast_hot.
* It is one device on purpose: a chain of short devices leaves floating inner
* nodes at -40 C, on which a supply sweep from 0 V stalls. The switch sits at
* the bottom, so that the device idles at VIN while disabled.
XMS1  SC   VSS  VIN  VIN  sg13_hv_pmos w=0.5u l=250u
XMSE  SL   ENN  SC   VIN  sg13_hv_pmos w=0.5u l=0.5u

* sense, one M1 unit, sinks 1 uA against the leak once the loop runs
XMS2  SL   VGN  VSS  VSS  sg13_hv_nmos w=4u l=4u

* injection from SL, gm/ID 5 at L=1u tt_27: 8.3 uA/um
* SL drives it while the leak wins over XMS2, in DC as well.
XMS3a VGP  SL   VGN  VSS  sg13_hv_nmos w=1u l=1u

* kick from SK, gm/ID 5 at L=4u tt_27: 1.9 uA/um
* SK is high from ENP rising until the ready detector trips, within a window
* of about 1 us that ENPD closes. In DC, ENPD equals ENP, so a supply sweep
* meets no loop through the logic. The window spans a 1 us supply ramp with
* EN tied to VIN, where the kick begins near 1 V.
XMS3b VGP  SK   VGN  VSS  sg13_hv_nmos w=1u l=4u
XSK   ENN  ENPD RDYP SK   VIN VSS  ldo_bias_nor3

* kick window, rhigh 1360 ohm/sq at 0.5u x 340u, 1.0 MOhm, and 1.4 pF
* The 340 um are split into ten series units of 34 um, so that the
* resistor folds in the layout. LVS merges them back into one.
XRK1  ENP  RK1  VSS  rhigh w=0.5u l=34u
XRK2  RK1  RK2  VSS  rhigh w=0.5u l=34u
XRK3  RK2  RK3  VSS  rhigh w=0.5u l=34u
XRK4  RK3  RK4  VSS  rhigh w=0.5u l=34u
XRK5  RK4  RK5  VSS  rhigh w=0.5u l=34u
XRK6  RK5  RK6  VSS  rhigh w=0.5u l=34u
XRK7  RK6  RK7  VSS  rhigh w=0.5u l=34u
XRK8  RK7  RK8  VSS  rhigh w=0.5u l=34u
XRK9  RK8  RK9  VSS  rhigh w=0.5u l=34u
XRK10 RK9  ENPD VSS  rhigh w=0.5u l=34u
XCK   ENPD VSS  cap_cmim w=30u l=30u
XMKR  ENPD ENN  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u

* ---------------------------------------------------------------------------
* Bias-ready detector
* ---------------------------------------------------------------------------

* M2 replica on 2 Rs against a VBP unit
* At a loop current I the replica sinks 8 I at low current, I/2 at I = I0/2
* and 0.6 I0 at the nominal I0. RDY therefore rises once the loop passes
* half of nominal and VBP carries it. The threshold tracks the multiplier,
* because both follow n UT ln(8) / R.
XMBa  RDY  VGN  NB   VSS  sg13_hv_nmos w=4u l=4u
XMBb  RDY  VGN  NB   VSS  sg13_hv_nmos w=4u l=4u
XMBc  RDY  VGN  NB   VSS  sg13_hv_nmos w=4u l=4u
XMBd  RDY  VGN  NB   VSS  sg13_hv_nmos w=4u l=4u
XMBe  RDY  VGN  NB   VSS  sg13_hv_nmos w=4u l=4u
XMBf  RDY  VGN  NB   VSS  sg13_hv_nmos w=4u l=4u
XMBg  RDY  VGN  NB   VSS  sg13_hv_nmos w=4u l=4u
XMBh  RDY  VGN  NB   VSS  sg13_hv_nmos w=4u l=4u
XMBP  RDY  VBP  VIN  VIN  sg13_hv_pmos w=4u l=4u

XRB1  NB   RB1  VSS  rppd w=0.5u l=54u
XRB2  RB1  RB2  VSS  rppd w=0.5u l=54u
XRB3  RB2  RB3  VSS  rppd w=0.5u l=54u
XRB4  RB3  RB4  VSS  rppd w=0.5u l=54u
XRB5  RB4  RB5  VSS  rppd w=0.5u l=54u
XRB6  RB5  RB6  VSS  rppd w=0.5u l=54u
XRB7  RB6  RB7  VSS  rppd w=0.5u l=54u
XRB8  RB7  VSS  VSS  rppd w=0.5u l=54u

* VBN check: QN falls once a VBN unit sinks more than half the loop current
* half of M3, 0.5 uA in 4u: gm/ID 9 at L=4u tt_27, 0.13 uA/um
XMQP  QN   VGP  VIN  VIN  sg13_hv_pmos w=4u l=4u
XMQN  QN   VBN  VSS  VSS  sg13_hv_nmos w=2u l=8u

* ---------------------------------------------------------------------------
* VIN lockout
* ---------------------------------------------------------------------------

* XMLC pulls LOW down once W - X exceeds its VGS. W sits one VSG below VIN
* and X carries the loop current on R_L, so LOW falls at
* VIN = VSG(XMLD) + VGS(XMLC) + I R_L. The I R_L term is PTAT and offsets the
* falling gate voltages, so the level stays within 1.84 to 2.01 V (1.91 V at
* tt_27).
* R_L is grounded because a resistor string between two MOS that are both
* off at low VIN floats, and a supply sweep at -40 C stalls on it.
* Once OK is high, XMLH shorts the lowest three units of R_L, so the falling
* level lies 95 to 135 mV below the rising one. The body effect of XMLC adds
* to the 3 I R step. Outside that band the lockout has one operating point.
* A switched quarter unit, driven by OK or by ENA, stalled ngspice in
* earlier versions. The tap switch sits across grounded units instead, so no
* node floats while it is off.

* loop current into R_L
* M3 copy, 1 uA in 8u: gm/ID 9 at L=4u tt_27, 0.13 uA/um
XMLI  X    VGP  VIN  VIN  sg13_hv_pmos w=8u l=4u

* R_L, fourteen rppd units, 386 kOhm
XRL1  X    RL1  VSS  rppd w=0.5u l=54u
XRL2  RL1  RL2  VSS  rppd w=0.5u l=54u
XRL3  RL2  RL3  VSS  rppd w=0.5u l=54u
XRL4  RL3  RL4  VSS  rppd w=0.5u l=54u
XRL5  RL4  RL5  VSS  rppd w=0.5u l=54u
XRL6  RL5  RL6  VSS  rppd w=0.5u l=54u
XRL7  RL6  RL7  VSS  rppd w=0.5u l=54u
XRL8  RL7  RL8  VSS  rppd w=0.5u l=54u
XRL9  RL8  RL9  VSS  rppd w=0.5u l=54u
XRL10 RL9  RL10 VSS  rppd w=0.5u l=54u
XRL11 RL10 RL11 VSS  rppd w=0.5u l=54u
XRL12 RL11 RL12 VSS  rppd w=0.5u l=54u
XRL13 RL12 RL13 VSS  rppd w=0.5u l=54u
XRL14 RL13 VSS  VSS  rppd w=0.5u l=54u

* hysteresis tap, about 18 kOhm on at VGS 1.8 V, a fifth of the three units
* VTH 0.59 V and 3.9 uA/um at VGS 1.0 V, L=2u tt_27. At L=0.5u the supply
* sweep from 0 V stalled at fs, -40 C.
XMLH  RL11 OK   VSS  VSS  sg13_hv_nmos w=1u l=2u

* VIN side, run only once the bias is ready
* W then rises after X has settled, so that LOW cannot fall early.
* 0.25 uA in 8u: gm/ID 15 at L=4u tt_27, 0.031 uA/um, VSG 0.71 V
XMLE  NS   RUNN VIN  VIN  sg13_hv_pmos w=1u l=0.5u
XMLD  W    W    NS   VIN  sg13_hv_pmos w=8u l=4u
XMLW  W    VGN  VSS  VSS  sg13_hv_nmos w=1u l=4u

* comparator, 0.25 uA in 4u: gm/ID 15 at L=4u tt_27, 0.095 uA/um
XMLC  LOW  W    X    VSS  sg13_hv_nmos w=4u l=4u
XMLP  LOW  VGP  VIN  VIN  sg13_hv_pmos w=2u l=4u

* level shift against a quarter unit, gm/ID 5 at L=1u tt_27: 2.2 uA/um
* LOW falls only to X, which would hold a CMOS inverter half on.
XMLO  OK   LOW  VIN  VIN  sg13_hv_pmos w=1u l=1u
XMLON OK   VGN  VSS  VSS  sg13_hv_nmos w=1u l=4u

* ---------------------------------------------------------------------------
* Output diodes
* ---------------------------------------------------------------------------

* VBP unit 1 uA in 4u/4u: gm/ID 7 at L=4u tt_27, 0.24 uA/um, VSG 0.91 V
* The feed is 1.5 % narrower than an M1 unit to centre the unit on 1.0 uA
* at |VDS| = 0.9 V, against the DIBL of its high drain.
XMPD  VBP  VBP  VIN  VIN  sg13_hv_pmos w=4u l=4u
XMPF  VBP  VGN  VSS  VSS  sg13_hv_nmos w=3.94u l=4u

* VBN unit 1 uA in 2u/8u: gm/ID 6.5 at L=8u tt_27, 0.48 uA/um, VGS 0.86 V
* The feed is 2.5 % wider than M3 to centre the unit on 1.0 uA at VDS = 0.9 V.
XMND  VBN  VBN  VSS  VSS  sg13_hv_nmos w=2u l=8u
XMNF  VBN  VGP  VIN  VIN  sg13_hv_pmos w=8.2u l=4u

* ---------------------------------------------------------------------------
* Enable logic
* ---------------------------------------------------------------------------

XI1   EN   ENN  VIN VSS  ldo_bias_inv
XI2   ENN  ENP  VIN VSS  ldo_bias_inv wp=2u wn=1u
XI3   RDY  RDYN VIN VSS  ldo_bias_inv
XI4   RDYN RDYP VIN VSS  ldo_bias_inv
XI9   QN   VBNOK VIN VSS  ldo_bias_inv
XRUN  ENP  RDYP RUNN VIN VSS  ldo_bias_nand2
XGO   ENP  RDYP OK   VBNOK GON  VIN VSS  ldo_bias_nand4

* ready filter, a quarter unit into 0.1 pF, 0.4 to 0.6 us
* It masks the start-up transient, so that ENA rises once. XMDN empties DLY
* at once, so that ENA falls without delay.
* quarter of M3, 0.25 uA in 2u: gm/ID 9 at L=4u tt_27
XMDC  DC   VGP  VIN  VIN  sg13_hv_pmos w=2u l=4u
XMDP  DLY  GON  DC   VIN  sg13_hv_pmos w=1u l=0.5u
XMDN  DLY  GON  VSS  VSS  sg13_hv_nmos w=1u l=0.5u
XCD   DLY  VSS  cap_cmim w=7u l=7u

* drivers for 1 pF, 18 uA of PMOS at gm/ID 5: 12 ns rise
XI6   DLY  DLYN VIN VSS  ldo_bias_inv
XI7   DLYN ENA  VIN VSS  ldo_bias_inv wp=4u wn=2u
XI8   ENA  ENB  VIN VSS  ldo_bias_inv wp=4u wn=2u

* ---------------------------------------------------------------------------
* Disable switches
* ---------------------------------------------------------------------------

* gm/ID 5 at L=0.5u tt_27: NMOS 18.8 uA/um, PMOS 4.6 uA/um
XSW1  VGP  ENP  VIN  VIN  sg13_hv_pmos w=0.5u l=0.5u
XSW2  VGN  ENN  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
XSW3  VBP  ENP  VIN  VIN  sg13_hv_pmos w=0.5u l=0.5u
XSW4  VBN  ENN  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
XSW5  RDY  ENN  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
XSW6  SL   ENN  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
XSW7  W    RUNN VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u
XSW8  LOW  ENP  VIN  VIN  sg13_hv_pmos w=0.5u l=0.5u
XSW9  QN   ENP  VIN  VIN  sg13_hv_pmos w=0.5u l=0.5u
XSW10 OK   ENN  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u

.ends ldo_bias
