v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -230 80 -230 80 230 -80 230 -80 -230 {}
B 5 97.5 -212.5 102.5 -207.5 {name=d1 dir=inout}
L 4 80 -210 100 -210 {}
T {d1} 75 -216 0 1 0.2 0.2 {}
B 5 97.5 -192.5 102.5 -187.5 {name=d2 dir=inout}
L 4 80 -190 100 -190 {}
T {d2} 75 -196 0 1 0.2 0.2 {}
B 5 97.5 -172.5 102.5 -167.5 {name=d3 dir=inout}
L 4 80 -170 100 -170 {}
T {d3} 75 -176 0 1 0.2 0.2 {}
B 5 97.5 -152.5 102.5 -147.5 {name=d4 dir=inout}
L 4 80 -150 100 -150 {}
T {d4} 75 -156 0 1 0.2 0.2 {}
B 5 97.5 -132.5 102.5 -127.5 {name=d5 dir=inout}
L 4 80 -130 100 -130 {}
T {d5} 75 -136 0 1 0.2 0.2 {}
B 5 97.5 -112.5 102.5 -107.5 {name=d6 dir=inout}
L 4 80 -110 100 -110 {}
T {d6} 75 -116 0 1 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=d7 dir=inout}
L 4 80 -90 100 -90 {}
T {d7} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=d8 dir=inout}
L 4 80 -70 100 -70 {}
T {d8} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=d9 dir=inout}
L 4 80 -50 100 -50 {}
T {d9} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=d10 dir=inout}
L 4 80 -30 100 -30 {}
T {d10} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=d11 dir=inout}
L 4 80 -10 100 -10 {}
T {d11} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=d12 dir=inout}
L 4 80 10 100 10 {}
T {d12} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=d13 dir=inout}
L 4 80 30 100 30 {}
T {d13} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=d14 dir=inout}
L 4 80 50 100 50 {}
T {d14} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=d15 dir=inout}
L 4 80 70 100 70 {}
T {d15} 75 64 0 1 0.2 0.2 {}
B 5 97.5 87.5 102.5 92.5 {name=d16 dir=inout}
L 4 80 90 100 90 {}
T {d16} 75 84 0 1 0.2 0.2 {}
B 5 97.5 107.5 102.5 112.5 {name=d17 dir=inout}
L 4 80 110 100 110 {}
T {d17} 75 104 0 1 0.2 0.2 {}
B 5 97.5 127.5 102.5 132.5 {name=d18 dir=inout}
L 4 80 130 100 130 {}
T {d18} 75 124 0 1 0.2 0.2 {}
B 5 97.5 147.5 102.5 152.5 {name=d19 dir=inout}
L 4 80 150 100 150 {}
T {d19} 75 144 0 1 0.2 0.2 {}
B 5 97.5 167.5 102.5 172.5 {name=d20 dir=inout}
L 4 80 170 100 170 {}
T {d20} 75 164 0 1 0.2 0.2 {}
B 5 97.5 187.5 102.5 192.5 {name=vb dir=in}
L 4 80 190 100 190 {}
T {vb} 75 184 0 1 0.2 0.2 {}
B 5 97.5 207.5 102.5 212.5 {name=vss dir=inout}
L 4 80 210 100 210 {}
T {vss} 75 204 0 1 0.2 0.2 {}
T {@symname} -60 235 0 0 0.3 0.3 {}
T {@name} -60 -255 0 0 0.3 0.3 {}
