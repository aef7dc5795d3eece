** PMOS current_cell with an NMOS source device, w 0.84 l 0.35 fingers 2, cascode 0.42 / 0.35 / 1
.subckt current_cell_p_w0p84_l0p35_f2_cplvt_wc0p42_lc0p35_fc1_wrap d cg g s vwell
*.PININFO d:B cg:I g:I s:B vwell:B
x1 d cg g s vwell current_cell_p_w0p84_l0p35_f2_cplvt_wc0p42_lc0p35_fc1
.ends

.subckt current_cell_p_w0p84_l0p35_f2_cplvt_wc0p42_lc0p35_fc1 d cg g s vwell
*.PININFO d:B cg:I g:I s:B vwell:B
XMsource m g s vwell sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMcascode d cg m vwell sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
.ends
