v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
L 4 -30 -70 -30 -50 {}
L 4 30 -70 30 -50 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 20 -70 20 {}
L 4 0 50 0 70 {}
L 4 70 0 90 0 {}
B 5 -32.5 -72.5 -27.5 -67.5 {name=outp dir=inout}
B 5 27.5 -72.5 32.5 -67.5 {name=outn dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=q dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=qb dir=in}
B 5 -2.5 67.5 2.5 72.5 {name=com dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=vsub dir=inout}
T {outp} -25 -65 0 0 0.2 0.2 {}
T {outn} 35 -65 0 0 0.2 0.2 {}
T {q} -65 -30 0 0 0.2 0.2 {}
T {qb} -65 10 0 0 0.2 0.2 {}
T {com} 5 45 2 1 0.2 0.2 {}
T {vsub} 65 -10 0 1 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 75 -65 0 0 0.2 0.2 {}
