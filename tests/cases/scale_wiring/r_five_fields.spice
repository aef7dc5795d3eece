* small, hand-written in the form of a Magic extraction
.subckt small in out vdd vss
X0 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X1 out in__label1xt2 vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29
+ w=2 l=0.35
Rw0 in in__label1xn3 100
Rw1 in__label1xn3 in__label1xt2 2.5k 0
Rw2 out out__label2xn1 1e3
Cw0 in vss 1e-15
Cw1 out vss 2.5f
Cw2 in out 3.0e-16
.ends small
