* ---------------------------------------------------------------------------
* ldo.spice   1.2 V core LDO, top level
* ---------------------------------------------------------------------------

* The drawn macro holds exactly these six blocks and the wires between them.
* The benches that simulate the blocks one by one add the wiring as
* estimated loads (benches/ldo_reg.inc); none stands here, because layout
* versus schematic takes no ideal element.

.subckt ldo VIN VOUT VREF EN VSS
Xbias VIN EN VBP VBN ENA ENB VSS          ldo_bias
Xsoft VREF REFF ENB VSS                   ldo_softstart
Xcore VIN REFF VFB GATE VOUT VBP VBN ENA VSS ldo_core
Xpass VIN GATE VOUT ENA VSS               ldo_pass
Xdiv  VOUT VFB VSS                        ldo_divider
Xcout VOUT VSS                            ldo_cout
.ends ldo
