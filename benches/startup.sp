* startup: enable step or supply ramp with EN tied to VIN
* ---------------------------------------------------------------------------
* startup.sp   start-up settling and peak
* ---------------------------------------------------------------------------
.include cells/ldo_core.spice
.include cells/ldo_slew.spice
.include benches/ldo_reg.inc

.param iload = 0
.param ramp_us = 0

* Every case is timed so that settling counts from t_start = 1.1 ms: the EN
* edge for ramp_us = 0, else the moment the supply source crosses 2.2 V (or
* reaches vdd where vdd is 2.2 V). meas.step is called with --start 1.1e-3.
.param t_start = 1.1m
.param v_cross = {min(2.2, vdd)}
.param ramp = {max(ramp_us, 1e-3) * 1u}
.param t_ramp = {t_start - ramp * v_cross / vdd}

* supply: up within the first microsecond for an EN step, a ramp at t_ramp
* otherwise. Every run starts from all nodes at zero (uic), because the
* operating point with the bias disabled does not converge at slow_cold.
.param t_up0 = {ramp_us > 0 ? t_ramp : 0.1u}
.param t_up1 = {ramp_us > 0 ? t_ramp + ramp : 1u}
Vsup  VSUP 0 pwl(0 0 {t_up0} 0 {t_up1} {vdd})
Rsup  VSUP VS1 0.5
Lsup  VS1  VIN 1n
* pad capacitance of the supply feed; without any capacitance on VS1 the
* gear integration of Lsup stopped at the EN edge or at the start of the
* ramp in some cases (timestep too small at VS1, failure notes, section 18)
Cpad  VS1  0   1p

* EN follows the supply source for a ramp, steps at t_start otherwise
.param t_en0 = {ramp_us > 0 ? t_ramp : t_start}
.param t_en1 = {ramp_us > 0 ? t_ramp + ramp : t_start + 10n}
Ven   ENS 0 pwl(0 0 {t_en0} 0 {t_en1} {vdd})
Ren   ENS EN 1k

Vref  VREFS 0 0.6
Rref  VREFS VREF 1k

Xdut  VIN VOUT VREF EN 0 ldo_wired

* resistive load, present from the start
.param r_load = {iload > 0 ? 1.2 / iload : 1e12}
Rload VOUT 0 {r_load}

.control
set num_threads=1
save v(vout)
* A 100 ns step limit: with 200 ns the run at tt, 20 mA, 1 us ramp stopped
* at the start of the ramp with the extracted core (timestep too small,
* failure notes, section 18).
tran 10n 1.5m 0 100n uic
write startup.raw v(vout)
.endc
.end
