* a schematic core, cut down to the booster devices
.subckt ldo_ota VIN INP INN GATE XA XB VBP VBN VSS
XM5   D5 B1 XA VSS      sg13_hv_nmos w=8u l=1u
XM6   GATE B2 XB VSS    sg13_hv_nmos w=8u l=1u
XM11  B1 XA VSS VSS     sg13_hv_nmos w=30u l=0.5u
XM12  B2 XB VSS VSS     sg13_hv_nmos w=30u l=0.5u
.ends ldo_ota
.subckt ldo_core VIN REFF VFB GATE VOUT VBP VBN ENA VSS
Xota  VIN VFB REFF GATE XA XB VBP VBN VSS ldo_ota
.ends ldo_core
