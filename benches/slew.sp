* slew: loop of the transient path, opened at its coupling capacitors
* ---------------------------------------------------------------------------
* slew.sp   ldo_slew loop gain at the idle point of its drivers
* ---------------------------------------------------------------------------

* The regulator is assembled from its blocks, with the coupling capacitors
* of ldo_slew (3 pF to the pull-down, 8 pF to the pull-up, as in the cell)
* placed here, so that their VOUT plate is a net of this deck. Tian's probe
* opens the loop there: VOUT drives it, SENSE returns into the detectors.
* The main loop stays closed.

Vsup  VSUP 0 {vdd}
Rsup  VSUP VS1 0.5
Lsup  VS1  VIN 1n
Ren   VIN EN 1k
Vref  VREFS 0 0.6
Rref  VREFS VREF 1k

Xbias VIN EN VBP VBN ENA ENB 0               ldo_bias
Xsoft VREF REFF ENB 0                        ldo_softstart
Xota  VIN VFB REFF GATE XA XB VBP VBN 0      ldo_ota
Xcomp VOUT XA XB 0                           ldo_comp
Xdrv  VIN A C GATE REFF VFB VBP VBN ENA 0   ldo_slew_drive
Xpass VIN GATE VOUT ENA 0                    ldo_pass
Xdiv  VOUT VFB 0                             ldo_divider
Xcout VOUT 0                                 ldo_cout
Cw_gate GATE 0 150f
Cw_vout VOUT 0 200f
Cw_vfb  VFB  0 20f
Cw_reff REFF 0 20f

XCD   A SENSE     cap_cmim w=44.7u l=44.7u
XCU   SENSE C     cap_cmim w=73u l=73u
Vslew VOUT SENSE  DC 0 AC 1
Islew 0 VOUT      DC 0 AC 0

* load sink: exact at the regulated output, collapsing below 0.3 V
.param iload = 0
Iset  0 NSET {iload}
Rset  NSET 0 1
Bload VOUT 0 I = v(NSET) * min(1, max(v(VOUT), 0) / 0.3)

* The drivers are left at their idle point. A DC current into the
* detectors that biases a driver into conduction has no regulated operating
* point at light load: the driver current grows steeply with it, and past the
* 2.25 uA that the OTA can return to GATE at no load the only DC solution has
* VOUT at VIN (failure notes, section 11). The loop gain at idle is the small
* signal seen by a driver just below conduction; how the drivers act above
* it is counted by the loadstep and toggle benches.

.save v(vout) v(sense) i(vslew)

* starting guesses for every node, in vdd and iload
.include $ROOT/benches/op_guess_top.inc
.nodeset v(VOUT)=1.2 v(SENSE)=1.2

.control
set num_threads=1
foreach load 0 50u 200u 1m 2m 5m 10m 20m
  alterparam iload = $load
  reset
* a failed operating point then leaves no vector behind, so the run fails
* instead of reading the previous load
  destroy all
  alter vslew acmag = 1
  alter islew acmag = 0
  op
  set regulating = 0
  if abs(v(vout) - 1.2) < 0.06
    set regulating = 1
  end
  ac dec 40 1k 1g
  set voltage_run = $curplot
  alter vslew acmag = 0
  alter islew acmag = 1
  ac dec 40 1k 1g
  set current_run = $curplot
  if $regulating = 1
    write loop_idle_{$load}.raw {$voltage_run}.all {$current_run}.all
  else
    echo "load $load: not in regulation at the operating point"
  end
end
.endc
.end
