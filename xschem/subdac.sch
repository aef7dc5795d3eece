v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_stdcells/inv_16.sym} 0 -600 0 0 {name=xinvert2 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -600 0 0 {name=l1 sig_type=std_logic lab=b[2]}
C {lab_pin.sym} 40 -600 0 1 {name=l2 sig_type=std_logic lab=b2n}
C {sky130_stdcells/inv_16.sym} 0 -750 0 0 {name=xinvert2b VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -750 0 0 {name=l152 sig_type=std_logic lab=b[2]}
C {lab_pin.sym} 40 -750 0 1 {name=l153 sig_type=std_logic lab=b2n}
C {sky130_stdcells/inv_16.sym} 0 -450 0 0 {name=xinvert1 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -450 0 0 {name=l3 sig_type=std_logic lab=b[1]}
C {lab_pin.sym} 40 -450 0 1 {name=l4 sig_type=std_logic lab=b1n}
C {sky130_stdcells/inv_16.sym} 0 -300 0 0 {name=xinvert0 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -300 0 0 {name=l5 sig_type=std_logic lab=b[0]}
C {lab_pin.sym} 40 -300 0 1 {name=l6 sig_type=std_logic lab=b0n}
C {sky130_stdcells/nand3_4.sym} 0 0 0 0 {name=xdecode0 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 -40 0 0 {name=l7 sig_type=std_logic lab=b2n}
C {lab_pin.sym} -60 0 0 0 {name=l8 sig_type=std_logic lab=b1n}
C {lab_pin.sym} -60 40 0 0 {name=l9 sig_type=std_logic lab=b0n}
C {lab_pin.sym} 60 0 0 1 {name=l10 sig_type=std_logic lab=t0}
C {${driver}.sym} 300 0 0 0 {name=xdrive0}
C {lab_pin.sym} 210 0 0 0 {name=l11 sig_type=std_logic lab=t0}
C {lab_pin.sym} 390 -20 0 1 {name=l12 sig_type=std_logic lab=q0}
C {lab_pin.sym} 390 20 0 1 {name=l13 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 300 -70 0 1 {name=l14 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 300 70 0 1 {name=l15 sig_type=std_logic lab=dvss}
C {sky130_stdcells/nand2_4.sym} 0 200 0 0 {name=xdecode1 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 180 0 0 {name=l26 sig_type=std_logic lab=b2n}
C {lab_pin.sym} -60 220 0 0 {name=l27 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 60 200 0 1 {name=l28 sig_type=std_logic lab=t1}
C {${driver}.sym} 300 200 0 0 {name=xdrive1}
C {lab_pin.sym} 210 200 0 0 {name=l29 sig_type=std_logic lab=t1}
C {lab_pin.sym} 390 180 0 1 {name=l30 sig_type=std_logic lab=q1}
C {lab_pin.sym} 390 220 0 1 {name=l31 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 300 130 0 1 {name=l32 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 300 270 0 1 {name=l33 sig_type=std_logic lab=dvss}
C {sky130_stdcells/nand2_2.sym} -250 400 0 0 {name=xhelper2 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -310 380 0 0 {name=l146 sig_type=std_logic lab=b[1]}
C {lab_pin.sym} -310 420 0 0 {name=l147 sig_type=std_logic lab=b[0]}
C {lab_pin.sym} -190 400 0 1 {name=l148 sig_type=std_logic lab=x2}
C {sky130_stdcells/nand2_4.sym} 0 400 0 0 {name=xdecode2 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 380 0 0 {name=l44 sig_type=std_logic lab=b2n}
C {lab_pin.sym} -60 420 0 0 {name=l45 sig_type=std_logic lab=x2}
C {lab_pin.sym} 60 400 0 1 {name=l47 sig_type=std_logic lab=t2}
C {${driver}.sym} 300 400 0 0 {name=xdrive2}
C {lab_pin.sym} 210 400 0 0 {name=l48 sig_type=std_logic lab=t2}
C {lab_pin.sym} 390 380 0 1 {name=l49 sig_type=std_logic lab=q2}
C {lab_pin.sym} 390 420 0 1 {name=l50 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 300 330 0 1 {name=l51 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 300 470 0 1 {name=l52 sig_type=std_logic lab=dvss}
C {sky130_stdcells/inv_4.sym} 0 600 0 0 {name=xdecode3 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 600 0 0 {name=l63 sig_type=std_logic lab=b[2]}
C {lab_pin.sym} 40 600 0 1 {name=l64 sig_type=std_logic lab=tb3}
C {${driver}.sym} 300 600 0 0 {name=xdrive3}
C {lab_pin.sym} 210 600 0 0 {name=l65 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 390 580 0 1 {name=l66 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 390 620 0 1 {name=l67 sig_type=std_logic lab=q3}
C {lab_pin.sym} 300 530 0 1 {name=l68 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 300 670 0 1 {name=l69 sig_type=std_logic lab=dvss}
C {sky130_stdcells/o21ai_4.sym} 0 800 0 0 {name=xdecode4 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -80 760 0 0 {name=l80 sig_type=std_logic lab=b[1]}
C {lab_pin.sym} -80 800 0 0 {name=l81 sig_type=std_logic lab=b[0]}
C {lab_pin.sym} -80 840 0 0 {name=l82 sig_type=std_logic lab=b[2]}
C {lab_pin.sym} 80 800 0 1 {name=l83 sig_type=std_logic lab=tb4}
C {${driver}.sym} 300 800 0 0 {name=xdrive4}
C {lab_pin.sym} 210 800 0 0 {name=l84 sig_type=std_logic lab=tb4}
C {lab_pin.sym} 390 780 0 1 {name=l85 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 390 820 0 1 {name=l86 sig_type=std_logic lab=q4}
C {lab_pin.sym} 300 730 0 1 {name=l87 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 300 870 0 1 {name=l88 sig_type=std_logic lab=dvss}
C {sky130_stdcells/nand2_2.sym} 0 1000 0 0 {name=xdecode5 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 980 0 0 {name=l99 sig_type=std_logic lab=b[2]}
C {lab_pin.sym} -60 1020 0 0 {name=l100 sig_type=std_logic lab=b[1]}
C {lab_pin.sym} 60 1000 0 1 {name=l101 sig_type=std_logic lab=tb5}
C {${driver}.sym} 300 1000 0 0 {name=xdrive5}
C {lab_pin.sym} 210 1000 0 0 {name=l102 sig_type=std_logic lab=tb5}
C {lab_pin.sym} 390 980 0 1 {name=l103 sig_type=std_logic lab=qb5}
C {lab_pin.sym} 390 1020 0 1 {name=l104 sig_type=std_logic lab=q5}
C {lab_pin.sym} 300 930 0 1 {name=l105 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 300 1070 0 1 {name=l106 sig_type=std_logic lab=dvss}
C {sky130_stdcells/nand3_2.sym} 0 1200 0 0 {name=xdecode6 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 1160 0 0 {name=l117 sig_type=std_logic lab=b[2]}
C {lab_pin.sym} -60 1200 0 0 {name=l118 sig_type=std_logic lab=b[1]}
C {lab_pin.sym} -60 1240 0 0 {name=l119 sig_type=std_logic lab=b[0]}
C {lab_pin.sym} 60 1200 0 1 {name=l120 sig_type=std_logic lab=tb6}
C {${driver}.sym} 300 1200 0 0 {name=xdrive6}
C {lab_pin.sym} 210 1200 0 0 {name=l121 sig_type=std_logic lab=tb6}
C {lab_pin.sym} 390 1180 0 1 {name=l122 sig_type=std_logic lab=qb6}
C {lab_pin.sym} 390 1220 0 1 {name=l123 sig_type=std_logic lab=q6}
C {lab_pin.sym} 300 1130 0 1 {name=l124 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 300 1270 0 1 {name=l125 sig_type=std_logic lab=dvss}
C {${core}.sym} 1000 600 0 0 {name=xcore}
C {lab_pin.sym} 850 470 0 0 {name=l126 sig_type=std_logic lab=q0}
C {lab_pin.sym} 850 490 0 0 {name=l127 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 850 510 0 0 {name=l128 sig_type=std_logic lab=q1}
C {lab_pin.sym} 850 530 0 0 {name=l129 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 850 550 0 0 {name=l130 sig_type=std_logic lab=q2}
C {lab_pin.sym} 850 570 0 0 {name=l131 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 850 590 0 0 {name=l132 sig_type=std_logic lab=q3}
C {lab_pin.sym} 850 610 0 0 {name=l133 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 850 630 0 0 {name=l134 sig_type=std_logic lab=q4}
C {lab_pin.sym} 850 650 0 0 {name=l135 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 850 670 0 0 {name=l136 sig_type=std_logic lab=q5}
C {lab_pin.sym} 850 690 0 0 {name=l137 sig_type=std_logic lab=qb5}
C {lab_pin.sym} 850 710 0 0 {name=l138 sig_type=std_logic lab=q6}
C {lab_pin.sym} 850 730 0 0 {name=l139 sig_type=std_logic lab=qb6}
C {lab_pin.sym} 970 430 0 0 {name=l140 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1030 430 0 1 {name=l141 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1150 540 0 1 {name=l142 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1150 580 0 1 {name=l143 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1150 620 0 1 {name=l144 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1150 660 0 1 {name=l145 sig_type=std_logic lab=dvss}
C {ipin.sym} -40 -80 0 0 {name=p146 lab=b[2:0]}
C {iopin.sym} -40 -50 0 0 {name=p147 lab=outp}
C {iopin.sym} -40 -20 0 0 {name=p148 lab=outn}
C {ipin.sym} -40 10 0 0 {name=p149 lab=iref}
C {iopin.sym} -40 40 0 0 {name=p150 lab=avdd}
C {iopin.sym} -40 70 0 0 {name=p151 lab=avss}
C {iopin.sym} -40 100 0 0 {name=p152 lab=dvdd}
C {iopin.sym} -40 130 0 0 {name=p153 lab=dvss}
