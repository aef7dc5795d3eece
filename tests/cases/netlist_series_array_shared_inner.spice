* Small series unit array with the second segment of d0 on the inner net of the first
.subckt unit_array_lvt_w0p84_l0p5_f1_g2_0110_s2_wrap d0 d1 g s vsub
x1 d0 d1 g s vsub unit_array_lvt_w0p84_l0p5_f1_g2_0110_s2
.ends
.subckt unit_array_lvt_w0p84_l0p5_f1_g2_0110_s2 d0 d1 g s vsub
XMd0_1_top d0 g mid0_1 vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.84 nf=1 m=1
XMd0_1_bottom mid0_1 g s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.84 nf=1 m=1
XMd1_1_top d1 g mid1_1 vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.84 nf=1 m=1
XMd1_1_bottom mid1_1 g s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.84 nf=1 m=1
XMd1_2_top d1 g mid1_2 vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.84 nf=1 m=1
XMd1_2_bottom mid1_2 g s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.84 nf=1 m=1
XMd0_2_top d0 g mid0_1 vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.84 nf=1 m=1
XMd0_2_bottom mid0_1 g s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.84 nf=1 m=1
XMdummy_1 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.68 nf=2 m=1
XMdummy_2 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.68 nf=2 m=1
XMdummy_3 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.68 nf=2 m=1
XMdummy_4 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.68 nf=2 m=1
XMdummy_5 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.68 nf=2 m=1
XMdummy_6 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.68 nf=2 m=1
XMdummy_7 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.68 nf=2 m=1
XMdummy_8 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.68 nf=2 m=1
XMdummy_9 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.68 nf=2 m=1
XMdummy_10 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.68 nf=2 m=1
XMdummy_11 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.68 nf=2 m=1
XMdummy_12 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.68 nf=2 m=1
XMdummy_13 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.68 nf=2 m=1
XMdummy_14 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.68 nf=2 m=1
.ends
