v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd_rf dir=inout}
L 4 0 -100 0 -80 {}
T {vdd_rf} 4 -78 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} 4 66 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=in_p dir=in}
L 4 -100 -60 -80 -60 {}
T {in_p} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in_n dir=in}
L 4 -100 -40 -80 -40 {}
T {in_n} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out_p dir=out}
L 4 80 -20 100 -20 {}
T {out_p} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=out_n dir=out}
L 4 80 0 100 0 {}
T {out_n} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vga_code3 dir=in}
L 4 -100 0 -80 0 {}
T {vga_code3} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vga_code2 dir=in}
L 4 -100 20 -80 20 {}
T {vga_code2} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vga_code1 dir=in}
L 4 -100 40 -80 40 {}
T {vga_code1} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vga_code0 dir=in}
L 4 -100 60 -80 60 {}
T {vga_code0} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ivga dir=in}
L 4 -100 -20 -80 -20 {}
T {ivga} -75 -26 0 0 0.2 0.2 {}
T {@symname} -60 85 0 0 0.3 0.3 {}
T {@name} -60 -105 0 0 0.3 0.3 {}
