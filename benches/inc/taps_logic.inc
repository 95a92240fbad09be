* ----------------------------------------------------------------------------
* taps_logic.inc : tap logic model for the whole-circuit bench
* ----------------------------------------------------------------------------

.subckt taps_logic clk rst_n sw_p0 sw_p1 sw_p2 sw_p3 sw_p4 sw_p5 sw_p6 sw_p7
+ sw_p8 sw_p9 sw_p10 sw_p11 sw_p12 sw_p13 sw_p14 sw_p15 sw_p16 sw_p17 sw_p18
+ sw_p19 sw_n0 sw_n1 sw_n2 sw_n3 sw_n4 sw_n5 sw_n6 sw_n7 sw_n8 sw_n9 sw_n10
+ sw_n11 sw_n12 sw_n13 sw_n14 sw_n15 sw_n16 sw_n17 sw_n18 sw_n19 sw_d0 sw_d1
+ sw_d2 sw_d3 sw_d4 sw_d5 sw_d6 sw_d7 sw_d8 sw_d9 sw_d10 sw_d11 sw_d12 sw_d13
+ sw_d14 sw_d15 sw_d16 sw_d17 sw_d18 sw_d19 vss
+ vhigh=1.2 tco=1.10n

* tco is the routed clock-to-output of ricfir_taps at the slow corner, the
* flow bench's tco_slow_max_ns: 1.072 ns (sw_n[12]) from the clk port to the
* output port, with the 5 % late derate and 80 fF on each output, in the run
* of python3 flow/run.py (make flow). It is rounded up to 1.10 ns. Its slow
* corner is the kit's slow Liberty (1.08 V, 125 C), slower than the
* project's slow corner, which has no Liberty. The flow bench fails if tco
* here or in env.inc falls below its routed figure.

* ---- Inputs ------------------------------------------------------------------
.model taps_in adc_bridge(in_low={vhigh/2} in_high={vhigh/2}
+ rise_delay=1p fall_delay=1p)
aclk [%vd(clk vss) %vd(rst_n vss)] [dclk drst] taps_in

* Icarus sees no edge on rst_n at time zero, so its asynchronous reset would
* wait for the first clk rise. A 10 ps start pulse gives it a falling edge.
vstart start vss pwl(0 {vhigh} 10p 0)
astart [%vd(start vss)] [dstart] taps_in
.model taps_or d_or(rise_delay=1p fall_delay=1p)
areset [drst dstart] dreset taps_or

* Codes, written by make tone-codes. The path stays in the model line because
* ngspice lowers the case of a path passed in as a subcircuit parameter.
.model taps_codes d_source(input_file="$ROOT/build/bench/tone_codes.txt")
acodes [dx dy] taps_codes

