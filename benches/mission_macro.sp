* mission: enable, load steps and a supply step on the whole drawn macro
* ---------------------------------------------------------------------------
* mission_macro.sp   mission profile of the extracted macro
* ---------------------------------------------------------------------------
.include cells/ldo.spice

* the macro's own extraction, wiring between blocks included
Xdut  VIN VOUT VREF EN 0 ldo

.include benches/mission_profile.inc
.end
