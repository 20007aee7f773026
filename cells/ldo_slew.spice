* ---------------------------------------------------------------------------
* ldo_slew.spice   class-B transient path on the pass gate
* ---------------------------------------------------------------------------

.subckt ldo_slew VIN VOUT GATE VBP VBN ENA VSS

* coupling capacitors, 1.5 pF each at 1.5 fF/um2
* A and C follow VOUT through them at 90 % of its swing against the
* 0.15 pF of detector gates on each node.
XCD   VOUT A            cap_cmim w=31.6u l=31.6u
XCU   VOUT C            cap_cmim w=31.6u l=31.6u

Xdrv  VIN A C GATE VBP VBN ENA VSS ldo_slew_drive

.ends ldo_slew
