v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -150 130 -150 {}
L 4 130 -150 130 150 {}
L 4 130 150 -130 150 {}
L 4 -130 150 -130 -150 {}
L 4 -150 -130 -130 -130 {}
L 4 -150 -110 -130 -110 {}
L 4 -150 -90 -130 -90 {}
L 4 -150 -70 -130 -70 {}
L 4 -150 -50 -130 -50 {}
L 4 -150 -30 -130 -30 {}
L 4 -150 -10 -130 -10 {}
L 4 -150 10 -130 10 {}
L 4 -150 30 -130 30 {}
L 4 -150 50 -130 50 {}
L 4 -150 70 -130 70 {}
L 4 -150 90 -130 90 {}
L 4 -150 110 -130 110 {}
L 4 -150 130 -130 130 {}
L 4 -30 -170 -30 -150 {}
L 4 30 -170 30 -150 {}
L 4 130 -60 150 -60 {}
L 4 130 -20 150 -20 {}
L 4 130 20 150 20 {}
L 4 130 60 150 60 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=q0 dir=in}
B 5 -152.5 -112.5 -147.5 -107.5 {name=qb0 dir=in}
B 5 -152.5 -92.5 -147.5 -87.5 {name=q1 dir=in}
B 5 -152.5 -72.5 -147.5 -67.5 {name=qb1 dir=in}
B 5 -152.5 -52.5 -147.5 -47.5 {name=q2 dir=in}
B 5 -152.5 -32.5 -147.5 -27.5 {name=qb2 dir=in}
B 5 -152.5 -12.5 -147.5 -7.5 {name=q3 dir=in}
B 5 -152.5 7.5 -147.5 12.5 {name=qb3 dir=in}
B 5 -152.5 27.5 -147.5 32.5 {name=q4 dir=in}
B 5 -152.5 47.5 -147.5 52.5 {name=qb4 dir=in}
B 5 -152.5 67.5 -147.5 72.5 {name=q5 dir=in}
B 5 -152.5 87.5 -147.5 92.5 {name=qb5 dir=in}
B 5 -152.5 107.5 -147.5 112.5 {name=q6 dir=in}
B 5 -152.5 127.5 -147.5 132.5 {name=qb6 dir=in}
B 5 -32.5 -172.5 -27.5 -167.5 {name=outp dir=inout}
B 5 27.5 -172.5 32.5 -167.5 {name=outn dir=inout}
B 5 147.5 -62.5 152.5 -57.5 {name=iref dir=in}
B 5 147.5 -22.5 152.5 -17.5 {name=avdd dir=inout}
B 5 147.5 17.5 152.5 22.5 {name=avss dir=inout}
B 5 147.5 57.5 152.5 62.5 {name=vsub dir=inout}
T {q0} -125 -140 0 0 0.2 0.2 {}
T {qb0} -125 -120 0 0 0.2 0.2 {}
T {q1} -125 -100 0 0 0.2 0.2 {}
T {qb1} -125 -80 0 0 0.2 0.2 {}
T {q2} -125 -60 0 0 0.2 0.2 {}
T {qb2} -125 -40 0 0 0.2 0.2 {}
T {q3} -125 -20 0 0 0.2 0.2 {}
T {qb3} -125 0 0 0 0.2 0.2 {}
T {q4} -125 20 0 0 0.2 0.2 {}
T {qb4} -125 40 0 0 0.2 0.2 {}
T {q5} -125 60 0 0 0.2 0.2 {}
T {qb5} -125 80 0 0 0.2 0.2 {}
T {q6} -125 100 0 0 0.2 0.2 {}
T {qb6} -125 120 0 0 0.2 0.2 {}
T {outp} -25 -145 0 0 0.2 0.2 {}
T {outn} 35 -145 0 0 0.2 0.2 {}
T {iref} 125 -70 0 1 0.2 0.2 {}
T {avdd} 125 -30 0 1 0.2 0.2 {}
T {avss} 125 10 0 1 0.2 0.2 {}
T {vsub} 125 50 0 1 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 135 -165 0 0 0.2 0.2 {}
