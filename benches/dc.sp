* dc: output accuracy at the load and supply corners
* ---------------------------------------------------------------------------
* dc.sp   untrimmed output error, pass-gate headroom, idle drivers
* ---------------------------------------------------------------------------
.include cells/ldo_core.spice
.include cells/ldo_slew.spice
.include benches/ldo_reg.inc

.param iload = 0

* in the transient, the supply rises from 2.2 V to the corner's own (vmid)
* and then to 3.6 V
.param vmid = 2.2
Vsup  VSUP 0 dc {vdd} pwl(0 2.2 22u 2.2 27u {vmid} 45u {vmid} 47u 3.6)
Rsup  VSUP VIN 0.5
Ren   VIN EN 1k
Vref  VREFS 0 0.6
Rref  VREFS VREF 1k

Xdut  VIN VOUT VREF EN 0 ldo_wired
* load sink: exact at the regulated output, collapsing below 0.3 V so that a
* disabled output cannot run away while the operating point is searched
* in the transient, the load falls from 20 mA to none at 1 us
Iset  0 NSET dc {iload} pwl(0 {iload} 1u {iload} 2u 0)
Rset  NSET 0 1
Bload VOUT 0 I = v(NSET) * min(1, max(v(VOUT), 0) / 0.3)

* starting guesses for every node, in vdd and iload, for the operating
* points at 20 mA and 2.2 V that start the sweep and the transient
.include $ROOT/benches/op_guess.inc
.nodeset v(VOUT)=1.2

.control
set num_threads=1
* both ends of the supply range and the corner's own supply, at 20 mA and
* at no load. At 20 mA one supply sweep from 2.2 V (to 3.65 V, so that
* 3.6 V lies inside it against rounding) is solved from the guesses at its
* first point, and every later point starts from the one before it. No
* load is taken from a transient that starts at the same first point: the
* load falls to none at 1 us and the supply steps through the corner's own
* to 3.6 V, each level settled for 18 us. An operating point at no load
* solved from the guesses failed in mismatch samples, because there the
* pull-up's stop node UX sits at a balance whose level moves with
* mismatch, and a sweep of the load failed where the load windows switch
* (failure notes, section 33).
let supply_corner = @vsup[dc]
set supply_corner = "$&supply_corner"
let errors = vector(6)
let headroom = vector(6)
let down_idle = vector(6)
let up_idle = vector(6)
let k = 0
alterparam vdd = 2.2
alterparam iload = 20m
reset
* a failed analysis leaves no vector behind, so the run fails instead of
* reading an earlier one
destroy all
dc Vsup 2.2 3.65 0.05
* inner nets of the drawn core carry the flat names of its extraction
* (xcore.xslew_xdrv_b for xcore.xslew.xdrv.b)
let gate_margin = v(vin) - v(xdut.xreg.gate)
let down_gate = v(xdut.xreg.xcore.xslew_xdrv_b)
let up_gate = v(vin) - v(xdut.xreg.xcore.xslew_xdrv_d)
foreach supply 2.2 3.6 $supply_corner
* the sweep's points lie on the 50 mV grid, so each case is read by index
  let point = floor(($supply - 2.2) / 0.05 + 0.5)
  let vout_now = v(vout)[$&point]
  let headroom_now = gate_margin[$&point]
  let errors[k] = 100 * abs(vout_now / 1.2 - 1)
  let headroom[k] = headroom_now
  let down_idle[k] = down_gate[$&point]
  let up_idle[k] = up_gate[$&point]
  echo "vin $supply load 20m: vout $&vout_now headroom $&headroom_now"
  let k = k + 1
end
* the transient's operating point at 20 mA and 2.2 V, with the guesses as
* for the sweep; its supply then ramps to the corner's own
alterparam vmid = $supply_corner
reset
destroy all
tran 20n 65u 0 50n
let gate_margin = v(vin) - v(xdut.xreg.gate)
let down_gate = v(xdut.xreg.xcore.xslew_xdrv_b)
let up_gate = v(vin) - v(xdut.xreg.xcore.xslew_xdrv_d)
* settled levels over the last 2 us of each step, each measure under a
* name of its own and from -1, because a failed meas keeps its old value
let vout_nl_1 = -1
let vout_nl_2 = -1
let vout_nl_3 = -1
let margin_nl_1 = -1
let margin_nl_2 = -1
let margin_nl_3 = -1
let down_nl_1 = -1
let down_nl_2 = -1
let down_nl_3 = -1
let up_nl_1 = -1
let up_nl_2 = -1
let up_nl_3 = -1
meas tran vout_nl_1 avg v(vout) from=20u to=22u
meas tran vout_nl_2 avg v(vout) from=43u to=45u
meas tran vout_nl_3 avg v(vout) from=63u to=65u
meas tran margin_nl_1 avg gate_margin from=20u to=22u
meas tran margin_nl_2 avg gate_margin from=43u to=45u
meas tran margin_nl_3 avg gate_margin from=63u to=65u
meas tran down_nl_1 avg down_gate from=20u to=22u
meas tran down_nl_2 avg down_gate from=43u to=45u
meas tran down_nl_3 avg down_gate from=63u to=65u
meas tran up_nl_1 avg up_gate from=20u to=22u
meas tran up_nl_2 avg up_gate from=43u to=45u
meas tran up_nl_3 avg up_gate from=63u to=65u
* the idle gate voltages sit just above 0 V, so a level under -0.5 V
* is taken for a measure that failed
if vout_nl_1 < 0 | vout_nl_2 < 0 | vout_nl_3 < 0 | margin_nl_1 < 0 | margin_nl_2 < 0 | margin_nl_3 < 0
  echo "dc: a no-load level was not measured"
  quit 1
end
if down_nl_1 < -0.5 | down_nl_2 < -0.5 | down_nl_3 < -0.5 | up_nl_1 < -0.5 | up_nl_2 < -0.5 | up_nl_3 < -0.5
  echo "dc: a no-load level was not measured"
  quit 1
end
let errors[3] = 100 * abs(vout_nl_1 / 1.2 - 1)
let errors[4] = 100 * abs(vout_nl_2 / 1.2 - 1)
let errors[5] = 100 * abs(vout_nl_3 / 1.2 - 1)
let headroom[3] = margin_nl_1
let headroom[4] = margin_nl_2
let headroom[5] = margin_nl_3
let down_idle[3] = down_nl_1
let down_idle[4] = down_nl_2
let down_idle[5] = down_nl_3
let up_idle[3] = up_nl_1
let up_idle[4] = up_nl_2
let up_idle[5] = up_nl_3
let vout_error_pct = vecmax(errors)
let vin_gate_min_v = vecmin(headroom)

* gate-source voltage of each idle driver, which must stay well below
* conduction (about 0.5 V) in every case and sample
let pulldown_idle_max_v = vecmax(down_idle)
let pullup_idle_max_v = vecmax(up_idle)
print vout_error_pct vin_gate_min_v pulldown_idle_max_v pullup_idle_max_v
.endc
.end
