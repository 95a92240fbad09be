v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {quad: double-balanced Gilbert quad} -400 -420 0 0 0.5 0.5 {}
T {gates AC-coupled from lobuf and biased at VDD} -400 -360 0 0 0.25 0.25 {}
T {a cascoded keep-alive sink on each source keeps a side that loses its taps conducting} -400 -330 0 0 0.25 0.25 {}
C {iopin.sym} -360 0 0 0 {name=p0 lab=ifp}
C {iopin.sym} -360 30 0 0 {name=p1 lab=ifn}
C {ipin.sym} -360 60 0 0 {name=p2 lab=lo_p}
C {ipin.sym} -360 90 0 0 {name=p3 lab=lo_n}
C {iopin.sym} -360 120 0 0 {name=p4 lab=out_p}
C {iopin.sym} -360 150 0 0 {name=p5 lab=out_n}
C {iopin.sym} -360 180 0 0 {name=p6 lab=vss}
C {ipin.sym} -360 210 0 0 {name=p7 lab=vb}
C {ipin.sym} -360 240 0 0 {name=p8 lab=vsw}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MK1
l=4u w=24u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=4.56p ps=49.36u pd=24.76u}
C {lab_pin.sym} 20 490 0 1 {name=l29 lab=kp}
C {lab_pin.sym} -20 520 0 0 {name=l30 lab=vb}
C {lab_pin.sym} 20 550 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l32 lab=vss}
T {keep-alive sink, 8 array units on vb: 3 % of IT, each unit costs about 0.02 dB of carrier} 40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 520 0 0 {name=MK2
l=4u w=24u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=4.56p ps=49.36u pd=24.76u}
C {lab_pin.sym} 380 490 0 1 {name=l33 lab=kn}
C {lab_pin.sym} 340 520 0 0 {name=l34 lab=vb}
C {lab_pin.sym} 380 550 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 380 520 0 1 {name=l36 lab=vss}
T {same for ifn, so the two sinks cancel at the output} 400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MK3
l=0.3u w=2.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 740 490 0 1 {name=l37 lab=ifp}
C {lab_pin.sym} 700 520 0 0 {name=l38 lab=vsw}
C {lab_pin.sym} 740 550 0 1 {name=l39 lab=kp}
C {lab_pin.sym} 740 520 0 1 {name=l40 lab=vss}
T {cascode as an on switch: sink drain at the taps' level, ifp steps kept off vb} 760 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=MK4
l=0.3u w=2.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1100 490 0 1 {name=l41 lab=ifn}
C {lab_pin.sym} 1060 520 0 0 {name=l42 lab=vsw}
C {lab_pin.sym} 1100 550 0 1 {name=l43 lab=kn}
C {lab_pin.sym} 1100 520 0 1 {name=l44 lab=vss}
T {cascode for ifn} 1120 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 520 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1440 490 0 1 {name=l45 lab=kp}
C {lab_pin.sym} 1440 550 0 1 {name=l46 lab=vss}
T {sink to cascode, 80 um} 1480 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 520 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 490 0 1 {name=l47 lab=kn}
C {lab_pin.sym} 1800 550 0 1 {name=l48 lab=vss}
T {sink to cascode, 80 um} 1840 565 0 0 0.2 0.2 {}
