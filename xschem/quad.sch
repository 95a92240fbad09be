v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad: double-balanced Gilbert quad} -400 -420 0 0 0.5 0.5 {}
T {gates AC-coupled from lobuf and biased at VDD} -400 -360 0 0 0.25 0.25 {}
C {iopin.sym} -360 0 0 0 {name=p0 lab=ifp}
C {iopin.sym} -360 30 0 0 {name=p1 lab=ifn}
C {ipin.sym} -360 60 0 0 {name=p2 lab=lo_p}
C {ipin.sym} -360 90 0 0 {name=p3 lab=lo_n}
C {iopin.sym} -360 120 0 0 {name=p4 lab=out_p}
C {iopin.sym} -360 150 0 0 {name=p5 lab=out_n}
C {iopin.sym} -360 180 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.2u w=200u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=44p ad=44p ps=242.2u pd=242.2u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=lo_p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ifp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {L 0.2 um for the lower Vt} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M2
l=0.2u w=200u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=44p ad=44p ps=242.2u pd=242.2u}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=out_n}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=lo_n}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=ifp}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {Vgs 0.58 V at 3.5 mA, ss -30 C} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M3
l=0.2u w=200u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=44p ad=44p ps=242.2u pd=242.2u}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=out_n}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=lo_p}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=ifn}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {40 um fingers, wider ones lower Vt but add gate resistance} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M4
l=0.2u w=200u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=44p ad=44p ps=242.2u pd=242.2u}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=out_p}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=lo_n}
C {lab_pin.sym} 1100 30 0 1 {name=l15 lab=ifn}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 260 0 0 {name=C1 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l17 lab=ifp}
C {lab_pin.sym} 0 290 0 1 {name=l18 lab=vss}
T {ifp bus past 20 switch cells, 400 um} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 260 0 0 {name=C2 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 360 230 0 1 {name=l19 lab=ifn}
C {lab_pin.sym} 360 290 0 1 {name=l20 lab=vss}
T {ifn bus, 400 um} 400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 260 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l21 lab=lo_p}
C {lab_pin.sym} 720 290 0 1 {name=l22 lab=vss}
T {gate strap, 100 um} 760 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 260 0 0 {name=C4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1080 230 0 1 {name=l23 lab=lo_n}
C {lab_pin.sym} 1080 290 0 1 {name=l24 lab=vss}
T {gate strap, 100 um} 1120 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 260 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1440 230 0 1 {name=l25 lab=out_p}
C {lab_pin.sym} 1440 290 0 1 {name=l26 lab=vss}
T {route to the tank, 150 um wide} 1480 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 260 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1800 230 0 1 {name=l27 lab=out_n}
C {lab_pin.sym} 1800 290 0 1 {name=l28 lab=vss}
T {route to the tank, 150 um wide} 1840 305 0 0 0.2 0.2 {}
