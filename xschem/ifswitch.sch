v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ifswitch: three-way tap switch with latches} -400 -420 0 0 0.5 0.5 {}
T {a clocked inverter per path is the latch: it follows its input while clk is low} -400 -360 0 0 0.25 0.25 {}
T {and its output b holds on the driver gates while clk is high; drivers on vsw set the switch gates} -400 -330 0 0 0.25 0.25 {}
T {latches, drivers and switches scale with the parameter units (m = units)} -400 -300 0 0 0.25 0.25 {}
C {iopin.sym} -360 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -360 30 0 0 {name=p1 lab=vss}
C {iopin.sym} -360 60 0 0 {name=p2 lab=vsw}
C {ipin.sym} -360 90 0 0 {name=p3 lab=clk}
C {ipin.sym} -360 120 0 0 {name=p4 lab=p}
C {ipin.sym} -360 150 0 0 {name=p5 lab=n}
C {ipin.sym} -360 180 0 0 {name=p6 lab=d}
C {iopin.sym} -360 210 0 0 {name=p7 lab=tap}
C {iopin.sym} -360 240 0 0 {name=p8 lab=ifp}
C {iopin.sym} -360 270 0 0 {name=p9 lab=ifn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC1
l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {clock inverter: clkb for the latch NMOS of all three paths} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MC2
l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=clkb}
C {lab_pin.sym} 340 0 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 380 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l10 lab=vdd}
T {clock inverter PMOS, 2x for equal edges} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MKp1
l=0.13u w=0.4u ng=1 m=units model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 290 0 1 {name=l13 lab=kp}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=p}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l16 lab=vdd}
T {latch input PMOS, 0.4 um a unit so the latch scales with its load} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MKp2
l=0.13u w=0.4u ng=1 m=units model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 380 290 0 1 {name=l19 lab=bp}
C {lab_pin.sym} 340 260 0 0 {name=l20 lab=clk}
C {lab_pin.sym} 380 230 0 1 {name=l21 lab=kp}
C {lab_pin.sym} 380 260 0 1 {name=l22 lab=vdd}
T {latch clock PMOS, conducts while clk is low} 400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MKp3
l=0.13u w=0.2u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 740 230 0 1 {name=l25 lab=bp}
C {lab_pin.sym} 700 260 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 740 290 0 1 {name=l27 lab=mp}
C {lab_pin.sym} 740 260 0 1 {name=l28 lab=vss}
T {latch clock NMOS, conducts while clkb is high} 760 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=MKp4
l=0.13u w=0.2u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 1100 230 0 1 {name=l31 lab=mp}
C {lab_pin.sym} 1060 260 0 0 {name=l32 lab=p}
C {lab_pin.sym} 1100 290 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1100 260 0 1 {name=l34 lab=vss}
T {latch input NMOS, half the PMOS width for equal edges} 1120 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MDp1
l=0.13u w=0.2u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 740 490 0 1 {name=l37 lab=gp}
C {lab_pin.sym} 700 520 0 0 {name=l38 lab=bp}
C {lab_pin.sym} 740 550 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 740 520 0 1 {name=l40 lab=vss}
T {driver pull-down 0.2 um a unit: the old gate falls about 20 ps after the new one rises} 760 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=MDp2
l=0.13u w=2u ng=1 m=units model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1100 550 0 1 {name=l43 lab=gp}
C {lab_pin.sym} 1060 520 0 0 {name=l44 lab=bp}
C {lab_pin.sym} 1100 490 0 1 {name=l45 lab=vsw}
C {lab_pin.sym} 1100 520 0 1 {name=l46 lab=vsw}
T {driver pull-up on vsw in its own well, 2 um a unit} 1120 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=MSP
l=0.3u w=2.5u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1460 490 0 1 {name=l49 lab=ifp}
C {lab_pin.sym} 1420 520 0 0 {name=l50 lab=gp}
C {lab_pin.sym} 1460 550 0 1 {name=l51 lab=tap}
C {lab_pin.sym} 1460 520 0 1 {name=l52 lab=vss}
T {+1 switch 2.5/0.3 um a unit: about 0.6 V of Vgs at slow, so vsw sits 0.17 V below VDD} 1480 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MKn1
l=0.13u w=0.4u ng=1 m=units model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 810 0 1 {name=l55 lab=kn}
C {lab_pin.sym} -20 780 0 0 {name=l56 lab=n}
C {lab_pin.sym} 20 750 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l58 lab=vdd}
T {latch input PMOS, 0.4 um a unit so the latch scales with its load} 40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 780 0 0 {name=MKn2
l=0.13u w=0.4u ng=1 m=units model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 380 810 0 1 {name=l61 lab=bn}
C {lab_pin.sym} 340 780 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 380 750 0 1 {name=l63 lab=kn}
C {lab_pin.sym} 380 780 0 1 {name=l64 lab=vdd}
T {latch clock PMOS, conducts while clk is low} 400 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=MKn3
l=0.13u w=0.2u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 740 750 0 1 {name=l67 lab=bn}
C {lab_pin.sym} 700 780 0 0 {name=l68 lab=clkb}
C {lab_pin.sym} 740 810 0 1 {name=l69 lab=mn}
C {lab_pin.sym} 740 780 0 1 {name=l70 lab=vss}
T {latch clock NMOS, conducts while clkb is high} 760 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 780 0 0 {name=MKn4
l=0.13u w=0.2u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 1100 750 0 1 {name=l73 lab=mn}
C {lab_pin.sym} 1060 780 0 0 {name=l74 lab=n}
C {lab_pin.sym} 1100 810 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1100 780 0 1 {name=l76 lab=vss}
T {latch input NMOS, half the PMOS width for equal edges} 1120 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=MDn1
l=0.13u w=0.2u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 740 1010 0 1 {name=l79 lab=gn}
C {lab_pin.sym} 700 1040 0 0 {name=l80 lab=bn}
C {lab_pin.sym} 740 1070 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 740 1040 0 1 {name=l82 lab=vss}
T {driver pull-down 0.2 um a unit: the old gate falls about 20 ps after the new one rises} 760 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1040 0 0 {name=MDn2
l=0.13u w=2u ng=1 m=units model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1100 1070 0 1 {name=l85 lab=gn}
C {lab_pin.sym} 1060 1040 0 0 {name=l86 lab=bn}
C {lab_pin.sym} 1100 1010 0 1 {name=l87 lab=vsw}
C {lab_pin.sym} 1100 1040 0 1 {name=l88 lab=vsw}
T {driver pull-up on vsw in its own well, 2 um a unit} 1120 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=MSN
l=0.3u w=2.5u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 1460 1010 0 1 {name=l91 lab=ifn}
C {lab_pin.sym} 1420 1040 0 0 {name=l92 lab=gn}
C {lab_pin.sym} 1460 1070 0 1 {name=l93 lab=tap}
C {lab_pin.sym} 1460 1040 0 1 {name=l94 lab=vss}
T {-1 switch: same as +1 so the tap drain matches} 1480 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MKd1
l=0.13u w=0.4u ng=1 m=units model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 1330 0 1 {name=l97 lab=kd}
C {lab_pin.sym} -20 1300 0 0 {name=l98 lab=d}
C {lab_pin.sym} 20 1270 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l100 lab=vdd}
T {latch input PMOS, 0.4 um a unit so the latch scales with its load} 40 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1300 0 0 {name=MKd2
l=0.13u w=0.4u ng=1 m=units model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 380 1330 0 1 {name=l103 lab=bd}
C {lab_pin.sym} 340 1300 0 0 {name=l104 lab=clk}
C {lab_pin.sym} 380 1270 0 1 {name=l105 lab=kd}
C {lab_pin.sym} 380 1300 0 1 {name=l106 lab=vdd}
T {latch clock PMOS, conducts while clk is low} 400 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=MKd3
l=0.13u w=0.2u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 740 1270 0 1 {name=l109 lab=bd}
C {lab_pin.sym} 700 1300 0 0 {name=l110 lab=clkb}
C {lab_pin.sym} 740 1330 0 1 {name=l111 lab=md}
C {lab_pin.sym} 740 1300 0 1 {name=l112 lab=vss}
T {latch clock NMOS, conducts while clkb is high} 760 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1300 0 0 {name=MKd4
l=0.13u w=0.2u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 1100 1270 0 1 {name=l115 lab=md}
C {lab_pin.sym} 1060 1300 0 0 {name=l116 lab=d}
C {lab_pin.sym} 1100 1330 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1100 1300 0 1 {name=l118 lab=vss}
T {latch input NMOS, half the PMOS width for equal edges} 1120 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1560 0 0 {name=MDd1
l=0.13u w=0.2u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 740 1530 0 1 {name=l121 lab=gd}
C {lab_pin.sym} 700 1560 0 0 {name=l122 lab=bd}
C {lab_pin.sym} 740 1590 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 740 1560 0 1 {name=l124 lab=vss}
T {driver pull-down 0.2 um a unit: the old gate falls about 20 ps after the new one rises} 760 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1560 0 0 {name=MDd2
l=0.13u w=2u ng=1 m=units model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1100 1590 0 1 {name=l127 lab=gd}
C {lab_pin.sym} 1060 1560 0 0 {name=l128 lab=bd}
C {lab_pin.sym} 1100 1530 0 1 {name=l129 lab=vsw}
C {lab_pin.sym} 1100 1560 0 1 {name=l130 lab=vsw}
T {driver pull-up on vsw in its own well, 2 um a unit} 1120 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1560 0 0 {name=MSDP
l=0.3u w=1.32u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.449p ad=0.449p ps=3.32u pd=3.32u}
C {lab_pin.sym} 1460 1530 0 1 {name=l133 lab=ifp}
C {lab_pin.sym} 1420 1560 0 0 {name=l134 lab=gd}
C {lab_pin.sym} 1460 1590 0 1 {name=l135 lab=tap}
C {lab_pin.sym} 1460 1560 0 1 {name=l136 lab=vss}
T {dump half to ifp: 1.32 um a unit, 6 % over half the +1 switch, so that the narrow device holds the unit drain at its +1 level} 1480 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1760 0 0 {name=MSDN
l=0.3u w=1.32u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.449p ad=0.449p ps=3.32u pd=3.32u}
C {lab_pin.sym} 1460 1730 0 1 {name=l137 lab=ifn}
C {lab_pin.sym} 1420 1760 0 0 {name=l138 lab=gd}
C {lab_pin.sym} 1460 1790 0 1 {name=l139 lab=tap}
C {lab_pin.sym} 1460 1760 0 1 {name=l140 lab=vss}
T {dump half to ifn: the dumped current returns through the quad as common mode, so the quad's current stays constant} 1480 1805 0 0 0.2 0.2 {}
