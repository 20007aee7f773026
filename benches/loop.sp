* loop: loop gain at the pass-device drain over load
* ---------------------------------------------------------------------------
* loop.sp   Tian probe at the pass drain, eight loads
* ---------------------------------------------------------------------------
.include cells/ldo_core.spice
.include cells/ldo_slew.spice
.include benches/ldo_reg.inc

Vsup  VSUP 0 {vdd}
Rsup  VSUP VS1 0.5
Lsup  VS1  VIN 1n
Ren   VIN EN 1k
Vref  VREFS 0 0.6
Rref  VREFS VREF 1k

* ldo_reg brings the pass drain out; the probe closes it onto VOUT
Xdut  VIN DRIVE VOUT VREF EN 0 ldo_reg
Vprobe DRIVE VOUT DC 0 AC 1
Iprobe 0 DRIVE DC 0 AC 0

* load sink: exact at the regulated output, collapsing below 0.3 V so that a
* disabled output cannot run away while the operating point is searched
.param iload = 0
Iset  0 NSET {iload}
Rset  NSET 0 1
Bload VOUT 0 I = v(NSET) * min(1, max(v(VOUT), 0) / 0.3)

.save v(drive) v(vout) i(vprobe)

* starting guesses for every node, in vdd and iload; each load changes
* iload and resets, so that the guesses follow it
.include $ROOT/benches/op_guess_reg.inc
.nodeset v(VOUT)=1.2 v(DRIVE)=1.2

.control
set num_threads=1
foreach load 0 50u 200u 1m 2m 5m 10m 20m
  alterparam iload = $load
  reset
* a failed operating point then leaves no vector behind, so the run fails
* instead of reading the previous load
  destroy all
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  op
  set regulating = 0
  if abs(v(vout) - 1.2) < 0.06
    set regulating = 1
  end
  ac dec 40 0.1 1g
  set voltage_run = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 0.1 1g
  set current_run = $curplot

* a load whose operating point does not regulate writes no file
  if $regulating = 1
    write loop_{$load}.raw {$voltage_run}.all {$current_run}.all
  else
    echo "load $load: not in regulation at the operating point"
  end
end
.endc
.end
