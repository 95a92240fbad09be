v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
L 4 -100 -60 -80 -60 {}
T {vdd} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=inout}
L 4 -100 -40 -80 -40 {}
T {vss} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vsw dir=inout}
L 4 -100 -20 -80 -20 {}
T {vsw} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=clk dir=in}
L 4 -100 0 -80 0 {}
T {clk} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=p dir=in}
L 4 -100 20 -80 20 {}
T {p} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=n dir=in}
L 4 -100 40 -80 40 {}
T {n} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=d dir=in}
L 4 -100 60 -80 60 {}
T {d} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=tap dir=inout}
L 4 80 -60 100 -60 {}
T {tap} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ifp dir=inout}
L 4 80 -40 100 -40 {}
T {ifp} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ifn dir=inout}
L 4 80 -20 100 -20 {}
T {ifn} 75 -26 0 1 0.2 0.2 {}
T {@symname} -60 85 0 0 0.3 0.3 {}
T {@name} -60 -105 0 0 0.3 0.3 {}
