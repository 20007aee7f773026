* ---------------------------------------------------------------------------
* ldo_slew.spice   class-B transient path on the pass gate
* ---------------------------------------------------------------------------

.subckt ldo_slew VIN VOUT GATE VBP VBN ENA VSS

* coupling capacitors at 1.5 fF/um2, 1.5 pF for the pull-down and 2 pF for
* the pull-up, whose dead zone is the wider one
* A and C follow VOUT through them at about 80 to 90 % of its swing
* against the 0.15 to 0.4 pF of detector gates and wiring on each node.
XCD   VOUT A            cap_cmim w=31.6u l=31.6u
XCU   VOUT C            cap_cmim w=36.5u l=36.5u

Xdrv  VIN A C GATE VBP VBN ENA VSS ldo_slew_drive

.ends ldo_slew
