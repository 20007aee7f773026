* ---------------------------------------------------------------------------
* op_guess_reg.inc   operating-point guesses, generated
* ---------------------------------------------------------------------------
* Written by scripts/opguess.py from power-up transients at slow_cold, with
* the inner nodes of the drawn ldo_core named as in its flat extraction; do not
* edit. Each guess is bilinear in vdd and sqrt(iload / 20 mA), so a bench
* sets the parameter iload and changes it with alterparam and reset. The
* nodes of REFIT in scripts/opguess.py take the mean of slow_cold and
* fast_hot (--refit).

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
.nodeset v(xdut.xbias.net_54_2_51_81)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_52_7_17_38)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_33_2_71_81)={0.0609+0.0004*(vdd-2.2)}
.nodeset v(xdut.xbias.net_30_2_17_38)={0.0883+0.0011*(vdd-2.2)}
.nodeset v(xdut.xbias.net_6_2_71_81)={0.0651+0.0014*(vdd-2.2)}
.nodeset v(xdut.xbias.net_16_7_17_38)={0.0434+0.0009*(vdd-2.2)}
.nodeset v(xdut.xbias.net_48_2_51_81)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_49_7_17_38)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_13_7_71_81)={0.0640+0.0011*(vdd-2.2)}
.nodeset v(xdut.xbias.net_9_2_17_38)={0.0768+0.0014*(vdd-2.2)}
.nodeset v(xdut.xbias.net_57_2_51_81)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_12_2_71_81)={0.1705+0.0031*(vdd-2.2)}
.nodeset v(xdut.xbias.net_21_2_17_38)={0.1431+0.0025*(vdd-2.2)}
.nodeset v(xdut.xbias.net_31_7_71_81)={0.0128+0.0002*(vdd-2.2)}
.nodeset v(xdut.xbias.net_1_7_71_81)={0.2801+0.0059*(vdd-2.2)}
.nodeset v(xdut.xbias.net_4_7_17_38)={0.2527+0.0052*(vdd-2.2)}
.nodeset v(xdut.xbias.net_45_2_51_81)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_18_2_17_38)={0.0512+0.0009*(vdd-2.2)}
.nodeset v(xdut.xbias.net_24_2_71_81)={0.0217+0.0005*(vdd-2.2)}
.nodeset v(xdut.xbias.net_19_7_71_81)={0.0021-0.0003*(vdd-2.2)}
.nodeset v(xdut.xbias.net_22_7_71_81)={0.0384+0.0007*(vdd-2.2)}
.nodeset v(xdut.xbias.net_36_2_17_38)={0.0335-0.0003*(vdd-2.2)}
.nodeset v(xdut.xbias.net_51_2_51_81)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_28_7_71_81)={0.1157+0.0018*(vdd-2.2)}
.nodeset v(xdut.xbias.net_46_7_17_38)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_15_2_17_38)={0.0041-0.0007*(vdd-2.2)}
.nodeset v(xdut.xbias.net_7_7_71_81)={0.2253+0.0045*(vdd-2.2)}
.nodeset v(xdut.xbias.net_10_7_17_38)={0.1979+0.0038*(vdd-2.2)}
.nodeset v(xdut.xbias.net_27_2_17_38)={0.0256+0.0005*(vdd-2.2)}
.nodeset v(xdut.xbias.net_55_7_17_38)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_3_2_71_81)={0.0896+0.0016*(vdd-2.2)}
.nodeset v(xdut.xbias.net_58_7_17_81)={0.0310+0.0141*(vdd-2.2)+sqrt(iload/20m)*(-0.0001+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_60_2_17_81)={0.0084+0.0038*(vdd-2.2)}
.nodeset v(xdut.xbias.net_0_2_17_81)={0.0002}
.nodeset v(xdut.xbias.net_10_7_17_81)={0.0019}
.nodeset v(xdut.xbias.net_12_2_17_81)={0.0017}
.nodeset v(xdut.xbias.net_13_7_17_81)={0.0007}
.nodeset v(xdut.xbias.net_15_2_17_81)={0.0002}
.nodeset v(xdut.xbias.net_16_7_17_81)={0.0005}
.nodeset v(xdut.xbias.net_18_2_17_81)={0.0005}
.nodeset v(xdut.xbias.net_19_7_17_81)={0.0002}
.nodeset v(xdut.xbias.net_1_7_17_81)={0.0022}
.nodeset v(xdut.xbias.net_21_2_17_81)={0.0012}
.nodeset v(xdut.xbias.net_22_7_17_81)={0.0005}
.nodeset v(xdut.xbias.net_24_2_17_81)={0.0004}
.nodeset v(xdut.xbias.net_25_7_17_81)={0.0002}
.nodeset v(xdut.xbias.net_27_2_17_81)={0.0004}
.nodeset v(xdut.xbias.net_28_7_17_81)={0.0011}
.nodeset v(xdut.xbias.net_30_2_17_81)={0.0009}
.nodeset v(xdut.xbias.net_31_7_17_81)={0.0003}
.nodeset v(xdut.xbias.net_33_2_17_81)={0.0006}
.nodeset v(xdut.xbias.net_34_7_17_81)={0.0002}
.nodeset v(xdut.xbias.net_36_2_17_81)={0.0004}
.nodeset v(xdut.xbias.net_37_7_17_81)={0.0001}
.nodeset v(xdut.xbias.net_39_2_17_81)={0.0003}
.nodeset v(xdut.xbias.net_3_2_17_81)={0.0011}
.nodeset v(xdut.xbias.net_40_7_17_81)={0.0013+0.0006*(vdd-2.2)}
.nodeset v(xdut.xbias.net_43_7_17_81)={0.0027+0.0012*(vdd-2.2)}
.nodeset v(xdut.xbias.net_45_2_17_81)={0.0293+0.0133*(vdd-2.2)+sqrt(iload/20m)*(-0.0001-0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_46_7_17_81)={0.0324+0.0147*(vdd-2.2)+sqrt(iload/20m)*(-0.0001-0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_48_2_17_81)={0.0327+0.0149*(vdd-2.2)+sqrt(iload/20m)*(-0.0001+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_49_7_17_81)={0.0327+0.0149*(vdd-2.2)+sqrt(iload/20m)*(-0.0001+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_4_7_17_81)={0.0023}
.nodeset v(xdut.xbias.net_51_2_17_81)={0.0327+0.0149*(vdd-2.2)+sqrt(iload/20m)*(-0.0001+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_52_7_17_81)={0.0327+0.0149*(vdd-2.2)+sqrt(iload/20m)*(-0.0001+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_54_2_17_81)={0.0327+0.0149*(vdd-2.2)+sqrt(iload/20m)*(-0.0001+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_55_7_17_81)={0.0327+0.0149*(vdd-2.2)+sqrt(iload/20m)*(-0.0001+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_57_2_17_81)={0.0326+0.0148*(vdd-2.2)+sqrt(iload/20m)*(-0.0001+0.0000*(vdd-2.2))}
.nodeset v(xdut.xbias.net_6_2_17_81)={0.0011}
.nodeset v(xdut.xbias.net_7_7_17_81)={0.0021}
.nodeset v(xdut.xbias.net_9_2_17_81)={0.0010}
.nodeset v(xdut.xsoft.net_8_7_5_18)={0.0091}
.nodeset v(xdut.xpass.net_220_76_24_45)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_219_16_2_77)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.clamp)={2.2141+1.0259*(vdd-2.2)+sqrt(iload/20m)*(-0.0449+0.0196*(vdd-2.2))}
.nodeset v(xdut.xpass.hold)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_217_56_24_45)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_215_96_2_77)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_223_96_24_45)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_222_36_2_77)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_214_36_24_45)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.enan)={0.0000}
.nodeset v(xdut.xpass.net_211_16_24_45)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_212_76_2_77)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_230_36_24_45)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_228_76_2_77)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_209_56_2_77)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_227_16_24_45)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_225_56_2_77)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_231_96_2_77)={2.2000+1.0000*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_209_56_3_2)={0.0591+0.0187*(vdd-2.2)+sqrt(iload/20m)*(-0.0003-0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_211_16_3_2)={0.0482+0.0177*(vdd-2.2)+sqrt(iload/20m)*(-0.0002-0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_212_76_3_2)={0.0442+0.0177*(vdd-2.2)+sqrt(iload/20m)*(-0.0002-0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_214_36_3_2)={0.0422+0.0177*(vdd-2.2)+sqrt(iload/20m)*(-0.0002-0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_215_96_3_2)={0.0394+0.0178*(vdd-2.2)+sqrt(iload/20m)*(-0.0002-0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_217_56_3_2)={0.0392+0.0178*(vdd-2.2)+sqrt(iload/20m)*(-0.0002+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_219_16_3_2)={0.0391+0.0178*(vdd-2.2)+sqrt(iload/20m)*(-0.0002-0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_220_76_3_2)={0.0391+0.0178*(vdd-2.2)+sqrt(iload/20m)*(-0.0002-0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_222_36_3_2)={0.0392+0.0178*(vdd-2.2)+sqrt(iload/20m)*(-0.0002-0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_223_96_3_2)={0.0393+0.0178*(vdd-2.2)+sqrt(iload/20m)*(-0.0002+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_225_56_3_2)={0.0406+0.0185*(vdd-2.2)+sqrt(iload/20m)*(-0.0002+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_227_16_3_2)={0.0422+0.0192*(vdd-2.2)+sqrt(iload/20m)*(-0.0002+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_228_76_3_2)={0.0554+0.0252*(vdd-2.2)+sqrt(iload/20m)*(-0.0003+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_230_36_3_2)={0.0599+0.0272*(vdd-2.2)+sqrt(iload/20m)*(-0.0003+0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_231_96_3_2)={0.0647+0.0294*(vdd-2.2)+sqrt(iload/20m)*(-0.0003-0.0000*(vdd-2.2))}
.nodeset v(xdut.xpass.net_233_56_3_2)={0.0774+0.0352*(vdd-2.2)+sqrt(iload/20m)*(-0.0004-0.0000*(vdd-2.2))}
.nodeset v(xdut.xdiv.net_15_2_3_08)={0.7503+sqrt(iload/20m)*(-0.0044-0.0000*(vdd-2.2))}
.nodeset v(xdut.xdiv.net_3_2_3_08)={1.0505+sqrt(iload/20m)*(-0.0061-0.0000*(vdd-2.2))}
.nodeset v(xdut.xdiv.net_6_2_3_08)={0.4502+sqrt(iload/20m)*(-0.0026-0.0000*(vdd-2.2))}
.nodeset v(xdut.xdiv.net_12_2_32_11)={0.9004+sqrt(iload/20m)*(-0.0053-0.0000*(vdd-2.2))}
.nodeset v(xdut.xdiv.net_9_2_32_11)={0.3001+sqrt(iload/20m)*(-0.0018-0.0000*(vdd-2.2))}
.nodeset v(xdut.xdiv.net_18_2_3_08)={0.1501+sqrt(iload/20m)*(-0.0009-0.0000*(vdd-2.2))}
.nodeset v(xdut.xdiv.net_12_2_3_51)={0.0267+sqrt(iload/20m)*(-0.0002-0.0000*(vdd-2.2))}
.nodeset v(xdut.xdiv.net_15_2_3_51)={0.0224+sqrt(iload/20m)*(-0.0001-0.0000*(vdd-2.2))}
.nodeset v(xdut.xdiv.net_24_2_3_51)={0.0164}
.nodeset v(xdut.xdiv.net_6_2_3_51)={0.0191+sqrt(iload/20m)*(-0.0001-0.0000*(vdd-2.2))}
.nodeset v(xdut.xdiv.net_3_2_3_51)={0.0300+sqrt(iload/20m)*(-0.0002-0.0000*(vdd-2.2))}
.nodeset v(xdut.xdiv.net_0_2_3_51)={0.0009}
.nodeset v(xdut.xdiv.net_18_2_3_51)={0.0102}
.nodeset v(xdut.xdiv.net_21_2_3_51)={0.0069}
.nodeset v(xdut.xdiv.net_27_2_3_51)={0.0005}
.nodeset v(xdut.xdiv.net_9_2_3_51)={0.0157}
.nodeset v(xdut.xcore.xslew_xdrv_cs)={0.6350+0.8377*(vdd-2.2)+sqrt(iload/20m)*(-0.0427-0.0051*(vdd-2.2))}
.nodeset v(xdut.xcore.xslew_xdrv_g0)={1.5525+0.9989*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xcore.xslew_xdrv_lo)={2.2000+1.0001*(vdd-2.2)+sqrt(iload/20m)*(-0.0100+0.0000*(vdd-2.2))}
.nodeset v(xdut.xcore.xslew_xdrv_fo)={0.0000}
.nodeset v(xdut.xcore.xslew_xdrv_ln2)={0.0721+0.0015*(vdd-2.2)+sqrt(iload/20m)*(-0.0068-0.0001*(vdd-2.2))}
.nodeset v(xdut.xcore.xslew_xdrv_ln1)={0.8594+0.0056*(vdd-2.2)+sqrt(iload/20m)*(0.0031+0.0000*(vdd-2.2))}
.nodeset v(xdut.xcore.xslew_xdrv_lc)={1.6423+0.2653*(vdd-2.2)+sqrt(iload/20m)*(-0.0044+0.0002*(vdd-2.2))}
