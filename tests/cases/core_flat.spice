* a flat core as Magic extracts it, cut down to the booster devices
.subckt ldo_core VIN REFF VFB GATE VOUT VBP VBN ENA VSS
X1 xota_d5 xota_b1 xa VSS sg13_hv_nmos w=8u l=1u
X2 GATE xota_b2 xb VSS sg13_hv_nmos w=8u l=1u
X3 xota_b1 xa VSS VSS sg13_hv_nmos w=7.5u l=0.5u
X4 xota_b2 xb VSS VSS sg13_hv_nmos w=7.5u l=0.5u
X5 xota_b1 xota_t1 VSS rppd l=45u w=0.5u b=0
Cw1 VSS xota_b1 1e-14
.ends ldo_core
