v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {${cell}.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 200 70 0 1 {name=p1 sig_type=std_logic lab=d}
C {lab_pin.sym} 120 -20 0 0 {name=p2 sig_type=std_logic lab=cg}
C {lab_pin.sym} 120 20 0 0 {name=p3 sig_type=std_logic lab=g}
C {lab_pin.sym} 200 -70 0 1 {name=p4 sig_type=std_logic lab=s}
C {lab_pin.sym} 280 0 0 1 {name=p5 sig_type=std_logic lab=vwell}
C {iopin.sym} -40 -80 0 0 {name=p6 lab=d}
C {ipin.sym} -40 -50 0 0 {name=p7 lab=cg}
C {ipin.sym} -40 -20 0 0 {name=p8 lab=g}
C {iopin.sym} -40 10 0 0 {name=p9 lab=s}
C {iopin.sym} -40 40 0 0 {name=p10 lab=vwell}
