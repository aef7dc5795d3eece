** PMOS current_cell with its body pin named vsub, w 0.84 l 0.35 fingers 2, cascode 0.42 / 0.35 / 1
.subckt current_cell_p_w0p84_l0p35_f2_cplvt_wc0p42_lc0p35_fc1_wrap d cg g s vsub
*.PININFO d:B cg:I g:I s:B vsub:B
x1 d cg g s vsub current_cell_p_w0p84_l0p35_f2_cplvt_wc0p42_lc0p35_fc1
.ends

.subckt current_cell_p_w0p84_l0p35_f2_cplvt_wc0p42_lc0p35_fc1 d cg g s vsub
*.PININFO d:B cg:I g:I s:B vsub:B
XMsource m g s vsub sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=2 m=1
XMcascode d cg m vsub sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
.ends