* ---- Logic -------------------------------------------------------------------
* The .vvp must exist (make rtl) and come from the Icarus release of ngspice's
* libvvp: ngspice hangs on a missing file and refuses another release.
* Vectors cross d_cosim MSB first, so tap 19 leads each group.
* The delay leaves tco from clk to the bridge output, both at vhigh/2, after
* 1 ps in adc_bridge, 1 ps in the reset gate and 50 ps of the output edge.
.model taps_rtl d_cosim(simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/ricfir_taps.vvp"] delay={tco-52p})
artl [dclk dreset dx dy] [ qp19 qp18 qp17 qp16 qp15 qp14 qp13 qp12 qp11 qp10
+ qp9 qp8 qp7 qp6 qp5 qp4 qp3 qp2 qp1 qp0 qn19 qn18 qn17 qn16 qn15 qn14 qn13
+ qn12 qn11 qn10 qn9 qn8 qn7 qn6 qn5 qn4 qn3 qn2 qn1 qn0 qd19 qd18 qd17 qd16
+ qd15 qd14 qd13 qd12 qd11 qd10 qd9 qd8 qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0 ] taps_rtl

* ---- Reset hold --------------------------------------------------------------
* d_cosim starts every output at 0 and changes none before tco, so each tap is
* held at dump here while rst_n is low, from time zero on.
.model taps_and d_and(rise_delay=1p fall_delay=1p)
.model taps_not d_inverter(rise_delay=1p fall_delay=1p)
ahold drst         dhold taps_not
agp0  [qp0 drst]   gp0  taps_and
agp1  [qp1 drst]   gp1  taps_and
agp2  [qp2 drst]   gp2  taps_and
agp3  [qp3 drst]   gp3  taps_and
agp4  [qp4 drst]   gp4  taps_and
agp5  [qp5 drst]   gp5  taps_and
agp6  [qp6 drst]   gp6  taps_and
agp7  [qp7 drst]   gp7  taps_and
agp8  [qp8 drst]   gp8  taps_and
agp9  [qp9 drst]   gp9  taps_and
agp10 [qp10 drst]  gp10 taps_and
agp11 [qp11 drst]  gp11 taps_and
agp12 [qp12 drst]  gp12 taps_and
agp13 [qp13 drst]  gp13 taps_and
agp14 [qp14 drst]  gp14 taps_and
agp15 [qp15 drst]  gp15 taps_and
agp16 [qp16 drst]  gp16 taps_and
agp17 [qp17 drst]  gp17 taps_and
agp18 [qp18 drst]  gp18 taps_and
agp19 [qp19 drst]  gp19 taps_and
agn0  [qn0 drst]   gn0  taps_and
agn1  [qn1 drst]   gn1  taps_and
agn2  [qn2 drst]   gn2  taps_and
agn3  [qn3 drst]   gn3  taps_and
agn4  [qn4 drst]   gn4  taps_and
agn5  [qn5 drst]   gn5  taps_and
agn6  [qn6 drst]   gn6  taps_and
agn7  [qn7 drst]   gn7  taps_and
agn8  [qn8 drst]   gn8  taps_and
agn9  [qn9 drst]   gn9  taps_and
agn10 [qn10 drst]  gn10 taps_and
agn11 [qn11 drst]  gn11 taps_and
agn12 [qn12 drst]  gn12 taps_and
agn13 [qn13 drst]  gn13 taps_and
agn14 [qn14 drst]  gn14 taps_and
agn15 [qn15 drst]  gn15 taps_and
agn16 [qn16 drst]  gn16 taps_and
agn17 [qn17 drst]  gn17 taps_and
agn18 [qn18 drst]  gn18 taps_and
agn19 [qn19 drst]  gn19 taps_and
agd0  [qd0 dhold]  gd0  taps_or
agd1  [qd1 dhold]  gd1  taps_or
agd2  [qd2 dhold]  gd2  taps_or
agd3  [qd3 dhold]  gd3  taps_or
agd4  [qd4 dhold]  gd4  taps_or
agd5  [qd5 dhold]  gd5  taps_or
agd6  [qd6 dhold]  gd6  taps_or
agd7  [qd7 dhold]  gd7  taps_or
agd8  [qd8 dhold]  gd8  taps_or
agd9  [qd9 dhold]  gd9  taps_or
agd10 [qd10 dhold] gd10 taps_or
agd11 [qd11 dhold] gd11 taps_or
agd12 [qd12 dhold] gd12 taps_or
agd13 [qd13 dhold] gd13 taps_or
agd14 [qd14 dhold] gd14 taps_or
agd15 [qd15 dhold] gd15 taps_or
agd16 [qd16 dhold] gd16 taps_or
agd17 [qd17 dhold] gd17 taps_or
agd18 [qd18 dhold] gd18 taps_or
agd19 [qd19 dhold] gd19 taps_or

* ---- Outputs -----------------------------------------------------------------
.model taps_out dac_bridge(out_low=0 out_high={vhigh} out_undef={vhigh/2}
+ t_rise=100p t_fall=100p)
aout [ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15
+ gp16 gp17 gp18 gp19 gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12
+ gn13 gn14 gn15 gn16 gn17 gn18 gn19 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 gd8 gd9
+ gd10 gd11 gd12 gd13 gd14 gd15 gd16 gd17 gd18 gd19 ]
+ [ %vd(op0 vss) %vd(op1 vss) %vd(op2 vss) %vd(op3 vss) %vd(op4 vss)
+ %vd(op5 vss) %vd(op6 vss) %vd(op7 vss) %vd(op8 vss) %vd(op9 vss)
+ %vd(op10 vss) %vd(op11 vss) %vd(op12 vss) %vd(op13 vss) %vd(op14 vss)
+ %vd(op15 vss) %vd(op16 vss) %vd(op17 vss) %vd(op18 vss) %vd(op19 vss)
+ %vd(on0 vss) %vd(on1 vss) %vd(on2 vss) %vd(on3 vss) %vd(on4 vss)
+ %vd(on5 vss) %vd(on6 vss) %vd(on7 vss) %vd(on8 vss) %vd(on9 vss)
+ %vd(on10 vss) %vd(on11 vss) %vd(on12 vss) %vd(on13 vss) %vd(on14 vss)
+ %vd(on15 vss) %vd(on16 vss) %vd(on17 vss) %vd(on18 vss) %vd(on19 vss)
+ %vd(od0 vss) %vd(od1 vss) %vd(od2 vss) %vd(od3 vss) %vd(od4 vss)
+ %vd(od5 vss) %vd(od6 vss) %vd(od7 vss) %vd(od8 vss) %vd(od9 vss)
+ %vd(od10 vss) %vd(od11 vss) %vd(od12 vss) %vd(od13 vss) %vd(od14 vss)
+ %vd(od15 vss) %vd(od16 vss) %vd(od17 vss) %vd(od18 vss) %vd(od19 vss) ] taps_out

* ---- Drive resistance --------------------------------------------------------
* 3.7 kOhm is the output resistance of sg13g2_buf_1 at tt, 1.2 V, 27 C, from
* a DC sweep of its output in the kit's transistor netlist: the mean of Vds/Ids
* over the first half swing (Vds 1.2 V to 0.6 V) is 4.09 kOhm pulling up and
* 3.27 kOhm pulling down, and their mean is taken.
rout_p0  op0   sw_p0   3.7k
rout_p1  op1   sw_p1   3.7k
rout_p2  op2   sw_p2   3.7k
rout_p3  op3   sw_p3   3.7k
rout_p4  op4   sw_p4   3.7k
rout_p5  op5   sw_p5   3.7k
rout_p6  op6   sw_p6   3.7k
rout_p7  op7   sw_p7   3.7k
rout_p8  op8   sw_p8   3.7k
rout_p9  op9   sw_p9   3.7k
rout_p10 op10  sw_p10  3.7k
rout_p11 op11  sw_p11  3.7k
rout_p12 op12  sw_p12  3.7k
rout_p13 op13  sw_p13  3.7k
rout_p14 op14  sw_p14  3.7k
rout_p15 op15  sw_p15  3.7k
rout_p16 op16  sw_p16  3.7k
rout_p17 op17  sw_p17  3.7k
rout_p18 op18  sw_p18  3.7k
rout_p19 op19  sw_p19  3.7k
rout_n0  on0   sw_n0   3.7k
rout_n1  on1   sw_n1   3.7k
rout_n2  on2   sw_n2   3.7k
rout_n3  on3   sw_n3   3.7k
rout_n4  on4   sw_n4   3.7k
rout_n5  on5   sw_n5   3.7k
rout_n6  on6   sw_n6   3.7k
rout_n7  on7   sw_n7   3.7k
rout_n8  on8   sw_n8   3.7k
rout_n9  on9   sw_n9   3.7k
rout_n10 on10  sw_n10  3.7k
rout_n11 on11  sw_n11  3.7k
rout_n12 on12  sw_n12  3.7k
rout_n13 on13  sw_n13  3.7k
rout_n14 on14  sw_n14  3.7k
rout_n15 on15  sw_n15  3.7k
rout_n16 on16  sw_n16  3.7k
rout_n17 on17  sw_n17  3.7k
rout_n18 on18  sw_n18  3.7k
rout_n19 on19  sw_n19  3.7k
rout_d0  od0   sw_d0   3.7k
rout_d1  od1   sw_d1   3.7k
rout_d2  od2   sw_d2   3.7k
rout_d3  od3   sw_d3   3.7k
rout_d4  od4   sw_d4   3.7k
rout_d5  od5   sw_d5   3.7k
rout_d6  od6   sw_d6   3.7k
rout_d7  od7   sw_d7   3.7k
rout_d8  od8   sw_d8   3.7k
rout_d9  od9   sw_d9   3.7k
rout_d10 od10  sw_d10  3.7k
rout_d11 od11  sw_d11  3.7k
rout_d12 od12  sw_d12  3.7k
rout_d13 od13  sw_d13  3.7k
rout_d14 od14  sw_d14  3.7k
rout_d15 od15  sw_d15  3.7k
rout_d16 od16  sw_d16  3.7k
rout_d17 od17  sw_d17  3.7k
rout_d18 od18  sw_d18  3.7k
rout_d19 od19  sw_d19  3.7k

.ends taps_logic
