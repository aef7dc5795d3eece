** a netlist overwritten with junk
.subckt current_cell_n_w0p84_l0p35_f2_clvt_wc0p42_lc0p35_fc1_wrap d cg g s vsub
x1 d cg g s vsub current_cell_n_w0p84_l0p35_f2_clvt_wc0p42_lc0p35_fc1
þÿ garbage
W=0.84 L=0.35 nf=2
