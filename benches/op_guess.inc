* ---------------------------------------------------------------------------
* op_guess.inc   operating-point guesses, generated
* ---------------------------------------------------------------------------
* Written by scripts/opguess.py from power-up transients at slow_cold, with
* the inner nodes of the drawn ldo_core named as in its flat extraction; do not
* edit. Each guess is bilinear in vdd and sqrt(iload / 20 mA), so a bench
* sets the parameter iload and changes it with alterparam and reset.

.nodeset v(xdut.xreg.xbias.vgn)={0.7793+0.0019*(vdd-2.2)}
.nodeset v(xdut.xreg.xbias.vgp)={1.2935+0.9981*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xbias.nr)={0.0868+0.0018*(vdd-2.2)}
.nodeset v(xdut.xreg.xbias.sc)={1.1525+0.2698*(vdd-2.2)+sqrt(iload/20m)*(-0.0029+0.0003*(vdd-2.2))}
.nodeset v(xdut.xreg.xbias.sl)={0.0060+0.0115*(vdd-2.2)}
.nodeset v(xdut.xreg.xbias.enn)={0.0000}
.nodeset v(xdut.xreg.xbias.sk)={0.0000}
.nodeset v(xdut.xreg.xbias.xsk_m1)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xbias.xsk_m2)={2.2764+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0099-0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xbias.enpd)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xbias.rdyp)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xbias.enp)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xbias.rdy)={2.1454+0.9999*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xbias.nb)={0.1024+0.0018*(vdd-2.2)}
.nodeset v(xdut.xreg.vbp)={1.2280+0.9945*(vdd-2.2)+sqrt(iload/20m)*(-0.0099+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xbias.qn)={0.0572+0.0006*(vdd-2.2)}
.nodeset v(xdut.xreg.vbn)={0.9237+0.0032*(vdd-2.2)}
.nodeset v(xdut.xreg.xbias.x)={0.3083+0.0066*(vdd-2.2)}
.nodeset v(xdut.xreg.xbias.rl11)={0.0062-0.0010*(vdd-2.2)}
.nodeset v(xdut.xreg.xbias.ok)={2.1969+1.0007*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xbias.ns)={2.1986+1.0002*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xbias.runn)={0.0000}
.nodeset v(xdut.xreg.xbias.w)={1.3839+0.9973*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xbias.low)={0.3129+0.0037*(vdd-2.2)+sqrt(iload/20m)*(0.0001-0.0002*(vdd-2.2))}
.nodeset v(xdut.xreg.xbias.rdyn)={0.0000}
.nodeset v(xdut.xreg.xbias.vbnok)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xbias.xrun_m1)={0.0000}
.nodeset v(xdut.xreg.xbias.gon)={0.0000}
.nodeset v(xdut.xreg.xbias.xgo_m1)={0.0000}
.nodeset v(xdut.xreg.xbias.xgo_m2)={0.0000}
.nodeset v(xdut.xreg.xbias.xgo_m3)={0.0000}
.nodeset v(xdut.xreg.xbias.dc)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xbias.dly)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xbias.dlyn)={0.0000}
.nodeset v(xdut.xreg.ena)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.enb)={0.0000}
.nodeset v(xdut.xreg.reff)={0.6000}
.nodeset v(xdut.xreg.xcore.xota_tail)={1.3095+0.0017*(vdd-2.2)+sqrt(iload/20m)*(0.1485-0.0012*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xa)={0.7203+0.0021*(vdd-2.2)+sqrt(iload/20m)*(-0.0015+0.0001*(vdd-2.2))}
.nodeset v(xdut.xreg.vfb)={0.6003+sqrt(iload/20m)*(-0.0035-0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xb)={0.7203+0.0021*(vdd-2.2)+sqrt(iload/20m)*(-0.0016+0.0001*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xota_d5)={1.2389+0.9976*(vdd-2.2)+sqrt(iload/20m)*(-0.1311+0.0020*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xota_b1)={1.7126-0.0058*(vdd-2.2)+sqrt(iload/20m)*(0.0796-0.0028*(vdd-2.2))}
.nodeset v(xdut.xreg.gate)={1.5463+1.0034*(vdd-2.2)+sqrt(iload/20m)*(-0.4624+0.0014*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xota_b2)={1.7089-0.0051*(vdd-2.2)+sqrt(iload/20m)*(0.0838-0.0038*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xota_t1)={1.8895+0.0040*(vdd-2.2)+sqrt(iload/20m)*(0.0791-0.0026*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xota_t2)={1.8858+0.0048*(vdd-2.2)+sqrt(iload/20m)*(0.0833-0.0035*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xota_nad)={0.6017+sqrt(iload/20m)*(0.4391-0.0002*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xcomp_ncc)={0.7203+0.0021*(vdd-2.2)+sqrt(iload/20m)*(-0.0016+0.0001*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xcomp_gt)={0.7203+0.0021*(vdd-2.2)+sqrt(iload/20m)*(-0.0016+0.0001*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xslew_a)={1.4221+0.9984*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xslew_c)={0.7084+0.0024*(vdd-2.2)}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_b)={0.1082+0.0063*(vdd-2.2)+sqrt(iload/20m)*(-0.1007-0.0073*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_k)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_kl)={0.0000}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_fs)={0.0000}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_dm)={0.1617+0.0061*(vdd-2.2)}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_d)={2.1838+1.0015*(vdd-2.2)+sqrt(iload/20m)*(-0.0093-0.0004*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_um)={2.2000+1.0516*(vdd-2.2)+sqrt(iload/20m)*(-0.0100-0.0516*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_ux)={1.5272+1.3621*(vdd-2.2)+sqrt(iload/20m)*(-0.1950-0.3639*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_cs)={0.6350+0.8377*(vdd-2.2)+sqrt(iload/20m)*(-0.0427-0.0051*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_g0)={1.5527+0.9989*(vdd-2.2)+sqrt(iload/20m)*(-0.0100-0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_hb)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_hd)={0.0000}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_enan)={0.0000}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_q)={2.2000+0.9809*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0017*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_qn)={0.0000}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_ens)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xcore.xslew_xdrv_ensn)={0.0000}
.nodeset v(xdut.xreg.xpass.hold)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xpass.clamp)={2.3007+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xreg.xpass.enan)={0.0000}
