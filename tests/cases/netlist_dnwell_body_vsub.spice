** switch_pair w 0.84 l 0.35 fingers 2 in a deep n-well, body wrongly on vsub
.subckt switch_pair_lvt_w0p84_l0p35_f2_dnwell_wrap outp outn q qb com avss avdd vsub
x1 outp outn q qb com vsub switch_pair_lvt_w0p84_l0p35_f2
.ends

.subckt switch_pair_lvt_w0p84_l0p35_f2 outp outn q qb com vsub
XMswitch_p outp q com vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMswitch_n outn qb com vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMdummy_p outp qb outp vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMdummy_n outn q outn vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
.ends
