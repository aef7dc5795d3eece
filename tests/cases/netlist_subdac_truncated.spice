** cut short in the middle of slice 4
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
