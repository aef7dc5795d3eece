* Small unit array with its last dummy left out
.subckt unit_array_lvt_w0p84_l0p35_f2_g2_0110_wrap d0 d1 g s vsub
x1 d0 d1 g s vsub unit_array_lvt_w0p84_l0p35_f2_g2_0110
.ends
.subckt unit_array_lvt_w0p84_l0p35_f2_g2_0110 d0 d1 g s vsub
XMd0_1 d0 g s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMd1_1 d1 g s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMd1_2 d1 g s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMd0_2 d0 g s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMdummy_1 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMdummy_2 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMdummy_3 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMdummy_4 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMdummy_5 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMdummy_6 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMdummy_7 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMdummy_8 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMdummy_9 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMdummy_10 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMdummy_11 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMdummy_12 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMdummy_13 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
.ends
