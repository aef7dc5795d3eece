** shielded route wrapper with its end device left out, metal2, 20 um straight
.subckt shielded_route_m2_w0p3_s0p3_t0p52_e20p0_wrap sig shield vsub
*.PININFO sig:B shield:B vsub:B
XMstart sig sig vsub vsub sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=1 m=1
.ends
