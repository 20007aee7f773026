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

* estimated wire loads: the wiring between the blocks in the drawn macro,
* as its extraction holds it beyond the blocks' own extractions, printed by
* scripts/wire_loads.py (make wires), with the length of TopMetal1 track and
* TopMetal2 line that scripts/layout_ldo.py prints for each net
Cw_gate  GATE VSS 20f       $ 196 um
Cw_vout  VOUT VSS 128f      $ 923 um
Cw_vfb   VFB  VSS 18f       $ 163 um
Cw_reff  REFF VSS 27f       $ 231 um
Cw_vbp   VBP  VSS 110f      $ 729 um
Cw_vbn   VBN  VSS 88f       $ 692 um
Cw_ena   ENA  VSS 114f      $ 847 um
Cw_enb   ENB  VSS 97f       $ 939 um
Cw_vin   VIN  VSS 87f       $ 1091 um
Cw_en    EN   VSS 10f       $ 100 um
Cw_vref  VREF VSS 7f        $ 75 um
.ends ldo_reg

.subckt ldo_wired VIN VOUT VREF EN VSS
Xreg  VIN VOUT VOUT VREF EN VSS           ldo_reg
.ends ldo_wired
