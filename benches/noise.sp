* noise: output noise at 20 mA
* ---------------------------------------------------------------------------
* noise.sp   output noise density and integrated noise
* ---------------------------------------------------------------------------
.include cells/ldo_core.spice
.include cells/ldo_slew.spice
.include benches/ldo_reg.inc

Vsup  VSUP 0 {vdd}
Rsup  VSUP VIN 0.5
Ren   VIN EN 1k
Vref  VREFS 0 dc 0.6 ac 1
Rref  VREFS VREF 1k

.param iload = 20m

Xdut  VIN VOUT VREF EN 0 ldo_wired
* load sink: exact at the regulated output, collapsing below 0.3 V so that a
* disabled output cannot run away while the operating point is searched
Iset  0 NSET {iload}
Rset  NSET 0 1
Bload VOUT 0 I = v(NSET) * min(1, max(v(VOUT), 0) / 0.3)

* kit resistors at zero bias, a divider unit and the Rt size of ldo_comp
Irppd   0      NRPPD  dc 0 ac 1
XRppd   NRPPD  0      0      rppd   w=2u    l=28.6u
Irhigh  0      NRHIGH dc 0 ac 1
XRhigh  NRHIGH 0      0      rhigh  w=0.5u  l=60u

* starting guesses for every node, in vdd and iload
.include $ROOT/benches/op_guess.inc
.nodeset v(VOUT)=1.2

.control
set num_threads=1
* Densities stay squared, so that a negative device contribution keeps its
* sign in noise_sources.raw instead of turning into nan.
set sqrnoise

* ---------------------------------------------------------------------------
* Thermal noise of the kit resistors
* ---------------------------------------------------------------------------

* R is read from an AC analysis, so that a silent resistor gives a ratio of
* zero instead of a division by zero.
ac lin 1 1k 1k
let rppd_ohm  = mag(v(nrppd))
let rhigh_ohm = mag(v(nrhigh))
let four_kt   = 4 * boltz * (@rsup[temp] - kelvin)

* plot noise1
noise v(nrppd) Irppd lin 1 1k 1k
let rppd_noise_ratio = onoise_spectrum / (ac1.four_kt * ac1.rppd_ohm)
print rppd_noise_ratio
let rppd_ok = abs(rppd_noise_ratio - 1) lt 0.1
if rppd_ok = 0
  echo "rppd does not make 4kTR of thermal noise in .noise"
  quit 1
end

* plot noise2
noise v(nrhigh) Irhigh lin 1 1k 1k
let rhigh_noise_ratio = onoise_spectrum / (ac1.four_kt * ac1.rhigh_ohm)
print rhigh_noise_ratio
let rhigh_ok = abs(rhigh_noise_ratio - 1) lt 0.1
if rhigh_ok = 0
  echo "rhigh does not make 4kTR of thermal noise in .noise"
  quit 1
end

* ---------------------------------------------------------------------------
* Output noise
* ---------------------------------------------------------------------------

op
let vout_op = v(vout)
print vout_op

* a failed check ends the run with an error, so that no figure is missing
* silently
let output_ok = abs(vout_op - 1.2) lt 0.06
if output_ok = 0
  echo "regulator not in regulation at the operating point"
  quit 1
end

if output_ok
  * 20 points a decade from 10 Hz, with every device's contribution at every
  * point (plots noise3 and noise4)
  noise v(vout) Vref dec 20 10 100k 1
  setplot noise3
  write noise_sources.raw all
  write noise.raw onoise_spectrum

  * 1 kHz, 10 kHz and 100 kHz are points 40, 60 and 80
  let band_ok = length(frequency) eq 81
  if band_ok
    let band_ok = abs(frequency[0] / 10 - 1) lt 1e-6
    let band_ok = band_ok and abs(frequency[80] / 100k - 1) lt 1e-6
  end
  if band_ok
    if abs(frequency[40] / 1k - 1) lt 1e-6 and onoise_spectrum[40] gt 0
      let noise_1k_nv_rthz = 1e9 * sqrt(onoise_spectrum[40])
      print noise_1k_nv_rthz
    else
      echo "no density at 1 kHz"
      quit 1
    end
    if abs(frequency[60] / 10k - 1) lt 1e-6 and onoise_spectrum[60] gt 0
      let noise_10k_nv_rthz = 1e9 * sqrt(onoise_spectrum[60])
      print noise_10k_nv_rthz
    else
      echo "no density at 10 kHz"
      quit 1
    end
    if abs(frequency[80] / 100k - 1) lt 1e-6 and onoise_spectrum[80] gt 0
      let noise_100k_nv_rthz = 1e9 * sqrt(onoise_spectrum[80])
      print noise_100k_nv_rthz
    else
      echo "no density at 100 kHz"
      quit 1
    end

    setplot noise4
    if onoise_total gt 0
      let noise_rms_uv = 1e6 * sqrt(onoise_total)
      print noise_rms_uv
    else
      echo "integrated noise is not positive"
      quit 1
    end
  else
    echo "noise sweep is not 81 points from 10 Hz to 100 kHz"
    quit 1
  end
end
.endc
.end
