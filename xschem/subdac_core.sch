v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {${switch_pair}.sym} 600 0 0 0 {name=xpair0}
C {lab_pin.sym} 570 -70 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 -70 0 1 {name=l2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 510 -20 0 0 {name=l3 sig_type=std_logic lab=q0}
C {lab_pin.sym} 510 20 0 0 {name=l4 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 600 70 0 1 {name=l5 sig_type=std_logic lab=com0}
C {lab_pin.sym} 690 0 0 1 {name=l6 sig_type=std_logic lab=avss}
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
C {lab_pin.sym} 920 -30 0 1 {name=l7 sig_type=std_logic lab=com0}
C {lab_pin.sym} 880 0 0 0 {name=l8 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 30 0 1 {name=l9 sig_type=std_logic lab=m0}
C {lab_pin.sym} 920 0 0 1 {name=l10 sig_type=std_logic lab=avss}
C {${switch_pair}.sym} 600 200 0 0 {name=xpair1}
C {lab_pin.sym} 570 130 0 0 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 130 0 1 {name=l12 sig_type=std_logic lab=outn}
C {lab_pin.sym} 510 180 0 0 {name=l13 sig_type=std_logic lab=q1}
C {lab_pin.sym} 510 220 0 0 {name=l14 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 600 270 0 1 {name=l15 sig_type=std_logic lab=com1}
C {lab_pin.sym} 690 200 0 1 {name=l16 sig_type=std_logic lab=avss}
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
C {lab_pin.sym} 920 170 0 1 {name=l17 sig_type=std_logic lab=com1}
C {lab_pin.sym} 880 200 0 0 {name=l18 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 230 0 1 {name=l19 sig_type=std_logic lab=m1}
C {lab_pin.sym} 920 200 0 1 {name=l20 sig_type=std_logic lab=avss}
C {${switch_pair}.sym} 600 400 0 0 {name=xpair2}
C {lab_pin.sym} 570 330 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 330 0 1 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 510 380 0 0 {name=l23 sig_type=std_logic lab=q2}
C {lab_pin.sym} 510 420 0 0 {name=l24 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 600 470 0 1 {name=l25 sig_type=std_logic lab=com2}
C {lab_pin.sym} 690 400 0 1 {name=l26 sig_type=std_logic lab=avss}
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
C {lab_pin.sym} 920 370 0 1 {name=l27 sig_type=std_logic lab=com2}
C {lab_pin.sym} 880 400 0 0 {name=l28 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 430 0 1 {name=l29 sig_type=std_logic lab=m2}
C {lab_pin.sym} 920 400 0 1 {name=l30 sig_type=std_logic lab=avss}
C {${switch_pair}.sym} 600 600 0 0 {name=xpair3}
C {lab_pin.sym} 570 530 0 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 530 0 1 {name=l32 sig_type=std_logic lab=outn}
C {lab_pin.sym} 510 580 0 0 {name=l33 sig_type=std_logic lab=q3}
C {lab_pin.sym} 510 620 0 0 {name=l34 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 600 670 0 1 {name=l35 sig_type=std_logic lab=com3}
C {lab_pin.sym} 690 600 0 1 {name=l36 sig_type=std_logic lab=avss}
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
C {lab_pin.sym} 920 570 0 1 {name=l37 sig_type=std_logic lab=com3}
C {lab_pin.sym} 880 600 0 0 {name=l38 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 630 0 1 {name=l39 sig_type=std_logic lab=m3}
C {lab_pin.sym} 920 600 0 1 {name=l40 sig_type=std_logic lab=avss}
C {${switch_pair}.sym} 600 800 0 0 {name=xpair4}
C {lab_pin.sym} 570 730 0 0 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 730 0 1 {name=l42 sig_type=std_logic lab=outn}
C {lab_pin.sym} 510 780 0 0 {name=l43 sig_type=std_logic lab=q4}
C {lab_pin.sym} 510 820 0 0 {name=l44 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 600 870 0 1 {name=l45 sig_type=std_logic lab=com4}
C {lab_pin.sym} 690 800 0 1 {name=l46 sig_type=std_logic lab=avss}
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
C {lab_pin.sym} 920 770 0 1 {name=l47 sig_type=std_logic lab=com4}
C {lab_pin.sym} 880 800 0 0 {name=l48 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 830 0 1 {name=l49 sig_type=std_logic lab=m4}
C {lab_pin.sym} 920 800 0 1 {name=l50 sig_type=std_logic lab=avss}
C {${switch_pair}.sym} 600 1000 0 0 {name=xpair5}
C {lab_pin.sym} 570 930 0 0 {name=l51 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 930 0 1 {name=l52 sig_type=std_logic lab=outn}
C {lab_pin.sym} 510 980 0 0 {name=l53 sig_type=std_logic lab=q5}
C {lab_pin.sym} 510 1020 0 0 {name=l54 sig_type=std_logic lab=qb5}
C {lab_pin.sym} 600 1070 0 1 {name=l55 sig_type=std_logic lab=com5}
C {lab_pin.sym} 690 1000 0 1 {name=l56 sig_type=std_logic lab=avss}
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
C {lab_pin.sym} 920 970 0 1 {name=l57 sig_type=std_logic lab=com5}
C {lab_pin.sym} 880 1000 0 0 {name=l58 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 1030 0 1 {name=l59 sig_type=std_logic lab=m5}
C {lab_pin.sym} 920 1000 0 1 {name=l60 sig_type=std_logic lab=avss}
C {${switch_pair}.sym} 600 1200 0 0 {name=xpair6}
C {lab_pin.sym} 570 1130 0 0 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 630 1130 0 1 {name=l62 sig_type=std_logic lab=outn}
C {lab_pin.sym} 510 1180 0 0 {name=l63 sig_type=std_logic lab=q6}
C {lab_pin.sym} 510 1220 0 0 {name=l64 sig_type=std_logic lab=qb6}
C {lab_pin.sym} 600 1270 0 1 {name=l65 sig_type=std_logic lab=com6}
C {lab_pin.sym} 690 1200 0 1 {name=l66 sig_type=std_logic lab=avss}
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
C {lab_pin.sym} 920 1170 0 1 {name=l67 sig_type=std_logic lab=com6}
C {lab_pin.sym} 880 1200 0 0 {name=l68 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 1230 0 1 {name=l69 sig_type=std_logic lab=m6}
C {lab_pin.sym} 920 1200 0 1 {name=l70 sig_type=std_logic lab=avss}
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
C {lab_pin.sym} 920 1370 0 1 {name=l71 sig_type=std_logic lab=iref}
C {lab_pin.sym} 880 1400 0 0 {name=l72 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 920 1430 0 1 {name=l73 sig_type=std_logic lab=mref}
C {lab_pin.sym} 920 1400 0 1 {name=l74 sig_type=std_logic lab=avss}
C {${unit_array}.sym} 1300 600 0 0 {name=xarray}
C {lab_pin.sym} 1230 530 0 0 {name=l75 sig_type=std_logic lab=mref}
C {lab_pin.sym} 1250 530 0 0 {name=l76 sig_type=std_logic lab=m0}
C {lab_pin.sym} 1270 530 0 0 {name=l77 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1290 530 0 0 {name=l78 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1310 530 0 1 {name=l79 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1330 530 0 1 {name=l80 sig_type=std_logic lab=m4}
C {lab_pin.sym} 1350 530 0 1 {name=l81 sig_type=std_logic lab=m5}
C {lab_pin.sym} 1370 530 0 1 {name=l82 sig_type=std_logic lab=m6}
C {lab_pin.sym} 1190 600 0 0 {name=l83 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1300 670 0 1 {name=l84 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1410 600 0 1 {name=l85 sig_type=std_logic lab=avss}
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
C {lab_pin.sym} 1220 970 0 1 {name=l86 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1180 1000 0 0 {name=l87 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1220 1030 0 1 {name=l88 sig_type=std_logic lab=${copy_source}}
C {lab_pin.sym} 1220 1000 0 1 {name=l89 sig_type=std_logic lab=avss}
${copy_lower}C {sky130_fd_pr/${mirror_device}.sym} 1400 1000 0 0 {name=Mmirror_in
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
C {lab_pin.sym} 1420 970 0 1 {name=l90 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l91 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1420 1030 0 1 {name=l92 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1420 1000 0 1 {name=l93 sig_type=std_logic lab=avdd}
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
C {lab_pin.sym} 1620 970 0 1 {name=l94 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1580 1000 0 0 {name=l95 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1620 1030 0 1 {name=l96 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1620 1000 0 1 {name=l97 sig_type=std_logic lab=avdd}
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
C {lab_pin.sym} 1820 970 0 1 {name=l98 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1780 1000 0 0 {name=l99 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1820 1030 0 1 {name=l100 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1820 1000 0 1 {name=l101 sig_type=std_logic lab=avss}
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
C {lab_pin.sym} 2020 970 0 1 {name=l102 sig_type=std_logic lab=avss}
C {lab_pin.sym} 1980 1000 0 0 {name=l103 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2020 1030 0 1 {name=l104 sig_type=std_logic lab=avss}
C {lab_pin.sym} 2020 1000 0 1 {name=l105 sig_type=std_logic lab=avss}
C {ipin.sym} 300 -80 0 0 {name=p1 lab=q0}
C {ipin.sym} 300 -50 0 0 {name=p2 lab=qb0}
C {ipin.sym} 300 -20 0 0 {name=p3 lab=q1}
C {ipin.sym} 300 10 0 0 {name=p4 lab=qb1}
C {ipin.sym} 300 40 0 0 {name=p5 lab=q2}
C {ipin.sym} 300 70 0 0 {name=p6 lab=qb2}
C {ipin.sym} 300 100 0 0 {name=p7 lab=q3}
C {ipin.sym} 300 130 0 0 {name=p8 lab=qb3}
C {ipin.sym} 300 160 0 0 {name=p9 lab=q4}
C {ipin.sym} 300 190 0 0 {name=p10 lab=qb4}
C {ipin.sym} 300 220 0 0 {name=p11 lab=q5}
C {ipin.sym} 300 250 0 0 {name=p12 lab=qb5}
C {ipin.sym} 300 280 0 0 {name=p13 lab=q6}
C {ipin.sym} 300 310 0 0 {name=p14 lab=qb6}
C {iopin.sym} 300 340 0 0 {name=p15 lab=outp}
C {iopin.sym} 300 370 0 0 {name=p16 lab=outn}
C {ipin.sym} 300 400 0 0 {name=p17 lab=iref}
C {iopin.sym} 300 430 0 0 {name=p18 lab=avdd}
C {iopin.sym} 300 460 0 0 {name=p19 lab=avss}
C {iopin.sym} 300 490 0 0 {name=p20 lab=vsub}
