* line: VIN 2.2 to 3.6 V at 20 mA
* ---------------------------------------------------------------------------
* line.sp   line regulation
* ---------------------------------------------------------------------------
.include cells/ldo_core.spice
.include cells/ldo_slew.spice
.include benches/ldo_reg.inc

Vsup  VSUP 0 {vdd}
Rsup  VSUP VIN 0.5
Ren   VIN EN 1k
Vref  VREFS 0 0.6
Rref  VREFS VREF 1k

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
* sweep from the top so that every step starts from a running bias; the
* guesses are moved to the first point of the sweep
alterparam vdd = 3.6
reset
dc Vsup 3.6 2.2 -0.02

* whole sweep, not its end points, because VOUT need not be monotonic in VIN
let points = length(v(vout))
let vout_max = vecmax(v(vout))
let vout_min = vecmin(v(vout))
let error_max = vecmax(abs(v(vout) - 1.2))
let line_reg_mv_per_v = 1000 * (vout_max - vout_min) / 1.4
print vout_max vout_min
if points = 71 & error_max < 0.06
  print line_reg_mv_per_v
else
  echo "regulator out of regulation within the sweep, or sweep incomplete"
end
.endc
.end
