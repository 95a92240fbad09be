v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 80 -80 80 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
L 4 -100 -40 -80 -40 {}
T {vdd} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
L 4 -100 -20 -80 -20 {}
T {vss} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vb dir=out}
L 4 80 -40 100 -40 {}
T {vb} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vt dir=out}
L 4 80 -20 100 -20 {}
T {vt} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vcm dir=out}
L 4 80 0 100 0 {}
T {vcm} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vq dir=out}
L 4 80 20 100 20 {}
T {vq} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vsw dir=out}
L 4 80 40 100 40 {}
T {vsw} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=ivga dir=out}
L 4 80 60 100 60 {}
T {ivga} 75 54 0 1 0.2 0.2 {}
T {@symname} -60 85 0 0 0.3 0.3 {}
T {@name} -60 -85 0 0 0.3 0.3 {}
