v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 0 -70 0 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 50 0 70 {}
L 4 60 0 80 0 {}
B 5 -2.5 67.5 2.5 72.5 {name=d dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=cg dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=g dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=s dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=vwell dir=inout}
T {d} 5 45 2 1 0.2 0.2 {}
T {cg} -55 -30 0 0 0.2 0.2 {}
T {g} -55 10 0 0 0.2 0.2 {}
T {s} 5 -65 0 0 0.2 0.2 {}
T {vwell} 55 -10 0 1 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 65 -65 0 0 0.2 0.2 {}
