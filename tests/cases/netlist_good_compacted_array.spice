** compacted array as exported
.subckt unit_array_lvt_w4p0_l1p0_f1_g2_0110_dw0p42_dl0p35_over_wrap d0 d1 g s vsub
*.PININFO d0:B d1:B g:I s:B vsub:B
x1 d0 d1 g s vsub unit_array_lvt_w4p0_l1p0_f1_g2_0110_dw0p42_dl0p35_over
.ends

* expanding   symbol:  /work/main/build/sch/unit_array_lvt_w4p0_l1p0_f1_g2_0110_dw0p42_dl0p35_over.sym # of pins=5
.subckt unit_array_lvt_w4p0_l1p0_f1_g2_0110_dw0p42_dl0p35_over d0 d1 g s vsub
*.PININFO d0:B d1:B g:I s:B vsub:B
XMd0_1 d0 g s vsub sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 m=1
XMd1_1 d1 g s vsub sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 m=1
XMd1_2 d1 g s vsub sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 m=1
XMd0_2 d0 g s vsub sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 m=1
XMdummy_1 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMdummy_2 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 m=1
XMdummy_3 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 m=1
XMdummy_4 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 m=1
XMdummy_5 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 m=1
XMdummy_6 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMdummy_7 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 m=1
XMdummy_8 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 m=1
XMdummy_9 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XMdummy_10 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 m=1
XMdummy_11 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 m=1
XMdummy_12 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 m=1
XMdummy_13 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 nf=1 m=1
XMdummy_14 s s s vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
.ends

