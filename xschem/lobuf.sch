v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lobuf: CML LO buffer for the quad gates} -400 -420 0 0 0.5 0.5 {}
T {input terminated and AC-coupled, outputs AC-coupled and biased at vq} -400 -360 0 0 0.25 0.25 {}
C {iopin.sym} -360 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -360 30 0 0 {name=p1 lab=vss}
C {ipin.sym} -360 60 0 0 {name=p2 lab=in_p}
C {ipin.sym} -360 90 0 0 {name=p3 lab=in_n}
C {opin.sym} -360 120 0 0 {name=p4 lab=lo_p}
C {opin.sym} -360 150 0 0 {name=p5 lab=lo_n}
C {ipin.sym} -360 180 0 0 {name=p6 lab=vt}
C {ipin.sym} -360 210 0 0 {name=p7 lab=vcm}
C {ipin.sym} -360 240 0 0 {name=p8 lab=vq}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RT
w=10u l=3.6u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=in_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=in_n}
T {100 ohm termination} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=CI1
model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l3 lab=gp}
C {lab_pin.sym} 360 30 0 1 {name=l4 lab=in_p}
T {input coupling 1.35 pF} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CI2
model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=gn}
C {lab_pin.sym} 720 30 0 1 {name=l6 lab=in_n}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=RB1
w=0.5u l=10u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l7 lab=vcm}
C {lab_pin.sym} 1080 30 0 1 {name=l8 lab=gp}
T {5.3 kohm, 22 MHz corner} 1120 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=RB2
w=0.5u l=10u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l9 lab=vcm}
C {lab_pin.sym} 1440 30 0 1 {name=l10 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1
l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.92p ad=9.12p ps=63.64u pd=51.04u}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=dn}
C {lab_pin.sym} -20 260 0 0 {name=l12 lab=gp}
C {lab_pin.sym} 20 290 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 20 260 0 1 {name=l14 lab=vss}
T {switches fully at +-0.22 V} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=M2
l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.92p ad=9.12p ps=63.64u pd=51.04u}
C {lab_pin.sym} 380 230 0 1 {name=l15 lab=dp}
C {lab_pin.sym} 340 260 0 0 {name=l16 lab=gn}
C {lab_pin.sym} 380 290 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 380 260 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MT
l=1u w=4u ng=1 m=116 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 740 230 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 700 260 0 0 {name=l20 lab=vt}
C {lab_pin.sym} 740 290 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 740 260 0 1 {name=l22 lab=vss}
T {116 x the vt reference, 5.1 mA at tt, as the tail sits 0.3 V below the reference's Vds} 760 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 260 0 0 {name=RL1
w=4u l=3.2u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1080 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1080 290 0 1 {name=l24 lab=dp}
T {225 ohm load} 1120 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 260 0 0 {name=RL2
w=4u l=3.2u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1440 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1440 290 0 1 {name=l26 lab=dn}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CC1
model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=l27 lab=lo_p}
C {lab_pin.sym} 0 550 0 1 {name=l28 lab=dp}
T {3.75 pF, bottom plate on the drain} 40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 520 0 0 {name=CC2
model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 360 490 0 1 {name=l29 lab=lo_n}
C {lab_pin.sym} 360 550 0 1 {name=l30 lab=dn}
C {sg13g2_pr/rppd.sym} 720 520 0 0 {name=RQ1
w=0.5u l=5.5u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 720 490 0 1 {name=l31 lab=vq}
C {lab_pin.sym} 720 550 0 1 {name=l32 lab=lo_p}
T {3 kohm, quad gates at vq} 760 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 520 0 0 {name=RQ2
w=0.5u l=5.5u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1080 490 0 1 {name=l33 lab=vq}
C {lab_pin.sym} 1080 550 0 1 {name=l34 lab=lo_n}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=C1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l35 lab=dp}
C {lab_pin.sym} 0 810 0 1 {name=l36 lab=vss}
T {drain route 20 fF, CC bottom plate 20 fF} 40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 780 0 0 {name=C2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 360 750 0 1 {name=l37 lab=dn}
C {lab_pin.sym} 360 810 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 780 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 720 750 0 1 {name=l39 lab=lo_p}
C {lab_pin.sym} 720 810 0 1 {name=l40 lab=vss}
T {gate line to the quad, 100 um} 760 825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 780 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1080 750 0 1 {name=l41 lab=lo_n}
C {lab_pin.sym} 1080 810 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 780 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1440 750 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 1440 810 0 1 {name=l44 lab=vss}
T {tail node, short} 1480 825 0 0 0.2 0.2 {}
