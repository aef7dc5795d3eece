v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {${cell}.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 170 -70 0 1 {name=p1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 230 -70 0 1 {name=p2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 110 -20 0 0 {name=p3 sig_type=std_logic lab=q}
C {lab_pin.sym} 110 20 0 0 {name=p4 sig_type=std_logic lab=qb}
C {lab_pin.sym} 200 70 0 1 {name=p5 sig_type=std_logic lab=com}
C {lab_pin.sym} 290 0 0 1 {name=p6 sig_type=std_logic lab=vsub}
C {iopin.sym} -40 -80 0 0 {name=p7 lab=outp}
C {iopin.sym} -40 -50 0 0 {name=p8 lab=outn}
C {ipin.sym} -40 -20 0 0 {name=p9 lab=q}
C {ipin.sym} -40 10 0 0 {name=p10 lab=qb}
C {iopin.sym} -40 40 0 0 {name=p11 lab=com}
C {iopin.sym} -40 70 0 0 {name=p12 lab=vsub}
