v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga: RF VGA, 10 dB steps by current bleeding on a pseudo-differential pair} -400 -420 0 0 0.5 0.5 {}
T {each group has its own drain node, so a step is a ratio of unit counts at any gm and frequency} -400 -360 0 0 0.25 0.25 {}
T {no tail: the input units' sources sit on vss, and the replica MR sets their current from ivga} -400 -330 0 0 0.25 0.25 {}
C {iopin.sym} -360 0 0 0 {name=p0 lab=vdd_rf}
C {iopin.sym} -360 30 0 0 {name=p1 lab=vss}
C {ipin.sym} -360 60 0 0 {name=p2 lab=in_p}
C {ipin.sym} -360 90 0 0 {name=p3 lab=in_n}
C {opin.sym} -360 120 0 0 {name=p4 lab=out_p}
C {opin.sym} -360 150 0 0 {name=p5 lab=out_n}
C {ipin.sym} -360 180 0 0 {name=p6 lab=vga_code3}
C {ipin.sym} -360 210 0 0 {name=p7 lab=vga_code2}
C {ipin.sym} -360 240 0 0 {name=p8 lab=vga_code1}
C {ipin.sym} -360 270 0 0 {name=p9 lab=vga_code0}
C {ipin.sym} -360 300 0 0 {name=p10 lab=ivga}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RLP
w=12u l=2.05u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=in_p}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=lcm}
T {on-chip 100 ohm load of the DAC tank in two halves} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 0 0 0 {name=RLN
w=12u l=2.05u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l3 lab=lcm}
C {lab_pin.sym} 360 30 0 1 {name=l4 lab=in_n}
T {} 400 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CLM
model=cap_cmim w=27u l=27u m=4 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=lcm}
C {lab_pin.sym} 720 30 0 1 {name=l6 lab=vss}
T {4.4 pF at the midpoint: 26 ohm of common mode at 2 fLO} 760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C1P
model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 1 {name=l7 lab=in_p}
C {lab_pin.sym} 1080 30 0 1 {name=l8 lab=gate_p}
T {1.35 pF over the gate; sets gain against the gate swing} 1120 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C1N
model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l9 lab=in_n}
C {lab_pin.sym} 1440 30 0 1 {name=l10 lab=gate_n}
T {} 1480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RBP
w=2u l=1.3u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l11 lab=ivga}
C {lab_pin.sym} 1800 30 0 1 {name=l12 lab=gate_p}
T {200 ohm gate feed: the common mode under 300 MHz goes to CB} 1840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 0 0 0 {name=RBN
w=2u l=1.3u m=1 b=0 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2160 -30 0 1 {name=l13 lab=ivga}
C {lab_pin.sym} 2160 30 0 1 {name=l14 lab=gate_n}
T {} 2200 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MR
l=0.35u w=1.1u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.374p ad=0.374p ps=2.88u pd=2.88u}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=ivga}
C {lab_pin.sym} -20 260 0 0 {name=l16 lab=ivga}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l18 lab=vss}
T {replica of 11 input units: each side runs 45x ivga} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 260 0 0 {name=CB
model=cap_cmim w=50u l=50u m=8 spiceprefix=X}
C {lab_pin.sym} 360 230 0 1 {name=l19 lab=ivga}
C {lab_pin.sym} 360 290 0 1 {name=l20 lab=vss}
T {30 pF: the gate bias node is an AC ground for the common mode} 400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MIP0
l=0.35u w=1.1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.374p ad=0.374p ps=2.88u pd=2.88u}
C {lab_pin.sym} 20 490 0 1 {name=l21 lab=xp0}
C {lab_pin.sym} -20 520 0 0 {name=l22 lab=gate_p}
C {lab_pin.sym} 20 550 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l24 lab=vss}
T {input unit 0.385 um2, L 0.35 um for a near square law; group 0 holds 1.9 um2} 40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 520 0 0 {name=MIN0
l=0.35u w=1.1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.374p ad=0.374p ps=2.88u pd=2.88u}
C {lab_pin.sym} 380 490 0 1 {name=l25 lab=xn0}
C {lab_pin.sym} 340 520 0 0 {name=l26 lab=gate_n}
C {lab_pin.sym} 380 550 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 380 520 0 1 {name=l28 lab=vss}
T {} 400 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=MCP0
l=0.13u w=1.2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 740 490 0 1 {name=l29 lab=out_n}
C {lab_pin.sym} 700 520 0 0 {name=l30 lab=vdd_rf}
C {lab_pin.sym} 740 550 0 1 {name=l31 lab=xp0}
C {lab_pin.sym} 740 520 0 1 {name=l32 lab=vss}
T {cascode near 8 uA/um at tt for a low Vgs at the burst peak} 760 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=MCN0
l=0.13u w=1.2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1100 490 0 1 {name=l33 lab=out_p}
C {lab_pin.sym} 1060 520 0 0 {name=l34 lab=vdd_rf}
C {lab_pin.sym} 1100 550 0 1 {name=l35 lab=xn0}
C {lab_pin.sym} 1100 520 0 1 {name=l36 lab=vss}
T {} 1120 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=MDP0
l=0.13u w=1.2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1460 490 0 1 {name=l37 lab=vdd_rf}
C {lab_pin.sym} 1420 520 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1460 550 0 1 {name=l39 lab=xp0}
C {lab_pin.sym} 1460 520 0 1 {name=l40 lab=vss}
T {dummy bleed, never on: same node load as the other groups} 1480 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=MDN0
l=0.13u w=1.2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1820 490 0 1 {name=l41 lab=vdd_rf}
C {lab_pin.sym} 1780 520 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1820 550 0 1 {name=l43 lab=xn0}
C {lab_pin.sym} 1820 520 0 1 {name=l44 lab=vss}
T {} 1840 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MIP1
l=0.35u w=1.1u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.374p ad=0.374p ps=2.88u pd=2.88u}
C {lab_pin.sym} 20 750 0 1 {name=l45 lab=xp1}
C {lab_pin.sym} -20 780 0 0 {name=l46 lab=gate_p}
C {lab_pin.sym} 20 810 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l48 lab=vss}
T {group 1: 11 of 500 units} 40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 780 0 0 {name=MIN1
l=0.35u w=1.1u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.374p ad=0.374p ps=2.88u pd=2.88u}
C {lab_pin.sym} 380 750 0 1 {name=l49 lab=xn1}
C {lab_pin.sym} 340 780 0 0 {name=l50 lab=gate_n}
C {lab_pin.sym} 380 810 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 380 780 0 1 {name=l52 lab=vss}
T {} 400 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=MCP1
l=0.13u w=1.2u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 740 750 0 1 {name=l53 lab=out_n}
C {lab_pin.sym} 700 780 0 0 {name=l54 lab=code3_b}
C {lab_pin.sym} 740 810 0 1 {name=l55 lab=xp1}
C {lab_pin.sym} 740 780 0 1 {name=l56 lab=vss}
T {cascode, off while its group bleeds} 760 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 780 0 0 {name=MCN1
l=0.13u w=1.2u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1100 750 0 1 {name=l57 lab=out_p}
C {lab_pin.sym} 1060 780 0 0 {name=l58 lab=code3_b}
C {lab_pin.sym} 1100 810 0 1 {name=l59 lab=xn1}
C {lab_pin.sym} 1100 780 0 1 {name=l60 lab=vss}
T {} 1120 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 780 0 0 {name=MDP1
l=0.13u w=1.2u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1460 750 0 1 {name=l61 lab=vdd_rf}
C {lab_pin.sym} 1420 780 0 0 {name=l62 lab=vga_code3}
C {lab_pin.sym} 1460 810 0 1 {name=l63 lab=xp1}
C {lab_pin.sym} 1460 780 0 1 {name=l64 lab=vss}
T {bleed to vdd_rf, same size as its cascode} 1480 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=MDN1
l=0.13u w=1.2u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1820 750 0 1 {name=l65 lab=vdd_rf}
C {lab_pin.sym} 1780 780 0 0 {name=l66 lab=vga_code3}
C {lab_pin.sym} 1820 810 0 1 {name=l67 lab=xn1}
C {lab_pin.sym} 1820 780 0 1 {name=l68 lab=vss}
T {} 1840 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MIP2
l=0.35u w=1.1u ng=1 m=34 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.374p ad=0.374p ps=2.88u pd=2.88u}
C {lab_pin.sym} 20 1010 0 1 {name=l69 lab=xp2}
C {lab_pin.sym} -20 1040 0 0 {name=l70 lab=gate_p}
C {lab_pin.sym} 20 1070 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l72 lab=vss}
T {group 2: 34 of 500 units} 40 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1040 0 0 {name=MIN2
l=0.35u w=1.1u ng=1 m=34 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.374p ad=0.374p ps=2.88u pd=2.88u}
C {lab_pin.sym} 380 1010 0 1 {name=l73 lab=xn2}
C {lab_pin.sym} 340 1040 0 0 {name=l74 lab=gate_n}
C {lab_pin.sym} 380 1070 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 380 1040 0 1 {name=l76 lab=vss}
T {} 400 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=MCP2
l=0.13u w=1.2u ng=1 m=34 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 740 1010 0 1 {name=l77 lab=out_n}
C {lab_pin.sym} 700 1040 0 0 {name=l78 lab=code2_b}
C {lab_pin.sym} 740 1070 0 1 {name=l79 lab=xp2}
C {lab_pin.sym} 740 1040 0 1 {name=l80 lab=vss}
T {cascode, off while its group bleeds} 760 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1040 0 0 {name=MCN2
l=0.13u w=1.2u ng=1 m=34 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1100 1010 0 1 {name=l81 lab=out_p}
C {lab_pin.sym} 1060 1040 0 0 {name=l82 lab=code2_b}
C {lab_pin.sym} 1100 1070 0 1 {name=l83 lab=xn2}
C {lab_pin.sym} 1100 1040 0 1 {name=l84 lab=vss}
T {} 1120 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=MDP2
l=0.13u w=1.2u ng=1 m=34 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1460 1010 0 1 {name=l85 lab=vdd_rf}
C {lab_pin.sym} 1420 1040 0 0 {name=l86 lab=vga_code2}
C {lab_pin.sym} 1460 1070 0 1 {name=l87 lab=xp2}
C {lab_pin.sym} 1460 1040 0 1 {name=l88 lab=vss}
T {bleed to vdd_rf, same size as its cascode} 1480 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=MDN2
l=0.13u w=1.2u ng=1 m=34 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1820 1010 0 1 {name=l89 lab=vdd_rf}
C {lab_pin.sym} 1780 1040 0 0 {name=l90 lab=vga_code2}
C {lab_pin.sym} 1820 1070 0 1 {name=l91 lab=xn2}
C {lab_pin.sym} 1820 1040 0 1 {name=l92 lab=vss}
T {} 1840 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MIP3
l=0.35u w=1.1u ng=1 m=108 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.374p ad=0.374p ps=2.88u pd=2.88u}
C {lab_pin.sym} 20 1270 0 1 {name=l93 lab=xp3}
C {lab_pin.sym} -20 1300 0 0 {name=l94 lab=gate_p}
C {lab_pin.sym} 20 1330 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l96 lab=vss}
T {group 3: 108 of 500 units} 40 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1300 0 0 {name=MIN3
l=0.35u w=1.1u ng=1 m=108 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.374p ad=0.374p ps=2.88u pd=2.88u}
C {lab_pin.sym} 380 1270 0 1 {name=l97 lab=xn3}
C {lab_pin.sym} 340 1300 0 0 {name=l98 lab=gate_n}
C {lab_pin.sym} 380 1330 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 380 1300 0 1 {name=l100 lab=vss}
T {} 400 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=MCP3
l=0.13u w=1.2u ng=1 m=108 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 740 1270 0 1 {name=l101 lab=out_n}
C {lab_pin.sym} 700 1300 0 0 {name=l102 lab=code1_b}
C {lab_pin.sym} 740 1330 0 1 {name=l103 lab=xp3}
C {lab_pin.sym} 740 1300 0 1 {name=l104 lab=vss}
T {cascode, off while its group bleeds} 760 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1300 0 0 {name=MCN3
l=0.13u w=1.2u ng=1 m=108 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1100 1270 0 1 {name=l105 lab=out_p}
C {lab_pin.sym} 1060 1300 0 0 {name=l106 lab=code1_b}
C {lab_pin.sym} 1100 1330 0 1 {name=l107 lab=xn3}
C {lab_pin.sym} 1100 1300 0 1 {name=l108 lab=vss}
T {} 1120 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1300 0 0 {name=MDP3
l=0.13u w=1.2u ng=1 m=108 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1460 1270 0 1 {name=l109 lab=vdd_rf}
C {lab_pin.sym} 1420 1300 0 0 {name=l110 lab=vga_code1}
C {lab_pin.sym} 1460 1330 0 1 {name=l111 lab=xp3}
C {lab_pin.sym} 1460 1300 0 1 {name=l112 lab=vss}
T {bleed to vdd_rf, same size as its cascode} 1480 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=MDN3
l=0.13u w=1.2u ng=1 m=108 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1820 1270 0 1 {name=l113 lab=vdd_rf}
C {lab_pin.sym} 1780 1300 0 0 {name=l114 lab=vga_code1}
C {lab_pin.sym} 1820 1330 0 1 {name=l115 lab=xn3}
C {lab_pin.sym} 1820 1300 0 1 {name=l116 lab=vss}
T {} 1840 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MIP4
l=0.35u w=1.1u ng=1 m=342 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.374p ad=0.374p ps=2.88u pd=2.88u}
C {lab_pin.sym} 20 1530 0 1 {name=l117 lab=xp4}
C {lab_pin.sym} -20 1560 0 0 {name=l118 lab=gate_p}
C {lab_pin.sym} 20 1590 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l120 lab=vss}
T {group 4: 342 of 500 units} 40 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1560 0 0 {name=MIN4
l=0.35u w=1.1u ng=1 m=342 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.374p ad=0.374p ps=2.88u pd=2.88u}
C {lab_pin.sym} 380 1530 0 1 {name=l121 lab=xn4}
C {lab_pin.sym} 340 1560 0 0 {name=l122 lab=gate_n}
C {lab_pin.sym} 380 1590 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 380 1560 0 1 {name=l124 lab=vss}
T {} 400 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1560 0 0 {name=MCP4
l=0.13u w=1.2u ng=1 m=342 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 740 1530 0 1 {name=l125 lab=out_n}
C {lab_pin.sym} 700 1560 0 0 {name=l126 lab=code0_b}
C {lab_pin.sym} 740 1590 0 1 {name=l127 lab=xp4}
C {lab_pin.sym} 740 1560 0 1 {name=l128 lab=vss}
T {cascode, off while its group bleeds} 760 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1560 0 0 {name=MCN4
l=0.13u w=1.2u ng=1 m=342 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1100 1530 0 1 {name=l129 lab=out_p}
C {lab_pin.sym} 1060 1560 0 0 {name=l130 lab=code0_b}
C {lab_pin.sym} 1100 1590 0 1 {name=l131 lab=xn4}
C {lab_pin.sym} 1100 1560 0 1 {name=l132 lab=vss}
T {} 1120 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1560 0 0 {name=MDP4
l=0.13u w=1.2u ng=1 m=342 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1460 1530 0 1 {name=l133 lab=vdd_rf}
C {lab_pin.sym} 1420 1560 0 0 {name=l134 lab=vga_code0}
C {lab_pin.sym} 1460 1590 0 1 {name=l135 lab=xp4}
C {lab_pin.sym} 1460 1560 0 1 {name=l136 lab=vss}
T {bleed to vdd_rf, same size as its cascode} 1480 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=MDN4
l=0.13u w=1.2u ng=1 m=342 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1820 1530 0 1 {name=l137 lab=vdd_rf}
C {lab_pin.sym} 1780 1560 0 0 {name=l138 lab=vga_code0}
C {lab_pin.sym} 1820 1590 0 1 {name=l139 lab=xn4}
C {lab_pin.sym} 1820 1560 0 1 {name=l140 lab=vss}
T {} 1840 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MNI0
l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1790 0 1 {name=l141 lab=code0_b}
C {lab_pin.sym} -20 1820 0 0 {name=l142 lab=vga_code0}
C {lab_pin.sym} 20 1850 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l144 lab=vss}
T {static inverter, cascode gate off while bleeding} 40 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1820 0 0 {name=MPI0
l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 380 1790 0 1 {name=l145 lab=code0_b}
C {lab_pin.sym} 340 1820 0 0 {name=l146 lab=vga_code0}
C {lab_pin.sym} 380 1850 0 1 {name=l147 lab=vdd_rf}
C {lab_pin.sym} 380 1820 0 1 {name=l148 lab=vdd_rf}
T {} 400 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1820 0 0 {name=MNI1
l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 740 1790 0 1 {name=l149 lab=code1_b}
C {lab_pin.sym} 700 1820 0 0 {name=l150 lab=vga_code1}
C {lab_pin.sym} 740 1850 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 740 1820 0 1 {name=l152 lab=vss}
T {} 760 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1820 0 0 {name=MPI1
l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1100 1790 0 1 {name=l153 lab=code1_b}
C {lab_pin.sym} 1060 1820 0 0 {name=l154 lab=vga_code1}
C {lab_pin.sym} 1100 1850 0 1 {name=l155 lab=vdd_rf}
C {lab_pin.sym} 1100 1820 0 1 {name=l156 lab=vdd_rf}
T {} 1120 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1820 0 0 {name=MNI2
l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1460 1790 0 1 {name=l157 lab=code2_b}
C {lab_pin.sym} 1420 1820 0 0 {name=l158 lab=vga_code2}
C {lab_pin.sym} 1460 1850 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1460 1820 0 1 {name=l160 lab=vss}
T {} 1480 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1820 0 0 {name=MPI2
l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1820 1790 0 1 {name=l161 lab=code2_b}
C {lab_pin.sym} 1780 1820 0 0 {name=l162 lab=vga_code2}
C {lab_pin.sym} 1820 1850 0 1 {name=l163 lab=vdd_rf}
C {lab_pin.sym} 1820 1820 0 1 {name=l164 lab=vdd_rf}
T {} 1840 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1820 0 0 {name=MNI3
l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2180 1790 0 1 {name=l165 lab=code3_b}
C {lab_pin.sym} 2140 1820 0 0 {name=l166 lab=vga_code3}
C {lab_pin.sym} 2180 1850 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2180 1820 0 1 {name=l168 lab=vss}
T {} 2200 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1820 0 0 {name=MPI3
l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2540 1790 0 1 {name=l169 lab=code3_b}
C {lab_pin.sym} 2500 1820 0 0 {name=l170 lab=vga_code3}
C {lab_pin.sym} 2540 1850 0 1 {name=l171 lab=vdd_rf}
C {lab_pin.sym} 2540 1820 0 1 {name=l172 lab=vdd_rf}
T {} 2560 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=CW1
model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 2050 0 1 {name=l173 lab=gate_p}
C {lab_pin.sym} 0 2110 0 1 {name=l174 lab=vss}
T {gate wiring} 40 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 2080 0 0 {name=CW2
model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 360 2050 0 1 {name=l175 lab=gate_n}
C {lab_pin.sym} 360 2110 0 1 {name=l176 lab=vss}
T {} 400 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 2080 0 0 {name=CW5
model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 720 2050 0 1 {name=l177 lab=out_p}
C {lab_pin.sym} 720 2110 0 1 {name=l178 lab=vss}
T {drain bus over ten groups} 760 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 2080 0 0 {name=CW6
model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1080 2050 0 1 {name=l179 lab=out_n}
C {lab_pin.sym} 1080 2110 0 1 {name=l180 lab=vss}
T {} 1120 2125 0 0 0.2 0.2 {}
