* dc: output accuracy at the load and supply corners
* ---------------------------------------------------------------------------
* dc.sp   untrimmed output error, pass-gate headroom, idle drivers
* ---------------------------------------------------------------------------
.include cells/ldo_core.spice
.include cells/ldo_slew.spice
.include cells/ldo.spice

.param iload = 0

Vsup  VSUP 0 {vdd}
Rsup  VSUP VIN 0.5
Ren   VIN EN 1k
Vref  VREFS 0 0.6
Rref  VREFS VREF 1k

Xdut  VIN VOUT VREF EN 0 ldo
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
* both ends of the supply range and the corner's own supply
let supply_corner = @vsup[dc]
set supply_corner = "$&supply_corner"
let errors = vector(6)
let headroom = vector(6)
let down_idle = vector(6)
let up_idle = vector(6)
let k = 0
foreach supply 2.2 3.6 $supply_corner
  foreach load 0 20m
    alterparam vdd = $supply
    alterparam iload = $load
    reset
* a failed operating point then leaves no vector behind, so the run fails
* instead of reading the previous case
    destroy all
    op
    let vout_now = v(vout)
    let headroom_now = v(vin) - v(xdut.xreg.gate)
    let errors[k] = 100 * abs(vout_now / 1.2 - 1)
    let headroom[k] = headroom_now
    let down_idle[k] = v(xdut.xreg.xcore.xslew.xdrv.b)
    let up_idle[k] = v(vin) - v(xdut.xreg.xcore.xslew.xdrv.d)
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
