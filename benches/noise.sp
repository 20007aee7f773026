* noise: output noise at 20 mA
* ---------------------------------------------------------------------------
* noise.sp   output noise density and integrated noise
* ---------------------------------------------------------------------------
.include cells/ldo_core.spice
.include cells/ldo_slew.spice
.include cells/ldo.spice

Vsup  VSUP 0 {vdd}
Rsup  VSUP VIN 0.5
Ren   VIN EN 1k
Vref  VREFS 0 dc 0.6 ac 1
Rref  VREFS VREF 1k

.param iload = 20m

Xdut  VIN VOUT VREF EN 0 ldo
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
if abs(vout_op - 1.2) < 0.06
  noise v(vout) Vref dec 20 10 100k
  setplot noise1
* 20 points a decade from 10 Hz put 1 kHz and 10 kHz at points 40 and 60
  let grid_error = abs(frequency[40] - 1k) + abs(frequency[60] - 10k)
  if grid_error < 1
    let noise_1k_nv_rthz = 1e9 * onoise_spectrum[40]
    let noise_10k_nv_rthz = 1e9 * onoise_spectrum[60]
    print noise_1k_nv_rthz noise_10k_nv_rthz
  end
  setplot noise2
  let noise_rms_uv = 1e6 * onoise_total
  print noise_rms_uv
else
  echo "regulator not in regulation at the operating point"
end
.endc
.end
