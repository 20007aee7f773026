* mission: enable, load steps and a supply step at one corner
* ---------------------------------------------------------------------------
* mission.sp   whole-regulator mission profile, block by block
* ---------------------------------------------------------------------------
.include cells/ldo_core.spice
.include cells/ldo_slew.spice
.include benches/ldo_reg.inc

* every block as its own extraction, the wiring between them estimated
Xdut  VIN VOUT VREF EN 0 ldo_wired

.include benches/mission_profile.inc
.end
