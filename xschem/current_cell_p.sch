v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -30 220 0 {lab=m}
N 220 0 220 30 {lab=m}
N 220 -60 280 -60 {lab=vwell}
N 220 60 280 60 {lab=vwell}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -60 0 0 {name=Msource
W=${w}
L=${l}
nf=${fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/${cascode_device}.sym} 200 60 0 0 {name=Mcascode
W=${cascode_w}
L=${cascode_l}
nf=${cascode_fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${cascode_device}
spiceprefix=X
}
C {lab_pin.sym} 220 -90 0 1 {name=p1 sig_type=std_logic lab=s}
C {lab_pin.sym} 180 -60 0 0 {name=p2 sig_type=std_logic lab=g}
C {lab_pin.sym} 180 60 0 0 {name=p3 sig_type=std_logic lab=cg}
C {lab_pin.sym} 220 90 0 1 {name=p4 sig_type=std_logic lab=d}
C {lab_pin.sym} 220 0 0 1 {name=p12 sig_type=std_logic lab=m}
C {lab_pin.sym} 280 -60 0 1 {name=p5 sig_type=std_logic lab=vwell}
C {lab_pin.sym} 280 60 0 1 {name=p6 sig_type=std_logic lab=vwell}
C {iopin.sym} -40 -80 0 0 {name=p7 lab=d}
C {ipin.sym} -40 -50 0 0 {name=p8 lab=cg}
C {ipin.sym} -40 -20 0 0 {name=p9 lab=g}
C {iopin.sym} -40 10 0 0 {name=p10 lab=s}
C {iopin.sym} -40 40 0 0 {name=p11 lab=vwell}
