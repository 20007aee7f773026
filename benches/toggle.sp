* toggle: 1 us of EN low with the regulator running at no load
* ---------------------------------------------------------------------------
* toggle.sp   enable toggle with the transient path armed
* ---------------------------------------------------------------------------
.include cells/ldo_core.spice
.include cells/ldo_slew.spice
.include benches/ldo_reg.inc

* The run starts from every node at zero (uic) with the supply ramping in.
* EN rises at 1 us, ldo_slew is armed by 30 us at every corner, and EN is
* low from 40 us to 41 us. The coupling capacitors then hold the charge of
* a running output while REFF restarts from zero.
Vsup  VSUP 0 pwl(0 0 0.5u {vdd})
Rsup  VSUP VS1 0.5
Lsup  VS1  VIN 1n
Vref  VREFS 0 0.6
Rref  VREFS VREF 1k
Ven   ENS 0 pwl(0 0 1u 0 1.01u {vdd} 40u {vdd} 40.01u 0 41u 0 41.01u {vdd})
Ren   ENS EN 1k

Xdut  VIN VOUT VREF EN 0 ldo_wired

.control
set num_threads=1
* inner nets of the drawn core carry the flat names of its extraction
* (xcore.xslew_xdrv_b for xcore.xslew.xdrv.b)
save v(vout) v(vin) v(xdut.xreg.xcore.xslew_xdrv_b) v(xdut.xreg.xcore.xslew_xdrv_d)
tran 10n 100u 0 50n uic

* every measure starts from -1, because a failed meas keeps its old value
let armed_v = -1
let toggle_peak_v = -1
let toggle_low_v = -1
let final_v = -1
meas tran armed_v avg v(vout) from=38u to=40u
meas tran toggle_peak_v max v(vout) from=40u to=100u
meas tran toggle_low_v min v(vout) from=41u to=100u
meas tran final_v avg v(vout) from=95u to=100u

* firings of each driver, counted as in the loadstep bench, while EN is low
* (40 us to 41.2 us, the bias shutting down) and after EN returns
let down_gate = v(xdut.xreg.xcore.xslew_xdrv_b)
let up_gate = v(vin) - v(xdut.xreg.xcore.xslew_xdrv_d)
let down_idle = -1
let up_idle = -1
meas tran down_idle avg down_gate from=38u to=39.9u
meas tran up_idle avg up_gate from=38u to=39.9u
let count = length(time)
let later = time[1,count-1]
let off_window = (later ge 40u) and (later lt 41.2u)
let on_window = later ge 41.2u
let down_on = down_gate gt (down_idle + 0.3)
let up_on = up_gate gt (up_idle + 0.3)
let down_starts = down_on[1,count-1] gt down_on[0,count-2]
let up_starts = up_on[1,count-1] gt up_on[0,count-2]
let off_pulldown = mean(down_starts and off_window) * (count - 1)
let off_pullup = mean(up_starts and off_window) * (count - 1)
let restart_pulldown = mean(down_starts and on_window) * (count - 1)
let restart_pullup = mean(up_starts and on_window) * (count - 1)

* settling back within 2 % of the final value, from the second EN edge
let outside = abs(v(vout) - final_v) gt (0.02 * final_v)
let last_out = vecmax(outside * time)
let toggle_settle_us = 1e6 * (last_out - 41u)

if armed_v > 1.15 & toggle_peak_v > 0 & toggle_low_v > -0.5 & final_v > 1.15 & down_idle > -1 & up_idle > -1
  print toggle_peak_v toggle_low_v toggle_settle_us
  print off_pulldown off_pullup restart_pulldown restart_pullup
else
  echo "toggle: the regulator was not in regulation before or after the toggle"
end
.endc
.end
