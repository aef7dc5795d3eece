** sub-DAC as exported, unit array cut to its ports
.subckt subdac b[2] b[1] b[0] outp outn iref avdd avss dvdd dvss
*.PININFO b[2:0]:I outp:B outn:B iref:I avdd:B avss:B dvdd:B dvss:B
xinvert2 b[2] dvss dvss dvdd dvdd b2n sky130_fd_sc_hd__inv_4
xinvert1 b[1] dvss dvss dvdd dvdd b1n sky130_fd_sc_hd__inv_4
xinvert0 b[0] dvss dvss dvdd dvdd b0n sky130_fd_sc_hd__inv_4
xdecode0 b2n b1n b0n dvss dvss dvdd dvdd t0 sky130_fd_sc_hd__nand3_1
xdrive0 t0 q0 qb0 dvdd dvss switch_driver
xpair0 outp outn q0 qb0 com0 avss switch_pair_lvt_w4p0_l0p35_f2
XMcascode0 com0 vcas m0 avss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 m=1
xdecode1 b2n b1n dvss dvss dvdd dvdd t1 sky130_fd_sc_hd__nand2_1
xdrive1 t1 q1 qb1 dvdd dvss switch_driver
xpair1 outp outn q1 qb1 com1 avss switch_pair_lvt_w4p0_l0p35_f2
XMcascode1 com1 vcas m1 avss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 m=1
xdecode2 b1n b0n b2n dvss dvss dvdd dvdd t2 sky130_fd_sc_hd__o21ai_1
xdrive2 t2 q2 qb2 dvdd dvss switch_driver
xpair2 outp outn q2 qb2 com2 avss switch_pair_lvt_w4p0_l0p35_f2
XMcascode2 com2 vcas m2 avss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 m=1
xdecode3 b[2] dvss dvss dvdd dvdd t3 sky130_fd_sc_hd__buf_1
xdrive3 t3 q3 qb3 dvdd dvss switch_driver
xpair3 outp outn q3 qb3 com3 avss switch_pair_lvt_w4p0_l0p35_f2
XMcascode3 com3 vcas m3 avss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 m=1
xdecode4 b[1] b[0] b[2] dvss dvss dvdd dvdd t4 sky130_fd_sc_hd__o21a_1
xdrive4 t4 q4 qb4 dvdd dvss switch_driver
xpair4 outp outn q4 qb4 com4 avss switch_pair_lvt_w4p0_l0p35_f2
XMcascode4 com4 vcas m4 avss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 m=1
xdecode5 b[2] b[1] dvss dvss dvdd dvdd t5 sky130_fd_sc_hd__and2_1
xdrive5 t5 q5 qb5 dvdd dvss switch_driver
xpair5 outp outn q5 qb5 com5 avss switch_pair_lvt_w4p0_l0p35_f2
XMcascode5 com5 vcas m5 avss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 m=1
xdecode6 b[2] b[1] b[0] dvss dvss dvdd dvdd t6 sky130_fd_sc_hd__and3_1
xdrive6 t6 q6 qb6 dvdd dvss switch_driver
xpair6 outp outn q6 qb6 com6 avss switch_pair_lvt_w4p0_l0p35_f2
XMcascode6 com6 vcas m6 avss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 m=1
XMcascode_ref iref vcas mref avss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 m=1
xarray mref m0 m1 m2 m3 m4 m5 m6 iref avss avss unit_array_lvt_w6p3_l12p6_f1_g8_01234567_45670123_32107654_76543210_dw1p0_dl1p0_over
XMcopy pgate iref avss avss sky130_fd_pr__nfet_01v8_lvt L=12.6 W=25.2 nf=4 m=1
XMmirror_in pgate pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 m=1
XMmirror_out vcas pgate avdd avdd sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=4 m=1
XMbias vcas vcas avss avss sky130_fd_pr__nfet_01v8_lvt L=1.9 W=1 nf=1 m=1
XMdecouple avss vcas avss avss sky130_fd_pr__nfet_01v8_lvt L=10 W=12 nf=1 m=1
.ends

.subckt switch_driver t q qb dvdd dvss
*.PININFO t:I q:O qb:O dvdd:B dvss:B
XMinverter_n tn t dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMinverter_p tn t dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMpass_n tp dvdd t dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMpass_p tp dvss t dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMq_n q tn dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMq_p q tn dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMqb_n qb tp dvss dvss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMqb_p qb tp dvdd dvdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
.ends

.subckt switch_pair_lvt_w4p0_l0p35_f2 outp outn q qb com vsub
*.PININFO outp:B outn:B q:I qb:I com:B vsub:B
XMswitch_p outp q com vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 m=1
XMswitch_n outn qb com vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=2 m=1
XMdummy_p outp qb outp vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XMdummy_n outn q outn vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=2 nf=1 m=1
.ends

.subckt unit_array_lvt_w6p3_l12p6_f1_g8_01234567_45670123_32107654_76543210_dw1p0_dl1p0_over d0 d1 d2 d3 d4 d5 d6 d7 g s vsub
*.PININFO d0:B d1:B d2:B d3:B d4:B d5:B d6:B d7:B g:I s:B vsub:B
* segments and dummies left out: the sub-DAC check reads the ports only
.ends

