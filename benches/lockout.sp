VIN lockout thresholds and hysteresis under a slow rippled supply ramp
* ---------------------------------------------------------------------------
* lockout.sp   VIN lockout thresholds, hysteresis and ENA toggles
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply and enable
* ---------------------------------------------------------------------------

* The ramp runs from 1.4 V to the corner's vdd (2.3 V at least) and back
* in 400 us each way, 2.3 to 5.5 mV/us, slow enough for the ready filter and
* the bias to follow. The falling threshold lies near 1.59 V at ff, 125 C
* with wcs resistors, so the ramp goes well below it.
.param v_low  = 1.4
.param v_high = {max(vdd, 2.3)}
Vramp  RAMP 0    pwl(0 {v_low}  10u {v_low}  410u {v_high}  430u {v_high}  830u {v_low}  840u {v_low})

* ripple of 20 mV peak to peak, a new uniform value every 1 us, repeated every
* 100 us; values from Python's random.Random(2718), scaled to +-10 mV
Vrip   SUP  RAMP pwl(
+ 0u -5.6m  1u -3.6m  2u -5.8m  3u -9.9m  4u -3.3m  5u 3.4m  6u -10.0m  7u 5.5m
+ 8u -4.3m  9u -6.4m  10u -7.2m  11u -7.3m  12u 8.7m  13u 5.2m  14u -8.1m  15u 5.3m
+ 16u 7.7m  17u -8.2m  18u -7.9m  19u -3.1m  20u -5.1m  21u 3.7m  22u -2.5m  23u 9.8m
+ 24u -4.0m  25u -9.2m  26u -3.7m  27u 6.3m  28u -9.3m  29u 1.8m  30u -9.6m  31u 9.7m
+ 32u 9.9m  33u -2.9m  34u -7.2m  35u 8.1m  36u -3.2m  37u -4.3m  38u -0.7m  39u 8.0m
+ 40u 5.6m  41u 7.6m  42u -6.1m  43u -6.4m  44u -5.7m  45u -4.4m  46u -7.4m  47u -8.6m
+ 48u -5.7m  49u -9.0m  50u -2.3m  51u -7.9m  52u 7.8m  53u -0.9m  54u -3.7m  55u 3.5m
+ 56u 9.9m  57u -10.0m  58u -3.4m  59u -0.4m  60u -5.9m  61u 5.5m  62u 7.3m  63u 8.5m
+ 64u -4.4m  65u -1.8m  66u 6.8m  67u 9.0m  68u 8.8m  69u 7.5m  70u 3.9m  71u 9.5m
+ 72u 8.8m  73u 8.7m  74u 3.1m  75u -9.8m  76u -6.7m  77u -3.3m  78u 5.6m  79u -6.5m
+ 80u 8.0m  81u -6.0m  82u 0.6m  83u 4.4m  84u 10.0m  85u 9.6m  86u -2.9m  87u -5.3m
+ 88u 5.2m  89u -6.8m  90u -7.1m  91u -4.7m  92u 7.9m  93u -7.4m  94u -2.1m  95u 0.6m
+ 96u 5.1m  97u 6.2m  98u 6.4m  99u 0.8m  100u -5.6m
+ ) r=0

Rsup   SUP  VIN  0.5
Cvin   VIN  0    20p

* EN is VIN plus EOFF, which holds EN low for the first 2 us and then ties it
* to VIN, so the bias starts from the disabled state below the lockout level
Voff   EOFF 0    pwl(0 {-v_low}  2u {-v_low}  2.01u 0)
Een    ENS  EOFF VIN  0  1
Ren    ENS  EN   1k

Xbias  VIN EN VBP VBN ENA ENB 0  ldo_bias

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

* unit mirrors, read through zero-volt sources
XMPU   DP   VBP  VIN  VIN  sg13_hv_pmos w=4u l=4u
Vmp    DP   0    0
XMNU   DN   VBN  0    0    sg13_hv_nmos w=2u l=8u
Vmn    VIN  DN   0

* rest of the OTA bias: tail and booster sources on VBP, two sinks on VBN
XMPL   0    VBP  VIN  VIN  sg13_hv_pmos w=4u l=4u m=15
XMNL   VIN  VBN  0    0    sg13_hv_nmos w=2u l=8u m=15

* pass-gate pull-up on ENA, soft-start on ENB, 1 pF of wiring each
XMPG   VIN  ENA  VIN  VIN  sg13_hv_pmos w=4u l=0.5u
Cena   ENA  0    1p
Vref   REFS 0    0.6
Rref   REFS REF  1k
Xsoft  REF REFF ENB 0  ldo_softstart
Cenb   ENB  0    1p

.control
set num_threads=1
option method=gear reltol=1e-4 itl1=500 itl2=500
save vin ena

* ---------------------------------------------------------------------------
* Ramp up and down
* ---------------------------------------------------------------------------

let t_top  = 420e-6
let t_stop = 840e-6
tran 10n 840u 0 50n

let n = length(time)
let t_end = time[n - 1]
let tran_ok = 0
if t_end > t_stop - 1e-9
  let tran_ok = 1
end
let enar = v(ena) / v(vin)

* Each measure starts from -1, because a failed meas keeps its old value.
let t_rise = -1
let t_fall = -1
let vin_rise = -1
let vin_fall = -1
meas tran t_rise when enar=0.5 rise=1
meas tran t_fall when enar=0.5 fall=1 td=$&t_top
if t_rise > 0
  meas tran vin_rise find v(vin) at=t_rise
end
if t_fall > 0
  meas tran vin_fall find v(vin) at=t_fall
end

* ENA transitions in each half, counted on the sampled waveform
let high = enar gt 0.5
let step = abs(high[1, n - 1] - high[0, n - 2])
let t_step = time[1, n - 1]
let up = step * (t_step le t_top)
let down = step * (t_step gt t_top)
let toggles_up = floor(mean(up) * length(up) + 0.5)
let toggles_down = floor(mean(down) * length(down) + 0.5)

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

let rise_ok = 0
let fall_ok = 0
if tran_ok = 1 & t_rise > 0 & t_rise < t_top & vin_rise > 0
  let rise_ok = 1
end
if tran_ok = 1 & t_fall > t_top & vin_fall > 0
  let fall_ok = 1
end

if rise_ok = 1
  echo "vin_rise_v = $&vin_rise"
else
  echo "lockout: ENA did not rise on the up ramp"
end
if fall_ok = 1
  echo "vin_fall_v = $&vin_fall"
else
  echo "lockout: ENA did not fall on the down ramp"
end
if rise_ok = 1 & fall_ok = 1
  let hysteresis = 1000 * (vin_rise - vin_fall)
  echo "hysteresis_mv = $&hysteresis"
end
if tran_ok = 1
  echo "toggles_up = $&toggles_up"
  echo "toggles_down = $&toggles_down"
else
  echo "lockout: transient stopped at $&t_end s"
end
.endc

.end
