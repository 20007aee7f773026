* loadstep: 0 to 20 to 0 mA with 1 us edges
* ---------------------------------------------------------------------------
* loadstep.sp   load transient of the regulated output
* ---------------------------------------------------------------------------
.include cells/ldo_core.spice
.include cells/ldo_slew.spice
.include benches/ldo_reg.inc

* The run starts from every node at zero (uic) with the supply ramping in,
* because the operating point with the bias disabled does not converge at
* slow_cold; EN then rises at 1 us as in a real power-up.
Vsup  VSUP 0 pwl(0 0 0.5u {vdd})
Rsup  VSUP VS1 0.5
Lsup  VS1  VIN 1n
Vref  VREFS 0 0.6
Rref  VREFS VREF 1k
Ven   ENS 0 pwl(0 0 1u 0 1.01u {vdd})
Ren   ENS EN 1k

Xdut  VIN VOUT VREF EN 0 ldo_wired

* edges at 40 us and 80 us; meas.step is called with the same times
* From 100 us the load goes to 10 mA, then steps 10 to 20 to 10 mA at 115 us
* and 125 us, inside the load window, where no driver may fire.
Iload VOUT 0 pwl(0 0 40u 0 41u 20m 80u 20m 81u 0 100u 0 101u 10m 115u 10m 116u 20m 125u 20m 126u 10m)

.control
set num_threads=1
* inner nets of the drawn core carry the flat names of its extraction
* (xcore.xslew_xdrv_b for xcore.xslew.xdrv.b)
save v(vout) v(vin) v(xdut.xreg.xcore.xota_b1)
save v(xdut.xreg.xcore.xslew_xdrv_b) v(xdut.xreg.xcore.xslew_xdrv_d)
save v(xdut.xreg.gate) v(xdut.xreg.xcore.xslew_xdrv_k)
* A 10 ns step limit: with 20 ns the step after the lockout edge at sf, 2.2 V,
* -40 C failed to converge (timestep too small, failure notes section 13).
tran 5n 135u 0 10n uic

* gate of M5 while VOUT rises, so that a collapsing booster shows
meas tran b1_min_v min v(xdut.xreg.xcore.xota_b1) from=80u to=90u
meas tran b1_idle_v avg v(xdut.xreg.xcore.xota_b1) from=75u to=80u
print b1_min_v b1_idle_v

* ---------------------------------------------------------------------------
* Driver firings
* ---------------------------------------------------------------------------

* A driver fires when its gate moves 0.3 V from its idle level towards
* conduction, which is a few uA in the driver; each edge is counted over the
* 20 us window that meas.step uses.
let down_gate = v(xdut.xreg.xcore.xslew_xdrv_b)
let up_gate = v(vin) - v(xdut.xreg.xcore.xslew_xdrv_d)
meas tran down_idle avg down_gate from=38u to=39.9u
meas tran up_idle avg up_gate from=38u to=39.9u
let down_on = down_gate gt (down_idle + 0.3)
let up_on = up_gate gt (up_idle + 0.3)
let count = length(time)
let down_starts = down_on[1,count-1] gt down_on[0,count-2]
let up_starts = up_on[1,count-1] gt up_on[0,count-2]
let later = time[1,count-1]
let rise_window = (later ge 40u) and (later lt 60u)
let fall_window = (later ge 80u) and (later lt 100u)
let pulldown_rise = mean(down_starts and rise_window) * (count - 1)
let pullup_rise = mean(up_starts and rise_window) * (count - 1)
let pulldown_fall = mean(down_starts and fall_window) * (count - 1)
let pullup_fall = mean(up_starts and fall_window) * (count - 1)
print pulldown_rise pullup_rise pulldown_fall pullup_fall
let mid_window = (later ge 115u) and (later lt 135u)
let pulldown_mid = mean(down_starts and mid_window) * (count - 1)
let pullup_mid = mean(up_starts and mid_window) * (count - 1)
print pulldown_mid pullup_mid

* 10 to 20 to 10 mA step, recorded; each measure starts from -1, because a
* failed meas keeps its old value
let mid_level = -1
let mid_low = -1
let mid_high = -1
meas tran mid_level avg v(vout) from=113u to=115u
meas tran mid_low min v(vout) from=115u to=135u
meas tran mid_high max v(vout) from=115u to=135u
if mid_level > 0 & mid_low > 0 & mid_high > 0
  let mid_undershoot_mv = 1000 * (mid_level - mid_low)
  let mid_overshoot_mv = 1000 * (mid_high - mid_level)
  print mid_undershoot_mv mid_overshoot_mv
else
  echo "loadstep: 10 to 20 mA step not measured"
  quit 1
end

write loadstep.raw v(vout) v(xdut.xreg.xcore.xslew_xdrv_b) v(xdut.xreg.xcore.xslew_xdrv_d) v(xdut.xreg.gate) v(xdut.xreg.xcore.xslew_xdrv_k)
.endc
.end
