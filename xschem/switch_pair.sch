v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 0 60 0 {lab=vsub}
C {sky130_fd_pr/${device}.sym} 0 0 0 0 {name=Mswitch_p
W=${w}
L=${l}
nf=${fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${device}
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=p1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 30 0 1 {name=p3 sig_type=std_logic lab=com}
C {lab_pin.sym} 60 0 0 1 {name=p4 sig_type=std_logic lab=vsub}
N 220 0 260 0 {lab=vsub}
C {sky130_fd_pr/${device}.sym} 200 0 0 0 {name=Mswitch_n
W=${w}
L=${l}
nf=${fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${device}
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=p5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=p6 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 30 0 1 {name=p7 sig_type=std_logic lab=com}
C {lab_pin.sym} 260 0 0 1 {name=p8 sig_type=std_logic lab=vsub}
N 420 0 460 0 {lab=vsub}
C {sky130_fd_pr/${device}.sym} 400 0 0 0 {name=Mdummy_p
W=${dummy_w}
L=${l}
nf=${dummy_fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${device}
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=p9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 0 0 0 {name=p10 sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 30 0 1 {name=p11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 460 0 0 1 {name=p12 sig_type=std_logic lab=vsub}
N 620 0 660 0 {lab=vsub}
C {sky130_fd_pr/${device}.sym} 600 0 0 0 {name=Mdummy_n
W=${dummy_w}
L=${l}
nf=${dummy_fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${device}
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=p13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=p14 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 30 0 1 {name=p15 sig_type=std_logic lab=outn}
C {lab_pin.sym} 660 0 0 1 {name=p16 sig_type=std_logic lab=vsub}
C {iopin.sym} -160 -80 0 0 {name=p17 lab=outp}
C {iopin.sym} -160 -50 0 0 {name=p18 lab=outn}
C {ipin.sym} -160 -20 0 0 {name=p19 lab=q}
C {ipin.sym} -160 10 0 0 {name=p20 lab=qb}
C {iopin.sym} -160 40 0 0 {name=p21 lab=com}
C {iopin.sym} -160 70 0 0 {name=p22 lab=vsub}
