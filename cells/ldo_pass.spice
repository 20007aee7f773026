* ---------------------------------------------------------------------------
* ldo_pass.spice   pass device, gate clamps and output discharge
* ---------------------------------------------------------------------------

.subckt ldo_pass VIN GATE VOUT ENA VSS

* pass device, 4 mm in four quadrants of 50 fingers
* 20 mA in 4 mm is 5 uA/um: gm/ID 5 at L=0.5u, VSG near 1.05 V at tt_27
XMPa  VOUT GATE VIN VIN sg13_hv_pmos w=1000u l=0.5u ng=50
XMPb  VOUT GATE VIN VIN sg13_hv_pmos w=1000u l=0.5u ng=50
XMPc  VOUT GATE VIN VIN sg13_hv_pmos w=1000u l=0.5u ng=50
XMPd  VOUT GATE VIN VIN sg13_hv_pmos w=1000u l=0.5u ng=50

* gate-drain capacitance added to the pass device's own, 1 pF. The kit's
* device model with its layout estimates (pre_layout) gives the 4 mm device
* 2.95 pF from gate to drain at 8 mA; drawn and extracted it has 1.90 pF, and
* the heavy-load margin fell from 48.7 to 34.8 deg at slow_cold. The loop
* was sized with that Miller capacitance, which splits the gate pole from
* the output's; with 1 pF added the margin is 68.4 deg there (CI run of
* commit a02c2a5, every block extracted; failure notes).
* Top plate on GATE, so that the bottom plate's capacitance to the
* substrate loads VOUT.
XCM   GATE  VOUT  cap_cmim w=26u l=26u

* gate pull-up while disabled, a few kOhm when on, so the 10 pF gate sits at
* VIN long before the bias is ready; minimum length for the least area
XMPU  GATE ENA VIN VIN  sg13_hv_pmos w=4u l=0.5u

* ---------------------------------------------------------------------------
* Ramp clamp
* ---------------------------------------------------------------------------

* During a fast supply ramp with EN low, ENA is not defined until the bias
* runs, so XMPU alone lets the 12 pF gate lag VIN and the pass device
* conducts. The clamp holds GATE at VIN while HOLD lags the ramp, and XMCE
* opens it once ENA rises, so a supply step in regulation never reaches the
* gate through it.

* hold, 1.0 MOhm and 1 pF for about 1 us, so HOLD is still 1.7 V or more
* below VIN at the end of a 0.5 us ramp; it settles to VIN with no current
* XRH is drawn as 16 equal units of 21.25 um in series (340 um in all),
* so that they stand beside the pass fingers at their height.
XRH1  VIN   RH1   VSS  rhigh w=0.5u l=21.25u
XRH2  RH1   RH2   VSS  rhigh w=0.5u l=21.25u
XRH3  RH2   RH3   VSS  rhigh w=0.5u l=21.25u
XRH4  RH3   RH4   VSS  rhigh w=0.5u l=21.25u
XRH5  RH4   RH5   VSS  rhigh w=0.5u l=21.25u
XRH6  RH5   RH6   VSS  rhigh w=0.5u l=21.25u
XRH7  RH6   RH7   VSS  rhigh w=0.5u l=21.25u
XRH8  RH7   RH8   VSS  rhigh w=0.5u l=21.25u
XRH9  RH8   RH9   VSS  rhigh w=0.5u l=21.25u
XRH10 RH9   RH10  VSS  rhigh w=0.5u l=21.25u
XRH11 RH10  RH11  VSS  rhigh w=0.5u l=21.25u
XRH12 RH11  RH12  VSS  rhigh w=0.5u l=21.25u
XRH13 RH12  RH13  VSS  rhigh w=0.5u l=21.25u
XRH14 RH13  RH14  VSS  rhigh w=0.5u l=21.25u
XRH15 RH14  RH15  VSS  rhigh w=0.5u l=21.25u
XRH16 RH15  HOLD  VSS  rhigh w=0.5u l=21.25u
XCH   HOLD  VSS   cap_cmim w=26u l=26u

* 80u each keeps VIN - GATE under 0.25 V through a 0.5 us ramp at every
* corner, well short of the pass threshold; 40u let 0.4 V through at tt
XMCH  CLAMP HOLD  VIN   VIN  sg13_hv_pmos w=80u l=0.5u ng=4

* XMCE is placed on the GATE side, so that its gate overlap goes to ENA,
* which follows VIN, rather than to HOLD, which XCH ties to VSS.
XMCE  GATE  ENA   CLAMP VIN  sg13_hv_pmos w=80u l=0.5u ng=4

* ---------------------------------------------------------------------------
* Output discharge
* ---------------------------------------------------------------------------

* VOUT is pulled to VSS while ENA is low. A supply ramping in 0.5 us still
* couples about 10 pC into VOUT with the gate held at VIN (the 3 pF
* detector capacitor of ldo_slew, whose far plate follows VIN, and the pass
* device's own drain capacitance), some 25 uA on average; 10u/0.5u at a
* gate of 1 V or more is under 1 kOhm, so VOUT stays within tens of mV.
* The inverter runs from VIN alone and needs no bias.
XIDP  ENAN  ENA   VIN   VIN  sg13_hv_pmos w=1u l=0.5u
XIDN  ENAN  ENA   VSS   VSS  sg13_hv_nmos w=0.5u l=0.5u
XMDS  VOUT  ENAN  VSS   VSS  sg13_hv_nmos w=10u l=0.5u

.ends ldo_pass
