v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -70 80 -70 80 90 -80 90 -80 -70 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ifp dir=inout}
L 4 -100 -30 -80 -30 {}
T {ifp} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ifn dir=inout}
L 4 -100 -10 -80 -10 {}
T {ifn} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=lo_p dir=in}
L 4 -100 10 -80 10 {}
T {lo_p} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=lo_n dir=in}
L 4 -100 30 -80 30 {}
T {lo_n} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=out_p dir=inout}
L 4 80 -30 100 -30 {}
T {out_p} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=out_n dir=inout}
L 4 80 -10 100 -10 {}
T {out_n} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vss dir=inout}
L 4 80 10 100 10 {}
T {vss} 75 4 0 1 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vb dir=in}
L 4 -100 50 -80 50 {}
T {vb} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vsw dir=in}
L 4 -100 70 -80 70 {}
T {vsw} -75 64 0 0 0.2 0.2 {}
T {@symname} -60 95 0 0 0.3 0.3 {}
T {@name} -60 -95 0 0 0.3 0.3 {}
