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
L 4 -90 0 -70 0 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=t dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=q dir=out}
B 5 87.5 17.5 92.5 22.5 {name=qb dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=dvdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=dvss dir=inout}
T {t} -65 -10 0 0 0.2 0.2 {}
T {q} 45 -30 0 0 0.2 0.2 {}
T {qb} 40 10 0 0 0.2 0.2 {}
T {dvdd} 5 -45 0 0 0.2 0.2 {}
T {dvss} 5 30 0 0 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 75 -65 0 0 0.2 0.2 {}
