* slew: loop of the transient path, opened at its coupling capacitors
* ---------------------------------------------------------------------------
* slew.sp   ldo_slew loop gain with each driver at the edge of conduction
* ---------------------------------------------------------------------------

* The regulator is assembled from its blocks, with the coupling capacitors
* of ldo_slew (1.5 pF each, as in the cell) placed here, so that their
* VOUT plate is a net of this deck. Tian's probe opens the loop there: VOUT
* drives it, SENSE returns into the detectors. The main loop stays closed.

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
Xdrv  VIN A C GATE VBP VBN ENA 0             ldo_slew_drive
Xpass VIN GATE VOUT ENA                      ldo_pass
Xdiv  VOUT VFB 0                             ldo_divider
Xcout VOUT 0                                 ldo_cout
Cw_gate GATE 0 150f
Cw_vout VOUT 0 200f
Cw_vfb  VFB  0 20f
Cw_reff REFF 0 20f

XCD   SENSE A     cap_cmim w=31.6u l=31.6u
XCU   SENSE C     cap_cmim w=31.6u l=31.6u
Vslew VOUT SENSE  DC 0 AC 1
Islew 0 VOUT      DC 0 AC 0

* load sink: exact at the regulated output, collapsing below 0.3 V
.param iload = 0
Iset  0 NSET {iload}
Rset  NSET 0 1
Bload VOUT 0 I = v(NSET) * min(1, max(v(VOUT), 0) / 0.3)

* ---------------------------------------------------------------------------
* Edge of conduction
* ---------------------------------------------------------------------------

* A DC current out of A is what VOUT falling at Ia / 1.5 pF would draw, and
* one into C what a rising VOUT would push. Each is swept until its driver
* carries 5 uA (3 % of its 150 uA peak), found against a diode-connected copy
* of the driver fed with 5 uA; the other one stays at zero.
.param ia = 0
.param ic = 0
Ia    A 0  {ia}
Ic    0 C  {ic}
Ibd   0 NBD 5u
XMBD  NBD NBD 0 0       sg13_hv_nmos w=10u l=0.5u
Ibu   NBU 0 5u
XMBU  NBU NBU VIN VIN   sg13_hv_pmos w=40u l=0.5u

.save v(vout) v(sense) i(vslew) v(xdrv.b) v(xdrv.d) v(nbd) v(nbu)

* starting guesses for every node, in vdd and iload
.include $ROOT/benches/op_guess_top.inc
.nodeset v(VOUT)=1.2 v(SENSE)=1.2

.control
set num_threads=1
let failures = 0

* pull-down: a current out of A, its driver against the NMOS copy
foreach load 0 50u 200u 1m 2m 5m 10m 20m
  alterparam iload = $load
  alterparam ia = 0
  alterparam ic = 0
  reset
  destroy all
  dc Ia 0 4u 0.05u
  let excess = v(xdrv.b) - v(nbd)
  let bias = -1
  meas dc bias when excess=0 rise=1
  if bias < 0
    echo "load $load pull-down: no edge of conduction below 4 uA"
    let failures = failures + 1
  else
    alterparam ia = $&bias
    reset
    destroy all
    alter vslew acmag = 1
    alter islew acmag = 0
    ac dec 40 1k 1g
    set voltage_run = $curplot
    alter vslew acmag = 0
    alter islew acmag = 1
    ac dec 40 1k 1g
    set current_run = $curplot
    write loop_dn_{$load}.raw {$voltage_run}.all {$current_run}.all
  end
end

* pull-up: a current into C, its driver against the PMOS copy
foreach load 0 50u 200u 1m 2m 5m 10m 20m
  alterparam iload = $load
  alterparam ia = 0
  alterparam ic = 0
  reset
  destroy all
  dc Ic 0 4u 0.05u
  let excess = v(nbu) - v(xdrv.d)
  let bias = -1
  meas dc bias when excess=0 rise=1
  if bias < 0
    echo "load $load pull-up: no edge of conduction below 4 uA"
    let failures = failures + 1
  else
    alterparam ic = $&bias
    reset
    destroy all
    alter vslew acmag = 1
    alter islew acmag = 0
    ac dec 40 1k 1g
    set voltage_run = $curplot
    alter vslew acmag = 0
    alter islew acmag = 1
    ac dec 40 1k 1g
    set current_run = $curplot
    write loop_up_{$load}.raw {$voltage_run}.all {$current_run}.all
  end
end
.endc
.end
