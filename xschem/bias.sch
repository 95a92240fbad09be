v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: constant-gm reference in weak inversion with start-up} -400 -420 0 0 0.5 0.5 {}
T {current follows T/R; every output is a mirror of the core current} -400 -360 0 0 0.25 0.25 {}
C {iopin.sym} -360 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -360 30 0 0 {name=p1 lab=vss}
C {opin.sym} -360 60 0 0 {name=p2 lab=vb}
C {opin.sym} -360 90 0 0 {name=p3 lab=vt}
C {opin.sym} -360 120 0 0 {name=p4 lab=vcm}
C {opin.sym} -360 150 0 0 {name=p5 lab=vq}
C {opin.sym} -360 180 0 0 {name=p6 lab=vsw}
C {opin.sym} -360 210 0 0 {name=p7 lab=ivga}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=1u w=10u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=n1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {core 1x: 0.6 uA/sq keeps it in weak inversion} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=M2
l=1u w=10u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=pg}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 380 30 0 1 {name=l7 lab=ns}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {core 8x: dVgs = n UT ln 8, about 73 mV} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M3
l=1u w=5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=pg}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {core PMOS diode, 6 uA a finger unit} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M4
l=1u w=5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=n1}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
T {core PMOS mirror 1:1} 1120 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R1
w=1u l=13u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l17 lab=ns}
C {lab_pin.sym} 1440 30 0 1 {name=l18 lab=vss}
T {core resistor 3.4 kohm: I = n UT ln 8 / R, 25 uA at tt} 1480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MS1
l=30u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=su}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l22 lab=vdd}
T {start-up pull-up, 0.3 uA} 1840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MS2
l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=su}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=n1}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l26 lab=vss}
T {start-up sense: I0/4 swamps the pull-up} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=MS3
l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 380 230 0 1 {name=l27 lab=pg}
C {lab_pin.sym} 340 260 0 0 {name=l28 lab=su}
C {lab_pin.sym} 380 290 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 380 260 0 1 {name=l30 lab=vss}
T {start-up kick into the PMOS gate} 400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 260 0 0 {name=CP
model=cap_cmim w=30u l=30u m=8 spiceprefix=X}
C {lab_pin.sym} 720 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 720 290 0 1 {name=l32 lab=pg}
T {PMOS gate line held to VDD, 11 pF: supply rejection, and a supply ramp alone must not start the core} 760 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 260 0 0 {name=CN
model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 230 0 1 {name=l33 lab=n1}
C {lab_pin.sym} 1080 290 0 1 {name=l34 lab=vss}
T {NMOS gate line held to vss, 1.4 pF} 1120 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=M5
l=1u w=5u ng=1 m=104 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1460 290 0 1 {name=l35 lab=vb}
C {lab_pin.sym} 1420 260 0 0 {name=l36 lab=pg}
C {lab_pin.sym} 1460 230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1460 260 0 1 {name=l38 lab=vdd}
T {array reference, IT is 270/16 of it} 1480 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=M6
l=4u w=24u ng=2 m=16 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=4.56p ps=49.36u pd=24.76u}
C {lab_pin.sym} 1820 230 0 1 {name=l39 lab=vb}
C {lab_pin.sym} 1780 260 0 0 {name=l40 lab=vb}
C {lab_pin.sym} 1820 290 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1820 260 0 1 {name=l42 lab=vss}
T {replica of 16 array units drives vb directly, 1/gm about 0.2 kohm at tt} 1840 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 520 0 0 {name=CF
model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 360 490 0 1 {name=l45 lab=vb}
C {lab_pin.sym} 360 550 0 1 {name=l46 lab=vss}
T {vb decoupling at the replica, beside about 200 pF of array gate} 400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=M7
l=1u w=5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 740 550 0 1 {name=l47 lab=vt}
C {lab_pin.sym} 700 520 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 740 490 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 740 520 0 1 {name=l50 lab=vdd}
T {LO buffer tail reference, 50 uA} 760 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=M8
l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1100 490 0 1 {name=l51 lab=vt}
C {lab_pin.sym} 1060 520 0 0 {name=l52 lab=vt}
C {lab_pin.sym} 1100 550 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1100 520 0 1 {name=l54 lab=vss}
T {tail reference diode, tail uses L 1 um} 1120 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 520 0 0 {name=RQ
w=1u l=8u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1440 490 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1440 550 0 1 {name=l56 lab=vq}
T {vq filter 2 kohm from VDD} 1480 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 520 0 0 {name=CQ
model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 490 0 1 {name=l57 lab=vq}
C {lab_pin.sym} 1800 550 0 1 {name=l58 lab=vss}
T {vq filter 0.6 pF, 2 ns} 1840 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M15
l=1u w=5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 20 810 0 1 {name=l59 lab=pgs}
C {lab_pin.sym} -20 780 0 0 {name=l60 lab=pgs}
C {lab_pin.sym} 20 750 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l90 lab=vdd}
T {M9's own gate line, a copy of the core diode M3, so vsw steps through CB never reach pg} 40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 780 0 0 {name=M9
l=1u w=5u ng=1 m=524 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 380 810 0 1 {name=l61 lab=vsw}
C {lab_pin.sym} 340 780 0 0 {name=l62 lab=pgs}
C {lab_pin.sym} 380 750 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 380 780 0 1 {name=l64 lab=vdd}
T {vsw supply, 3.2 mA at tt, at least 150 mV of Vds at slow} 400 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=M10
l=0.3u w=2.5u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 740 750 0 1 {name=l65 lab=vsw}
C {lab_pin.sym} 700 780 0 0 {name=l66 lab=vsw}
C {lab_pin.sym} 740 810 0 1 {name=l67 lab=nl}
C {lab_pin.sym} 740 780 0 1 {name=l68 lab=vss}
T {replica switch, unit current density: vsw is the drain level plus a switch Vgs} 760 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 780 0 0 {name=M11
l=0.5u w=10u ng=1 m=80 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1100 750 0 1 {name=l69 lab=nl}
C {lab_pin.sym} 1060 780 0 0 {name=l70 lab=nl}
C {lab_pin.sym} 1100 810 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1100 780 0 1 {name=l72 lab=vss}
T {unit drain level, 0.31 to 0.37 V over the corners} 1120 825 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 780 0 0 {name=CS
model=cap_cmim w=50u l=50u m=10 spiceprefix=X}
C {lab_pin.sym} 1440 750 0 1 {name=l73 lab=vsw}
C {lab_pin.sym} 1440 810 0 1 {name=l74 lab=vss}
T {vsw reservoir 39 pF, about 30 mV droop for a full-array step at slow} 1480 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=M12
l=1u w=5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1820 810 0 1 {name=l75 lab=vcm}
C {lab_pin.sym} 1780 780 0 0 {name=l76 lab=pg}
C {lab_pin.sym} 1820 750 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1820 780 0 1 {name=l78 lab=vdd}
T {LO input common mode} 1840 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M13
l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1010 0 1 {name=l79 lab=vcm}
C {lab_pin.sym} -20 1040 0 0 {name=l80 lab=vcm}
C {lab_pin.sym} 20 1070 0 1 {name=l81 lab=cm}
C {lab_pin.sym} 20 1040 0 1 {name=l82 lab=vss}
T {LO pair Vgs at 12 uA} 40 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1040 0 0 {name=M14
l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 380 1010 0 1 {name=l83 lab=cm}
C {lab_pin.sym} 340 1040 0 0 {name=l84 lab=cm}
C {lab_pin.sym} 380 1070 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 380 1040 0 1 {name=l86 lab=vss}
T {LO tail headroom, vcm 0.9 V at tt} 400 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 1040 0 0 {name=CB
model=cap_cmim w=50u l=50u m=10 spiceprefix=X}
C {lab_pin.sym} 720 1010 0 1 {name=l87 lab=vsw}
C {lab_pin.sym} 720 1070 0 1 {name=l88 lab=pgs}
T {39 pF from vsw to M9's gate: a vsw droop turns M9 up, so vsw recovers within a sample; M15's 1/gm sets a 0.1 us corner} 760 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1040 0 0 {name=M16
l=1u w=10u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 1100 1010 0 1 {name=l91 lab=pgs}
C {lab_pin.sym} 1060 1040 0 0 {name=l92 lab=n1}
C {lab_pin.sym} 1100 1070 0 1 {name=l93 lab=ns2}
C {lab_pin.sym} 1100 1040 0 1 {name=l94 lab=vss}
T {copy of the core's M2 branch: same Vds, so M15 carries the core current exactly} 1120 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 1040 0 0 {name=R2
w=1u l=13u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1440 1010 0 1 {name=l95 lab=ns2}
C {lab_pin.sym} 1440 1070 0 1 {name=l96 lab=vss}
T {copy of the core resistor R1 under M16} 1480 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1040 0 0 {name=M17
l=1u w=5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {lab_pin.sym} 1820 1070 0 1 {name=l97 lab=ivga}
C {lab_pin.sym} 1780 1040 0 0 {name=l98 lab=pg}
C {lab_pin.sym} 1820 1010 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1820 1040 0 1 {name=l100 lab=vdd}
T {VGA reference, about 100 uA at tt, sunk by the VGA's own mirror} 1840 1085 0 0 0.2 0.2 {}
