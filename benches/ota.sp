* ota: gain-boost response and booster headroom in the closed loop
* ---------------------------------------------------------------------------
* ota.sp   booster loop response and M13 source-drain voltage
* ---------------------------------------------------------------------------

* The regulator is assembled from its blocks so that XB is a net of this
* deck; a test current enters XB from a high-impedance source.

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
XCD   VOUT A      cap_cmim w=31.6u l=31.6u
XCU   VOUT C      cap_cmim w=36.5u l=36.5u
Xpass VIN GATE VOUT ENA 0                    ldo_pass
Xdiv  VOUT VFB 0                             ldo_divider
Xcout VOUT 0                                 ldo_cout
Cw_gate GATE 0 150f
Cw_vout VOUT 0 200f

* load sink: exact at the regulated output, collapsing below 0.3 V so that a
* disabled output cannot run away while the operating point is searched
Iset  0 NSET {iload}
Rset  NSET 0 1
Bload VOUT 0 I = v(NSET) * min(1, max(v(VOUT), 0) / 0.3)
Itest 0 XB dc 0 ac 1 pwl(0 0 30u 0 30.01u 1u)

* starting guesses for every node, in vdd and iload
.param iload = 20m
.include $ROOT/benches/op_guess_top.inc
.nodeset v(VOUT)=1.2

.control
set num_threads=1
op
let vout_op = v(vout)
let m13_vsd_a = v(vin) - v(xota.t1)
let m13_vsd_b = v(vin) - v(xota.t2)
let m13_vsd_min_v = m13_vsd_a
if m13_vsd_b < m13_vsd_a
  let m13_vsd_min_v = m13_vsd_b
end
let xb_op_v = v(xb)
print vout_op xb_op_v m13_vsd_min_v

* booster gain B2 / XB
ac dec 20 1k 1g
let boost = v(xota.b2) / v(xb)
let boost_db = db(boost)
meas ac boost_dc_db find boost_db at=1k
let boost_peak_db = vecmax(boost_db) - boost_dc_db
let level_3db = boost_dc_db - 3
meas ac boost_bw_hz when boost_db=level_3db fall=1
print boost_dc_db boost_peak_db boost_bw_hz

* 1 uA step into XB, settling of the booster output
tran 1n 31u 0 5n
meas tran b2_before avg v(xota.b2) from=29u to=30u
meas tran b2_after  avg v(xota.b2) from=30.9u to=31u
meas tran b2_max    max v(xota.b2) from=30u to=31u
meas tran b2_min    min v(xota.b2) from=30u to=31u
let b2_step = b2_after - b2_before
let b2_excursion = b2_max - b2_min
let boost_step_ratio = b2_excursion / abs(b2_step)
print b2_step boost_step_ratio
.endc
.end
