v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank: LC load of the quad with a 2-bit capacitor bank} -400 -420 0 0 0.5 0.5 {}
T {tune1 is the MSB, code 2 centres the carrier at tt} -400 -360 0 0 0.25 0.25 {}
C {iopin.sym} -360 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -360 30 0 0 {name=p1 lab=out_p}
C {iopin.sym} -360 60 0 0 {name=p2 lab=out_n}
C {ipin.sym} -360 90 0 0 {name=p3 lab=tune1}
C {ipin.sym} -360 120 0 0 {name=p4 lab=tune0}
C {iopin.sym} -360 150 0 0 {name=p5 lab=vss}
C {ind.sym} 0 0 0 0 {name=L1 value=3.5n m=1 spiceprefix=X
format="@spiceprefix@name @pinlist coil"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=out_p}
T {lumped coil, Q 10 at the carrier} 40 45 0 0 0.2 0.2 {}
C {ind.sym} 360 0 0 0 {name=L2 value=3.5n m=1 spiceprefix=X
format="@spiceprefix@name @pinlist coil"}
C {lab_pin.sym} 360 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 360 30 0 1 {name=l4 lab=out_n}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CF1
model=cap_cmim w=26u l=26.5u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=out_p}
C {lab_pin.sym} 720 30 0 1 {name=l6 lab=cm}
T {fixed 1.03 pF} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=CF2
model=cap_cmim w=26u l=26.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l7 lab=out_n}
C {lab_pin.sym} 1080 30 0 1 {name=l8 lab=cm}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RCM
w=10u l=1.3u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l9 lab=cm}
C {lab_pin.sym} 1440 30 0 1 {name=l10 lab=vdd}
T {damps the common mode, carries no differential current} 1480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CA0
model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l11 lab=out_p}
C {lab_pin.sym} 0 290 0 1 {name=l12 lab=a0}
T {LSB 150 fF a side} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 260 0 0 {name=CB0
model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 360 230 0 1 {name=l13 lab=out_n}
C {lab_pin.sym} 360 290 0 1 {name=l14 lab=b0}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MS0
l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 740 230 0 1 {name=l15 lab=a0}
C {lab_pin.sym} 700 260 0 0 {name=l16 lab=tune0}
C {lab_pin.sym} 740 290 0 1 {name=l17 lab=b0}
C {lab_pin.sym} 740 260 0 1 {name=l18 lab=vss}
T {series switch, 31 ohm on, Q 35} 760 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 260 0 0 {name=RA0
w=0.5u l=20u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1080 230 0 1 {name=l19 lab=a0}
C {lab_pin.sym} 1080 290 0 1 {name=l20 lab=vss}
T {switch nodes held at 0 V} 1120 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 260 0 0 {name=RB0
w=0.5u l=20u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1440 230 0 1 {name=l21 lab=b0}
C {lab_pin.sym} 1440 290 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CA1
model=cap_cmim w=10u l=10u m=2 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l23 lab=out_p}
C {lab_pin.sym} 0 550 0 1 {name=l24 lab=a1}
T {MSB 300 fF a side} 40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 520 0 0 {name=CB1
model=cap_cmim w=10u l=10u m=2 spiceprefix=X}
C {lab_pin.sym} 360 490 0 1 {name=l25 lab=out_n}
C {lab_pin.sym} 360 550 0 1 {name=l26 lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MS1
l=0.13u w=20u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 740 490 0 1 {name=l27 lab=a1}
C {lab_pin.sym} 700 520 0 0 {name=l28 lab=tune1}
C {lab_pin.sym} 740 550 0 1 {name=l29 lab=b1}
C {lab_pin.sym} 740 520 0 1 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 1080 520 0 0 {name=RA1
w=0.5u l=20u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1080 490 0 1 {name=l31 lab=a1}
C {lab_pin.sym} 1080 550 0 1 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 1440 520 0 0 {name=RB1
w=0.5u l=20u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1440 490 0 1 {name=l33 lab=b1}
C {lab_pin.sym} 1440 550 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l35 lab=out_p}
C {lab_pin.sym} 0 810 0 1 {name=l36 lab=vss}
T {coil to bank, 100 um} 40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 780 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 360 750 0 1 {name=l37 lab=out_n}
C {lab_pin.sym} 360 810 0 1 {name=l38 lab=vss}
T {no vss pin, so switch bodies and bias go to the substrate} 760 825 0 0 0.2 0.2 {}
