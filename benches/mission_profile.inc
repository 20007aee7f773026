* ---------------------------------------------------------------------------
* mission_profile.inc   stimulus and figures of the mission bench
* ---------------------------------------------------------------------------

* Shared by the deck of the block-by-block regulator (mission.sp) and the
* deck of the whole drawn macro (mission_macro.sp); each deck places its own
* Xdut between VIN, VOUT, VREF, EN and ground.

* supply step goes to the other end of the 2.2 to 3.6 V range
.param vother = {vdd > 2.9 ? 2.2 : 3.6}

* sources with their impedances; the run starts from every node at zero
* (uic) with the supply ramping in, because the operating point with the
* bias disabled does not converge at slow_cold
Vsup  VSUP 0 pwl(0 0 0.5u {vdd} 100u {vdd} 101u {vother})
Rsup  VSUP VS1 0.5
Lsup  VS1  VIN 1n
* pad capacitance of the supply feed, as in the startup bench; without it
* the gear integration of Lsup stopped at VS1 just after the EN edge at
* fast_hot (timestep too small, failure notes, section 18)
Cpad  VS1  0   1p
Vref  VREFS 0 0.6
Rref  VREFS VREF 1k
Ven   ENS 0 pwl(0 0 1u 0 1.01u {vdd} 100u {vdd} 101u {vother})
Ren   ENS EN 1k

* load with 1 us edges: a 0-20-0 mA pulse 30 to 40 us after EN, soon after
* the transient path's hold-off, then 0 / 10 / 20 / 0 mA
Iload VOUT 0 pwl(0 0 31u 0 32u 20m 41u 20m 42u 0 60u 0 61u 10m 80u 10m
+ 81u 20m 120u 20m 121u 0)

.control
set num_threads=1
save v(vout)
tran 20n 140u 0 50n uic

* settled level at the end of each phase
* each measure starts from -1, because a failed meas keeps its old value
let v_noload = -1
let v_pulse = -1
let v_10m = -1
let v_20m = -1
let v_supply = -1
let v_release = -1
meas tran v_noload  avg v(vout) from=28u  to=30u
meas tran v_pulse   avg v(vout) from=58u  to=60u
meas tran v_10m     avg v(vout) from=78u  to=80u
meas tran v_20m     avg v(vout) from=98u  to=100u
meas tran v_supply  avg v(vout) from=118u to=120u
meas tran v_release avg v(vout) from=138u to=140u
if v_noload < 0 | v_pulse < 0 | v_10m < 0 | v_20m < 0 | v_supply < 0 | v_release < 0
  echo "mission: a settled level was not measured"
  quit 1
end

let errors = abs(vector(6))
let errors[0] = abs(v_noload - 1.2)
let errors[1] = abs(v_pulse - 1.2)
let errors[2] = abs(v_10m - 1.2)
let errors[3] = abs(v_20m - 1.2)
let errors[4] = abs(v_supply - 1.2)
let errors[5] = abs(v_release - 1.2)
let vout_error_mv = 1000 * vecmax(errors)
print v_noload v_pulse v_10m v_20m v_supply v_release
print vout_error_mv

* range after start-up, from EN at 1 us plus the 20 us settling limit; each
* measure starts from -1, because a failed meas keeps its old value
let vout_low_v = -1
let vout_high_v = -1
meas tran vout_low_v  min v(vout) from=21u to=140u
meas tran vout_high_v max v(vout) from=21u to=140u
if vout_low_v > 0 & vout_high_v > 0
  print vout_low_v vout_high_v
else
  echo "mission: VOUT range after start-up not measured"
end

* highest VOUT through the supply ramp, while EN is still low
let vout_disabled_peak_v = -1
meas tran vout_disabled_peak_v max v(vout) from=0 to=1u
if vout_disabled_peak_v >= 0
  print vout_disabled_peak_v
else
  echo "mission: VOUT while disabled not measured"
  quit 1
end

write mission.raw v(vout)
.endc
