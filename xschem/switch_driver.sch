v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/${inverter_n_device}.sym} 0 150 0 0 {name=Minverter_n
W=${inverter_n_w}
L=${inverter_n_l}
nf=${inverter_n_fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${inverter_n_device}
spiceprefix=X
}
C {lab_pin.sym} 20 120 0 1 {name=l1 sig_type=std_logic lab=tn}
C {lab_pin.sym} -20 150 0 0 {name=l2 sig_type=std_logic lab=t}
C {lab_pin.sym} 20 180 0 1 {name=l3 sig_type=std_logic lab=dvss}
C {lab_pin.sym} 20 150 0 1 {name=l4 sig_type=std_logic lab=dvss}
C {sky130_fd_pr/${inverter_p_device}.sym} 0 0 0 0 {name=Minverter_p
W=${inverter_p_w}
L=${inverter_p_l}
nf=${inverter_p_fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${inverter_p_device}
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=t}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=dvdd}
C {sky130_fd_pr/${pass_n_device}.sym} 200 150 0 0 {name=Mpass_n
W=${pass_n_w}
L=${pass_n_l}
nf=${pass_n_fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${pass_n_device}
spiceprefix=X
}
C {lab_pin.sym} 220 120 0 1 {name=l9 sig_type=std_logic lab=tp}
C {lab_pin.sym} 180 150 0 0 {name=l10 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 220 180 0 1 {name=l11 sig_type=std_logic lab=t}
C {lab_pin.sym} 220 150 0 1 {name=l12 sig_type=std_logic lab=dvss}
C {sky130_fd_pr/${pass_p_device}.sym} 200 0 0 0 {name=Mpass_p
W=${pass_p_w}
L=${pass_p_l}
nf=${pass_p_fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${pass_p_device}
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l13 sig_type=std_logic lab=t}
C {lab_pin.sym} 180 0 0 0 {name=l14 sig_type=std_logic lab=dvss}
C {lab_pin.sym} 220 30 0 1 {name=l15 sig_type=std_logic lab=tp}
C {lab_pin.sym} 220 0 0 1 {name=l16 sig_type=std_logic lab=dvdd}
C {sky130_fd_pr/${output_n_device}.sym} 400 150 0 0 {name=Mq_n
W=${output_n_w}
L=${output_n_l}
nf=${output_n_fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${output_n_device}
spiceprefix=X
}
C {lab_pin.sym} 420 120 0 1 {name=l17 sig_type=std_logic lab=q}
C {lab_pin.sym} 380 150 0 0 {name=l18 sig_type=std_logic lab=tn}
C {lab_pin.sym} 420 180 0 1 {name=l19 sig_type=std_logic lab=dvss}
C {lab_pin.sym} 420 150 0 1 {name=l20 sig_type=std_logic lab=dvss}
C {sky130_fd_pr/${output_p_device}.sym} 400 0 0 0 {name=Mq_p
W=${output_p_w}
L=${output_p_l}
nf=${output_p_fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${output_p_device}
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l21 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=tn}
C {lab_pin.sym} 420 30 0 1 {name=l23 sig_type=std_logic lab=q}
C {lab_pin.sym} 420 0 0 1 {name=l24 sig_type=std_logic lab=dvdd}
C {sky130_fd_pr/${output_n_device}.sym} 600 150 0 0 {name=Mqb_n
W=${output_n_w}
L=${output_n_l}
nf=${output_n_fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${output_n_device}
spiceprefix=X
}
C {lab_pin.sym} 620 120 0 1 {name=l25 sig_type=std_logic lab=qb}
C {lab_pin.sym} 580 150 0 0 {name=l26 sig_type=std_logic lab=tp}
C {lab_pin.sym} 620 180 0 1 {name=l27 sig_type=std_logic lab=dvss}
C {lab_pin.sym} 620 150 0 1 {name=l28 sig_type=std_logic lab=dvss}
C {sky130_fd_pr/${output_p_device}.sym} 600 0 0 0 {name=Mqb_p
W=${output_p_w}
L=${output_p_l}
nf=${output_p_fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${output_p_device}
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l29 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 580 0 0 0 {name=l30 sig_type=std_logic lab=tp}
C {lab_pin.sym} 620 30 0 1 {name=l31 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 0 0 1 {name=l32 sig_type=std_logic lab=dvdd}
C {ipin.sym} -40 -80 0 0 {name=p33 lab=t}
C {opin.sym} -40 -50 0 0 {name=p34 lab=q}
C {opin.sym} -40 -20 0 0 {name=p35 lab=qb}
C {iopin.sym} -40 10 0 0 {name=p36 lab=dvdd}
C {iopin.sym} -40 40 0 0 {name=p37 lab=dvss}
