v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vdd dir=inout}
L 4 -100 -20 -80 -20 {}
T {vdd} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out_p dir=inout}
L 4 80 -20 100 -20 {}
T {out_p} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out_n dir=inout}
L 4 80 0 100 0 {}
T {out_n} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=tune1 dir=in}
L 4 -100 0 -80 0 {}
T {tune1} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=tune0 dir=in}
L 4 -100 20 -80 20 {}
T {tune0} -75 14 0 0 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 4 80 20 100 20 {}
T {vss} 75 14 0 1 0.2 0.2 {}
T {@symname} -60 45 0 0 0.3 0.3 {}
T {@name} -60 -65 0 0 0.3 0.3 {}
