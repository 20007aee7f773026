* dc: output accuracy at the load and supply corners
* ---------------------------------------------------------------------------
* dc.sp   untrimmed output error, pass-gate headroom, idle drivers
* ---------------------------------------------------------------------------
.include cells/ldo_core.spice
.include cells/ldo_slew.spice
.include benches/ldo_reg.inc

.param iload = 0

Vsup  VSUP 0 {vdd}
Rsup  VSUP VIN 0.5
Ren   VIN EN 1k
Vref  VREFS 0 0.6
Rref  VREFS VREF 1k

Xdut  VIN VOUT VREF EN 0 ldo_wired
* load sink: exact at the regulated output, collapsing below 0.3 V so that a
* disabled output cannot run away while the operating point is searched
Iset  0 NSET {iload}
Rset  NSET 0 1
Bload VOUT 0 I = v(NSET) * min(1, max(v(VOUT), 0) / 0.3)

* starting guesses for every node, in vdd and iload; each case changes both
* parameters and resets, so that the guesses follow it
.include $ROOT/benches/op_guess.inc
.nodeset v(VOUT)=1.2

.control
set num_threads=1
* both ends of the supply range and the corner's own supply, each load by
* one supply sweep from 2.2 V (to 3.65 V, so that 3.6 V lies inside it
* against rounding): only its first point is solved from the
* guesses, and every later point starts from the one before it
let supply_corner = @vsup[dc]
set supply_corner = "$&supply_corner"
let errors = vector(6)
let headroom = vector(6)
let down_idle = vector(6)
let up_idle = vector(6)
let k = 0
foreach load 0 20m
  alterparam vdd = 2.2
  alterparam iload = $load
  reset
* a failed sweep then leaves no vector behind, so the run fails instead of
* reading the previous load
  destroy all
  dc Vsup 2.2 3.65 0.05
  let gate_margin = v(vin) - v(xdut.xreg.gate)
* inner nets of the drawn core carry the flat names of its extraction
* (xcore.xslew_xdrv_b for xcore.xslew.xdrv.b)
  let down_gate = v(xdut.xreg.xcore.xslew_xdrv_b)
  let up_gate = v(vin) - v(xdut.xreg.xcore.xslew_xdrv_d)
  foreach supply 2.2 3.6 $supply_corner
* the sweep's points lie on the 50 mV grid, so each case is read by index
    let point = floor(($supply - 2.2) / 0.05 + 0.5)
    let vout_now = v(vout)[$&point]
    let headroom_now = gate_margin[$&point]
    let down_now = down_gate[$&point]
    let up_now = up_gate[$&point]
    let errors[k] = 100 * abs(vout_now / 1.2 - 1)
    let headroom[k] = headroom_now
    let down_idle[k] = down_now
    let up_idle[k] = up_now
    echo "vin $supply load $load: vout $&vout_now headroom $&headroom_now"
    let k = k + 1
  end
end
let vout_error_pct = vecmax(errors)
let vin_gate_min_v = vecmin(headroom)

* gate-source voltage of each idle driver, which must stay well below
* conduction (about 0.5 V) in every case and sample
let pulldown_idle_max_v = vecmax(down_idle)
let pullup_idle_max_v = vecmax(up_idle)
print vout_error_pct vin_gate_min_v pulldown_idle_max_v pullup_idle_max_v
.endc
.end
