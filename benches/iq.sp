* iq: quiescent current with no external load
* ---------------------------------------------------------------------------
* iq.sp   supply current, enabled and unloaded
* ---------------------------------------------------------------------------
.include cells/ldo_core.spice
.include cells/ldo_slew.spice
.include benches/ldo_reg.inc

* the run starts from every node at zero (uic) with the supply ramping in,
* because the operating point with the bias disabled does not converge at
* slow_cold
Vsup  VSUP 0 pwl(0 0 0.5u {vdd})
Rsup  VSUP VS1 0.5
Lsup  VS1  VIN 1n
Vref  VREFS 0 0.6
Rref  VREFS VREF 1k
Ven   ENS 0 pwl(0 0 1u 0 1.01u {vdd})
Ren   ENS EN 1k

Xdut  VIN VOUT VREF EN 0 ldo_wired

.control
set num_threads=1
save i(Vsup) i(Vref) v(vout)
tran 20n 50u 0 100n uic

* taken after start-up; EN draws nothing in steady state
meas tran isup avg i(Vsup) from=40u to=50u
meas tran vout_end avg v(vout) from=40u to=50u
let iq_ua = -1e6 * isup
print vout_end
if abs(vout_end - 1.2) < 0.06
  print iq_ua
else
  echo "regulator not in regulation"
end
.endc
.end
