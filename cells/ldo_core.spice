* ---------------------------------------------------------------------------
* ldo_core.spice   error amplifier with its compensation
* ---------------------------------------------------------------------------

.subckt ldo_core VIN REFF VFB GATE VOUT VBP VBN ENA VSS
Xota  VIN VFB REFF GATE XA XB VBP VBN VSS ldo_ota
Xcomp VOUT XA XB VSS                      ldo_comp
Xslew VIN VOUT GATE REFF VFB VBP VBN ENA VSS ldo_slew
.ends ldo_core
