* ---------------------------------------------------------------------------
* ldo_slew.spice   class-B transient path on the pass gate
* ---------------------------------------------------------------------------

.subckt ldo_slew VIN VOUT GATE REFF VFB VBP VBN ENA VSS

* coupling capacitors at 1.5 fF/um2
* 3 pF to the pull-down detector, ten times the 0.3 pF of detector gates
* and wiring on A, so that A follows VOUT almost fully; its bottom plate is
* on VOUT, which the output capacitor already loads.
* 8 pF to the pull-up detector, which sets how early in a release edge
* the pull-up takes over from the amplifier
XCD   A    VOUT         cap_cmim w=44.7u l=44.7u
XCU   VOUT C            cap_cmim w=73u l=73u

Xdrv  VIN A C GATE REFF VFB VBP VBN ENA VSS ldo_slew_drive

.ends ldo_slew
