* ---------------------------------------------------------------------------
* ldo_reg.inc   regulator of the blocks with the macro's wire loads
* ---------------------------------------------------------------------------

* The benches of the block-by-block configuration simulate each drawn block's
* own extraction; the wiring between blocks, which only the macro's
* extraction holds, is added here as capacitance to VSS. ldo_reg brings the
* pass drain out as PD, so that the loop bench can break the loop there, and
* ldo_wired ties PD to VOUT.

.subckt ldo_reg VIN PD VOUT VREF EN VSS
Xbias VIN EN VBP VBN ENA ENB VSS          ldo_bias
Xsoft VREF REFF ENB VSS                   ldo_softstart
Xcore VIN REFF VFB GATE VOUT VBP VBN ENA VSS ldo_core
Xpass VIN GATE PD ENA VSS                 ldo_pass
Xdiv  VOUT VFB VSS                        ldo_divider
Xcout VOUT VSS                            ldo_cout

* estimated wire loads at about 0.1 fF per um of metal: GATE along the pass
* array (1.5 mm), VOUT to the pin (2 mm), VFB and REFF local (0.2 mm)
Cw_gate  GATE VSS 150f
Cw_vout  VOUT VSS 200f
Cw_vfb   VFB  VSS 20f
Cw_reff  REFF VSS 20f
.ends ldo_reg

.subckt ldo_wired VIN VOUT VREF EN VSS
Xreg  VIN VOUT VOUT VREF EN VSS           ldo_reg
.ends ldo_wired
