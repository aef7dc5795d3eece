v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_stdcells/inv_4.sym} 0 -600 0 0 {name=xinvert2 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -600 0 0 {name=l1 sig_type=std_logic lab=b[2]}
C {lab_pin.sym} 40 -600 0 1 {name=l2 sig_type=std_logic lab=b2n}
C {sky130_stdcells/inv_4.sym} 0 -450 0 0 {name=xinvert1 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -450 0 0 {name=l3 sig_type=std_logic lab=b[1]}
C {lab_pin.sym} 40 -450 0 1 {name=l4 sig_type=std_logic lab=b1n}
C {sky130_stdcells/inv_4.sym} 0 -300 0 0 {name=xinvert0 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 -300 0 0 {name=l5 sig_type=std_logic lab=b[0]}
C {lab_pin.sym} 40 -300 0 1 {name=l6 sig_type=std_logic lab=b0n}
C {sky130_stdcells/nand3_1.sym} 0 0 0 0 {name=xdecode0 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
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
C {${switch_pair}.sym} 600 0 0 0 {name=xpair0}
C {lab_pin.sym} 570 -70 0 0 {name=l16 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 -70 0 1 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 510 -20 0 0 {name=l18 sig_type=std_logic lab=q0}
C {lab_pin.sym} 510 20 0 0 {name=l19 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 600 70 0 1 {name=l20 sig_type=std_logic lab=com0}
C {lab_pin.sym} 690 0 0 1 {name=l21 sig_type=std_logic lab=avss}
C {sky130_fd_pr/${cascode_device}.sym} 900 0 0 0 {name=Mcascode0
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
C {lab_pin.sym} 920 -30 0 1 {name=l22 sig_type=std_logic lab=com0}
C {lab_pin.sym} 880 0 0 0 {name=l23 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 30 0 1 {name=l24 sig_type=std_logic lab=m0}
C {lab_pin.sym} 920 0 0 1 {name=l25 sig_type=std_logic lab=avss}
C {sky130_stdcells/nand2_1.sym} 0 200 0 0 {name=xdecode1 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 180 0 0 {name=l26 sig_type=std_logic lab=b2n}
C {lab_pin.sym} -60 220 0 0 {name=l27 sig_type=std_logic lab=b1n}
C {lab_pin.sym} 60 200 0 1 {name=l28 sig_type=std_logic lab=t1}
C {${driver}.sym} 300 200 0 0 {name=xdrive1}
C {lab_pin.sym} 210 200 0 0 {name=l29 sig_type=std_logic lab=t1}
C {lab_pin.sym} 390 180 0 1 {name=l30 sig_type=std_logic lab=q1}
C {lab_pin.sym} 390 220 0 1 {name=l31 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 300 130 0 1 {name=l32 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 300 270 0 1 {name=l33 sig_type=std_logic lab=dvss}
C {${switch_pair}.sym} 600 200 0 0 {name=xpair1}
C {lab_pin.sym} 570 130 0 0 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 130 0 1 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 510 180 0 0 {name=l36 sig_type=std_logic lab=q1}
C {lab_pin.sym} 510 220 0 0 {name=l37 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 600 270 0 1 {name=l38 sig_type=std_logic lab=com1}
C {lab_pin.sym} 690 200 0 1 {name=l39 sig_type=std_logic lab=avss}
C {sky130_fd_pr/${cascode_device}.sym} 900 200 0 0 {name=Mcascode1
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
C {lab_pin.sym} 920 170 0 1 {name=l40 sig_type=std_logic lab=com1}
C {lab_pin.sym} 880 200 0 0 {name=l41 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 230 0 1 {name=l42 sig_type=std_logic lab=m1}
C {lab_pin.sym} 920 200 0 1 {name=l43 sig_type=std_logic lab=avss}
C {sky130_stdcells/o21ai_1.sym} 0 400 0 0 {name=xdecode2 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -80 360 0 0 {name=l44 sig_type=std_logic lab=b1n}
C {lab_pin.sym} -80 400 0 0 {name=l45 sig_type=std_logic lab=b0n}
C {lab_pin.sym} -80 440 0 0 {name=l46 sig_type=std_logic lab=b2n}
C {lab_pin.sym} 80 400 0 1 {name=l47 sig_type=std_logic lab=t2}
C {${driver}.sym} 300 400 0 0 {name=xdrive2}
C {lab_pin.sym} 210 400 0 0 {name=l48 sig_type=std_logic lab=t2}
C {lab_pin.sym} 390 380 0 1 {name=l49 sig_type=std_logic lab=q2}
C {lab_pin.sym} 390 420 0 1 {name=l50 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 300 330 0 1 {name=l51 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 300 470 0 1 {name=l52 sig_type=std_logic lab=dvss}
C {${switch_pair}.sym} 600 400 0 0 {name=xpair2}
C {lab_pin.sym} 570 330 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 330 0 1 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 510 380 0 0 {name=l55 sig_type=std_logic lab=q2}
C {lab_pin.sym} 510 420 0 0 {name=l56 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 600 470 0 1 {name=l57 sig_type=std_logic lab=com2}
C {lab_pin.sym} 690 400 0 1 {name=l58 sig_type=std_logic lab=avss}
C {sky130_fd_pr/${cascode_device}.sym} 900 400 0 0 {name=Mcascode2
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
C {lab_pin.sym} 920 370 0 1 {name=l59 sig_type=std_logic lab=com2}
C {lab_pin.sym} 880 400 0 0 {name=l60 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 430 0 1 {name=l61 sig_type=std_logic lab=m2}
C {lab_pin.sym} 920 400 0 1 {name=l62 sig_type=std_logic lab=avss}
C {sky130_stdcells/buf_1.sym} 0 600 0 0 {name=xdecode3 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 600 0 0 {name=l63 sig_type=std_logic lab=b[2]}
C {lab_pin.sym} 40 600 0 1 {name=l64 sig_type=std_logic lab=t3}
C {${driver}.sym} 300 600 0 0 {name=xdrive3}
C {lab_pin.sym} 210 600 0 0 {name=l65 sig_type=std_logic lab=t3}
C {lab_pin.sym} 390 580 0 1 {name=l66 sig_type=std_logic lab=q3}
C {lab_pin.sym} 390 620 0 1 {name=l67 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 300 530 0 1 {name=l68 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 300 670 0 1 {name=l69 sig_type=std_logic lab=dvss}
C {${switch_pair}.sym} 600 600 0 0 {name=xpair3}
C {lab_pin.sym} 570 530 0 0 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 530 0 1 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} 510 580 0 0 {name=l72 sig_type=std_logic lab=q3}
C {lab_pin.sym} 510 620 0 0 {name=l73 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 600 670 0 1 {name=l74 sig_type=std_logic lab=com3}
C {lab_pin.sym} 690 600 0 1 {name=l75 sig_type=std_logic lab=avss}
C {sky130_fd_pr/${cascode_device}.sym} 900 600 0 0 {name=Mcascode3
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
C {lab_pin.sym} 920 570 0 1 {name=l76 sig_type=std_logic lab=com3}
C {lab_pin.sym} 880 600 0 0 {name=l77 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 630 0 1 {name=l78 sig_type=std_logic lab=m3}
C {lab_pin.sym} 920 600 0 1 {name=l79 sig_type=std_logic lab=avss}
C {sky130_stdcells/o21a_1.sym} 0 800 0 0 {name=xdecode4 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -80 760 0 0 {name=l80 sig_type=std_logic lab=b[1]}
C {lab_pin.sym} -80 800 0 0 {name=l81 sig_type=std_logic lab=b[0]}
C {lab_pin.sym} -80 840 0 0 {name=l82 sig_type=std_logic lab=b[2]}
C {lab_pin.sym} 80 800 0 1 {name=l83 sig_type=std_logic lab=t4}
C {${driver}.sym} 300 800 0 0 {name=xdrive4}
C {lab_pin.sym} 210 800 0 0 {name=l84 sig_type=std_logic lab=t4}
C {lab_pin.sym} 390 780 0 1 {name=l85 sig_type=std_logic lab=q4}
C {lab_pin.sym} 390 820 0 1 {name=l86 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 300 730 0 1 {name=l87 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 300 870 0 1 {name=l88 sig_type=std_logic lab=dvss}
C {${switch_pair}.sym} 600 800 0 0 {name=xpair4}
C {lab_pin.sym} 570 730 0 0 {name=l89 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 730 0 1 {name=l90 sig_type=std_logic lab=outn}
C {lab_pin.sym} 510 780 0 0 {name=l91 sig_type=std_logic lab=q4}
C {lab_pin.sym} 510 820 0 0 {name=l92 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 600 870 0 1 {name=l93 sig_type=std_logic lab=com4}
C {lab_pin.sym} 690 800 0 1 {name=l94 sig_type=std_logic lab=avss}
C {sky130_fd_pr/${cascode_device}.sym} 900 800 0 0 {name=Mcascode4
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
C {lab_pin.sym} 920 770 0 1 {name=l95 sig_type=std_logic lab=com4}
C {lab_pin.sym} 880 800 0 0 {name=l96 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 830 0 1 {name=l97 sig_type=std_logic lab=m4}
C {lab_pin.sym} 920 800 0 1 {name=l98 sig_type=std_logic lab=avss}
C {sky130_stdcells/and2_1.sym} 0 1000 0 0 {name=xdecode5 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 980 0 0 {name=l99 sig_type=std_logic lab=b[2]}
C {lab_pin.sym} -60 1020 0 0 {name=l100 sig_type=std_logic lab=b[1]}
C {lab_pin.sym} 60 1000 0 1 {name=l101 sig_type=std_logic lab=t5}
C {${driver}.sym} 300 1000 0 0 {name=xdrive5}
C {lab_pin.sym} 210 1000 0 0 {name=l102 sig_type=std_logic lab=t5}
C {lab_pin.sym} 390 980 0 1 {name=l103 sig_type=std_logic lab=q5}
C {lab_pin.sym} 390 1020 0 1 {name=l104 sig_type=std_logic lab=qb5}
C {lab_pin.sym} 300 930 0 1 {name=l105 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 300 1070 0 1 {name=l106 sig_type=std_logic lab=dvss}
C {${switch_pair}.sym} 600 1000 0 0 {name=xpair5}
C {lab_pin.sym} 570 930 0 0 {name=l107 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 930 0 1 {name=l108 sig_type=std_logic lab=outn}
C {lab_pin.sym} 510 980 0 0 {name=l109 sig_type=std_logic lab=q5}
C {lab_pin.sym} 510 1020 0 0 {name=l110 sig_type=std_logic lab=qb5}
C {lab_pin.sym} 600 1070 0 1 {name=l111 sig_type=std_logic lab=com5}
C {lab_pin.sym} 690 1000 0 1 {name=l112 sig_type=std_logic lab=avss}
C {sky130_fd_pr/${cascode_device}.sym} 900 1000 0 0 {name=Mcascode5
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
C {lab_pin.sym} 920 970 0 1 {name=l113 sig_type=std_logic lab=com5}
C {lab_pin.sym} 880 1000 0 0 {name=l114 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 1030 0 1 {name=l115 sig_type=std_logic lab=m5}
C {lab_pin.sym} 920 1000 0 1 {name=l116 sig_type=std_logic lab=avss}
C {sky130_stdcells/and3_1.sym} 0 1200 0 0 {name=xdecode6 VGND=dvss VNB=dvss VPB=dvdd VPWR=dvdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -60 1160 0 0 {name=l117 sig_type=std_logic lab=b[2]}
C {lab_pin.sym} -60 1200 0 0 {name=l118 sig_type=std_logic lab=b[1]}
C {lab_pin.sym} -60 1240 0 0 {name=l119 sig_type=std_logic lab=b[0]}
C {lab_pin.sym} 60 1200 0 1 {name=l120 sig_type=std_logic lab=t6}
C {${driver}.sym} 300 1200 0 0 {name=xdrive6}
C {lab_pin.sym} 210 1200 0 0 {name=l121 sig_type=std_logic lab=t6}
C {lab_pin.sym} 390 1180 0 1 {name=l122 sig_type=std_logic lab=q6}
C {lab_pin.sym} 390 1220 0 1 {name=l123 sig_type=std_logic lab=qb6}
C {lab_pin.sym} 300 1130 0 1 {name=l124 sig_type=std_logic lab=dvdd}
C {lab_pin.sym} 300 1270 0 1 {name=l125 sig_type=std_logic lab=dvss}
C {${switch_pair}.sym} 600 1200 0 0 {name=xpair6}
C {lab_pin.sym} 570 1130 0 0 {name=l126 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 1130 0 1 {name=l127 sig_type=std_logic lab=outn}
C {lab_pin.sym} 510 1180 0 0 {name=l128 sig_type=std_logic lab=q6}
C {lab_pin.sym} 510 1220 0 0 {name=l129 sig_type=std_logic lab=qb6}
C {lab_pin.sym} 600 1270 0 1 {name=l130 sig_type=std_logic lab=com6}
C {lab_pin.sym} 690 1200 0 1 {name=l131 sig_type=std_logic lab=avss}
C {sky130_fd_pr/${cascode_device}.sym} 900 1200 0 0 {name=Mcascode6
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
C {lab_pin.sym} 920 1170 0 1 {name=l132 sig_type=std_logic lab=com6}
C {lab_pin.sym} 880 1200 0 0 {name=l133 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 1230 0 1 {name=l134 sig_type=std_logic lab=m6}
C {lab_pin.sym} 920 1200 0 1 {name=l135 sig_type=std_logic lab=avss}
C {sky130_fd_pr/${cascode_device}.sym} 900 1400 0 0 {name=Mcascode_ref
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
C {lab_pin.sym} 920 1370 0 1 {name=l136 sig_type=std_logic lab=iref}
C {lab_pin.sym} 880 1400 0 0 {name=l137 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 1430 0 1 {name=l138 sig_type=std_logic lab=mref}
C {lab_pin.sym} 920 1400 0 1 {name=l139 sig_type=std_logic lab=avss}
C {${unit_array}.sym} 1300 600 0 0 {name=xarray}
C {lab_pin.sym} 1230 530 0 0 {name=l140 sig_type=std_logic lab=mref}
C {lab_pin.sym} 1250 530 0 0 {name=l141 sig_type=std_logic lab=m0}
C {lab_pin.sym} 1270 530 0 0 {name=l142 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1290 530 0 0 {name=l143 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1310 530 0 1 {name=l144 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1330 530 0 1 {name=l145 sig_type=std_logic lab=m4}
C {lab_pin.sym} 1350 530 0 1 {name=l146 sig_type=std_logic lab=m5}
C {lab_pin.sym} 1370 530 0 1 {name=l147 sig_type=std_logic lab=m6}
C {lab_pin.sym} 1190 600 0 0 {name=l148 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1300 670 0 1 {name=l149 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1410 600 0 1 {name=l150 sig_type=std_logic lab=avss}
C {sky130_fd_pr/${copy_device}.sym} 1200 1000 0 0 {name=Mcopy
W=${copy_w}
L=${copy_l}
nf=${copy_fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${copy_device}
spiceprefix=X
}
C {lab_pin.sym} 1220 970 0 1 {name=l151 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1180 1000 0 0 {name=l152 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1220 1030 0 1 {name=l153 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1220 1000 0 1 {name=l154 sig_type=std_logic lab=avss}
C {sky130_fd_pr/${mirror_device}.sym} 1400 1000 0 0 {name=Mmirror_in
W=${mirror_w}
L=${mirror_l}
nf=${mirror_fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${mirror_device}
spiceprefix=X
}
C {lab_pin.sym} 1420 970 0 1 {name=l155 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l156 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1420 1030 0 1 {name=l157 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1420 1000 0 1 {name=l158 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/${mirror_device}.sym} 1600 1000 0 0 {name=Mmirror_out
W=${mirror_w}
L=${mirror_l}
nf=${mirror_fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${mirror_device}
spiceprefix=X
}
C {lab_pin.sym} 1620 970 0 1 {name=l159 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l160 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1620 1030 0 1 {name=l161 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1620 1000 0 1 {name=l162 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/${bias_device}.sym} 1800 1000 0 0 {name=Mbias
W=${bias_w}
L=${bias_l}
nf=${bias_fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${bias_device}
spiceprefix=X
}
C {lab_pin.sym} 1820 970 0 1 {name=l163 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1780 1000 0 0 {name=l164 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1820 1030 0 1 {name=l165 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1820 1000 0 1 {name=l166 sig_type=std_logic lab=avss}
C {sky130_fd_pr/${decouple_device}.sym} 2000 1000 0 0 {name=Mdecouple
W=${decouple_w}
L=${decouple_l}
nf=${decouple_fingers}
mult=1
ad=0 pd=0 as=0 ps=0
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=${decouple_device}
spiceprefix=X
}
C {lab_pin.sym} 2020 970 0 1 {name=l167 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1980 1000 0 0 {name=l168 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2020 1030 0 1 {name=l169 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2020 1000 0 1 {name=l170 sig_type=std_logic lab=avss}
C {ipin.sym} -40 -80 0 0 {name=p171 lab=b[2:0]}
C {iopin.sym} -40 -50 0 0 {name=p172 lab=outp}
C {iopin.sym} -40 -20 0 0 {name=p173 lab=outn}
C {ipin.sym} -40 10 0 0 {name=p174 lab=iref}
C {iopin.sym} -40 40 0 0 {name=p175 lab=avdd}
C {iopin.sym} -40 70 0 0 {name=p176 lab=avss}
C {iopin.sym} -40 100 0 0 {name=p177 lab=dvdd}
C {iopin.sym} -40 130 0 0 {name=p178 lab=dvss}
