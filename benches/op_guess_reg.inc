* ---------------------------------------------------------------------------
* op_guess_reg.inc   operating-point guesses, generated
* ---------------------------------------------------------------------------
* Written by scripts/opguess.py from power-up transients at slow_cold, with
* the inner nodes of the drawn ldo_core named as in its flat extraction; do not
* edit. Each guess is bilinear in vdd and sqrt(iload / 20 mA), so a bench
* sets the parameter iload and changes it with alterparam and reset.

.nodeset v(xdut.xbias.vgn)={0.7793+0.0019*(vdd-2.2)}
.nodeset v(xdut.xbias.vgp)={1.2935+0.9981*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.nr)={0.0868+0.0018*(vdd-2.2)}
.nodeset v(xdut.xbias.sc)={1.1525+0.2698*(vdd-2.2)+sqrt(iload/20m)*(-0.0029+0.0003*(vdd-2.2))}
.nodeset v(xdut.xbias.sl)={0.0060+0.0115*(vdd-2.2)}
.nodeset v(xdut.xbias.enn)={0.0000}
.nodeset v(xdut.xbias.sk)={0.0000}
.nodeset v(xdut.xbias.xsk_m1)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.xsk_m2)={2.2764+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0099-0.0001*(vdd-2.2))}
.nodeset v(xdut.xbias.enpd)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.rdyp)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.enp)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.rdy)={2.1454+0.9999*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.nb)={0.1024+0.0018*(vdd-2.2)}
.nodeset v(xdut.vbp)={1.2280+0.9945*(vdd-2.2)+sqrt(iload/20m)*(-0.0099+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.qn)={0.0572+0.0006*(vdd-2.2)}
.nodeset v(xdut.vbn)={0.9237+0.0032*(vdd-2.2)}
.nodeset v(xdut.xbias.x)={0.3083+0.0066*(vdd-2.2)}
.nodeset v(xdut.xbias.rl11)={0.0062-0.0010*(vdd-2.2)}
.nodeset v(xdut.xbias.ok)={2.1969+1.0007*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.ns)={2.1986+1.0002*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.runn)={0.0000}
.nodeset v(xdut.xbias.w)={1.3839+0.9973*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.low)={0.3129+0.0037*(vdd-2.2)+sqrt(iload/20m)*(0.0001-0.0002*(vdd-2.2))}
.nodeset v(xdut.xbias.rdyn)={0.0000}
.nodeset v(xdut.xbias.vbnok)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.xrun_m1)={0.0000}
.nodeset v(xdut.xbias.gon)={0.0000}
.nodeset v(xdut.xbias.xgo_m1)={0.0000}
.nodeset v(xdut.xbias.xgo_m2)={0.0000}
.nodeset v(xdut.xbias.xgo_m3)={0.0000}
.nodeset v(xdut.xbias.dc)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.dly)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.dlyn)={0.0000}
.nodeset v(xdut.ena)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.enb)={0.0000}
.nodeset v(xdut.reff)={0.6000}
.nodeset v(xdut.xcore.xota_tail)={1.3095+0.0017*(vdd-2.2)+sqrt(iload/20m)*(0.1485-0.0012*(vdd-2.2))}
.nodeset v(xdut.xcore.xa)={0.7203+0.0021*(vdd-2.2)+sqrt(iload/20m)*(-0.0015+0.0001*(vdd-2.2))}
.nodeset v(xdut.vfb)={0.6003+sqrt(iload/20m)*(-0.0035-0.0000*(vdd-2.2))}
.nodeset v(xdut.xcore.xb)={0.7203+0.0021*(vdd-2.2)+sqrt(iload/20m)*(-0.0016+0.0001*(vdd-2.2))}
.nodeset v(xdut.xcore.xota_d5)={1.2389+0.9976*(vdd-2.2)+sqrt(iload/20m)*(-0.1311+0.0020*(vdd-2.2))}
.nodeset v(xdut.xcore.xota_b1)={1.7126-0.0058*(vdd-2.2)+sqrt(iload/20m)*(0.0796-0.0028*(vdd-2.2))}
.nodeset v(xdut.gate)={1.5463+1.0034*(vdd-2.2)+sqrt(iload/20m)*(-0.4624+0.0014*(vdd-2.2))}
.nodeset v(xdut.xcore.xota_b2)={1.7089-0.0051*(vdd-2.2)+sqrt(iload/20m)*(0.0838-0.0038*(vdd-2.2))}
.nodeset v(xdut.xcore.xota_t1)={1.8895+0.0040*(vdd-2.2)+sqrt(iload/20m)*(0.0791-0.0026*(vdd-2.2))}
.nodeset v(xdut.xcore.xota_t2)={1.8858+0.0048*(vdd-2.2)+sqrt(iload/20m)*(0.0833-0.0035*(vdd-2.2))}
.nodeset v(xdut.xcore.xota_nad)={0.6017+sqrt(iload/20m)*(0.4391-0.0002*(vdd-2.2))}
.nodeset v(xdut.xcore.xcomp_ncc)={0.7203+0.0021*(vdd-2.2)+sqrt(iload/20m)*(-0.0016+0.0001*(vdd-2.2))}
.nodeset v(xdut.xcore.xcomp_gt)={0.7203+0.0021*(vdd-2.2)+sqrt(iload/20m)*(-0.0016+0.0001*(vdd-2.2))}
.nodeset v(xdut.xcore.xslew_a)={1.4539+0.9986*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xcore.xslew_c)={0.7084+0.0024*(vdd-2.2)}
.nodeset v(xdut.xcore.xslew_xdrv_b)={0.0901+0.0053*(vdd-2.2)+sqrt(iload/20m)*(-0.0864-0.0058*(vdd-2.2))}
.nodeset v(xdut.xcore.xslew_xdrv_dm)={0.1617+0.0061*(vdd-2.2)}
.nodeset v(xdut.xcore.xslew_xdrv_d)={2.1838+1.0015*(vdd-2.2)+sqrt(iload/20m)*(-0.0093-0.0004*(vdd-2.2))}
.nodeset v(xdut.xcore.xslew_xdrv_hb)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xcore.xslew_xdrv_hd)={0.0000}
.nodeset v(xdut.xcore.xslew_xdrv_enan)={0.0000}
.nodeset v(xdut.xcore.xslew_xdrv_q)={2.2000+0.9809*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0017*(vdd-2.2))}
.nodeset v(xdut.xcore.xslew_xdrv_qn)={0.0000}
.nodeset v(xdut.xcore.xslew_xdrv_ens)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xcore.xslew_xdrv_ensn)={0.0000}
