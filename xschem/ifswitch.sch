v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ifswitch: three-way tap switch with latches} -400 -420 0 0 0.5 0.5 {}
T {latches open while clk is low and hold on node a while it is high} -400 -360 0 0 0.25 0.25 {}
T {drivers on vsw put the switches in saturation} -400 -330 0 0 0.25 0.25 {}
T {drivers and switches scale with the parameter units (m = units)} -400 -300 0 0 0.25 0.25 {}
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
l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {clock inverter, drives 6 TG gates} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MC2
l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {clock inverter, 2x for equal edges} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MTp1
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=ap}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 740 30 0 1 {name=l11 lab=p}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {latch p: TG, open while clk low; node a holds for half a period} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=MTp2
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=ap}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=p}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
T {latch p: input TG, PMOS half} 1120 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MIp1
l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1460 -30 0 1 {name=l17 lab=qbp}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=ap}
C {lab_pin.sym} 1460 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vss}
T {latch p: drives up to 31 x 1.75 um of driver gate in 100 ps} 1480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MIp2
l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=qbp}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=ap}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdd}
T {latch p: 2x NMOS for equal edges} 1840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MDp1
l=0.4u w=0.15u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=gp}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=qbp}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vss}
T {driver p: weak pull-down, about 400 ps, so break comes after make} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=MDp2
l=0.13u w=1u ng=1 m=units model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 380 290 0 1 {name=l29 lab=gp}
C {lab_pin.sym} 340 260 0 0 {name=l30 lab=qbp}
C {lab_pin.sym} 380 230 0 1 {name=l31 lab=vsw}
C {lab_pin.sym} 380 260 0 1 {name=l32 lab=vsw}
T {driver p: on vsw in its own well, 50 ps pull-up} 400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 260 0 0 {name=MTn1
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 740 230 0 1 {name=l33 lab=an}
C {lab_pin.sym} 700 260 0 0 {name=l34 lab=clkb}
C {lab_pin.sym} 740 290 0 1 {name=l35 lab=n}
C {lab_pin.sym} 740 260 0 1 {name=l36 lab=vss}
T {latch n: TG, open while clk low; node a holds for half a period} 760 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=MTn2
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1100 290 0 1 {name=l37 lab=an}
C {lab_pin.sym} 1060 260 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 1100 230 0 1 {name=l39 lab=n}
C {lab_pin.sym} 1100 260 0 1 {name=l40 lab=vdd}
T {latch n: input TG, PMOS half} 1120 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=MIn1
l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1460 230 0 1 {name=l41 lab=qbn}
C {lab_pin.sym} 1420 260 0 0 {name=l42 lab=an}
C {lab_pin.sym} 1460 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1460 260 0 1 {name=l44 lab=vss}
T {latch n: drives up to 31 x 1.75 um of driver gate in 100 ps} 1480 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MIn2
l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1820 290 0 1 {name=l45 lab=qbn}
C {lab_pin.sym} 1780 260 0 0 {name=l46 lab=an}
C {lab_pin.sym} 1820 230 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1820 260 0 1 {name=l48 lab=vdd}
T {latch n: 2x NMOS for equal edges} 1840 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MDn1
l=0.4u w=0.15u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=gn}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=qbn}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=vss}
T {driver n: weak pull-down, about 400 ps, so break comes after make} 40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=MDn2
l=0.13u w=1u ng=1 m=units model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 380 550 0 1 {name=l53 lab=gn}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=qbn}
C {lab_pin.sym} 380 490 0 1 {name=l55 lab=vsw}
C {lab_pin.sym} 380 520 0 1 {name=l56 lab=vsw}
T {driver n: on vsw in its own well, 50 ps pull-up} 400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MTd1
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 740 490 0 1 {name=l57 lab=ad}
C {lab_pin.sym} 700 520 0 0 {name=l58 lab=clkb}
C {lab_pin.sym} 740 550 0 1 {name=l59 lab=d}
C {lab_pin.sym} 740 520 0 1 {name=l60 lab=vss}
T {latch d: TG, open while clk low; node a holds for half a period} 760 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=MTd2
l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1100 550 0 1 {name=l61 lab=ad}
C {lab_pin.sym} 1060 520 0 0 {name=l62 lab=clk}
C {lab_pin.sym} 1100 490 0 1 {name=l63 lab=d}
C {lab_pin.sym} 1100 520 0 1 {name=l64 lab=vdd}
T {latch d: input TG, PMOS half} 1120 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=MId1
l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1460 490 0 1 {name=l65 lab=qbd}
C {lab_pin.sym} 1420 520 0 0 {name=l66 lab=ad}
C {lab_pin.sym} 1460 550 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1460 520 0 1 {name=l68 lab=vss}
T {latch d: drives up to 31 x 1.75 um of driver gate in 100 ps} 1480 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MId2
l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1820 550 0 1 {name=l69 lab=qbd}
C {lab_pin.sym} 1780 520 0 0 {name=l70 lab=ad}
C {lab_pin.sym} 1820 490 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1820 520 0 1 {name=l72 lab=vdd}
T {latch d: 2x NMOS for equal edges} 1840 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MDd1
l=0.4u w=0.15u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=gd}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=qbd}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=vss}
T {driver d: weak pull-down, about 400 ps, so break comes after make} 40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 780 0 0 {name=MDd2
l=0.13u w=1u ng=1 m=units model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 380 810 0 1 {name=l77 lab=gd}
C {lab_pin.sym} 340 780 0 0 {name=l78 lab=qbd}
C {lab_pin.sym} 380 750 0 1 {name=l79 lab=vsw}
C {lab_pin.sym} 380 780 0 1 {name=l80 lab=vsw}
T {driver d: on vsw in its own well, 50 ps pull-up} 400 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=MSP
l=0.5u w=1u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 750 0 1 {name=l81 lab=ifp}
C {lab_pin.sym} 700 780 0 0 {name=l82 lab=gp}
C {lab_pin.sym} 740 810 0 1 {name=l83 lab=tap}
C {lab_pin.sym} 740 780 0 1 {name=l84 lab=vss}
T {+1 switch: weak inversion at 1 unit, L 0.5 for low DIBL} 760 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 780 0 0 {name=MSN
l=0.5u w=1u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1100 750 0 1 {name=l85 lab=ifn}
C {lab_pin.sym} 1060 780 0 0 {name=l86 lab=gn}
C {lab_pin.sym} 1100 810 0 1 {name=l87 lab=tap}
C {lab_pin.sym} 1100 780 0 1 {name=l88 lab=vss}
T {-1 switch: same as +1 so the tap drain matches} 1120 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 780 0 0 {name=MSD
l=0.5u w=1u ng=1 m=units model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1460 750 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1420 780 0 0 {name=l90 lab=gd}
C {lab_pin.sym} 1460 810 0 1 {name=l91 lab=tap}
C {lab_pin.sym} 1460 780 0 1 {name=l92 lab=vss}
T {dump switch: sized like the signal switches} 1480 825 0 0 0.2 0.2 {}
