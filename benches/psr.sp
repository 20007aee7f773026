* psr: supply rejection at 20 mA
* ---------------------------------------------------------------------------
* psr.sp   supply rejection versus frequency
* ---------------------------------------------------------------------------
.include cells/ldo_core.spice
.include cells/ldo_slew.spice
.include benches/ldo_reg.inc

Vsup  VSUP 0 dc {vdd} ac 1
Rsup  VSUP VS1 0.5
Lsup  VS1  VIN 1n
Vref  VREFS 0 0.6
Rref  VREFS VREF 1k
Ren   VIN EN 1k

.param iload = 20m

Xdut  VIN VOUT VREF EN 0 ldo_wired
* load sink: exact at the regulated output, collapsing below 0.3 V so that a
* disabled output cannot run away while the operating point is searched
Iset  0 NSET {iload}
Rset  NSET 0 1
Bload VOUT 0 I = v(NSET) * min(1, max(v(VOUT), 0) / 0.3)

* starting guesses for every node, in vdd and iload
.include $ROOT/benches/op_guess.inc
.nodeset v(VOUT)=1.2

.control
set num_threads=1
op
let vout_op = v(vout)
print vout_op

* figures only from a regulating operating point
if abs(vout_op - 1.2) < 0.06
  ac dec 20 1 10meg
  let rejection = -db(v(vout) / v(vin))
  meas ac psrr_dc_db   find rejection at=1
  meas ac psrr_10k_db  find rejection at=10k
  meas ac psrr_100k_db find rejection at=100k
  meas ac psrr_1m_db   find rejection at=1meg
  print psrr_dc_db psrr_10k_db psrr_100k_db psrr_1m_db
  write psr.raw rejection
else
  echo "regulator not in regulation at the operating point"
end
.endc
.end
