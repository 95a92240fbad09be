settling.sp: dump to +1 step of every tap with the LO running
* ============================================================================
* settling.sp: switched tap current settling after a dump to +1 step
* ============================================================================

.include $ROOT/benches/inc/env.inc
.include $ROOT/spice/ricfir_units.spice

.param step=6
.param t_fall={(step + 0.5)*ts + tphase}
.param t_stop={t_fall + 2*ts}
.csparam t_fall={t_fall}

* ---------------------------------------------------------------------------
* Supply, LO, clock; every tap at dump, then +1 from sample step
* ---------------------------------------------------------------------------

vsup vdd 0 {vdd}
xlo lo_p lo_n 0 lo_source
xclk clk 0 clk_source vhigh={vdd} t_first={ts+tphase}
vp p0 0 pwl(0 0 {step*ts+tphase+tco} 0 {step*ts+tphase+tco+100p} {vdd})
vd d0 0 pwl(0 {vdd} {step*ts+tphase+tco} {vdd} {step*ts+tphase+tco+100p} 0)
vn n0 0 0
vt1 tune1 0 {vdd}
vt0 tune0 0 0

* ---------------------------------------------------------------------------
* Bias, array, switch cells, quad; the tank and load close the quad
* ---------------------------------------------------------------------------

xbias vdd 0 vb vt vcm vq vsw bias
xarray t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 vb 0 csarray
xdp0 p0 sp0 sw_drive
xdn0 n0 sn0 sw_drive
xdd0 d0 sd0 sw_drive
xsw0 vdd 0 vsw clk sp0 sn0 sd0 t0 ip0 ifn ifswitch units={units0}
vmp0 ip0 ifp 0
xdp1 p0 sp1 sw_drive
xdn1 n0 sn1 sw_drive
xdd1 d0 sd1 sw_drive
xsw1 vdd 0 vsw clk sp1 sn1 sd1 t1 ip1 ifn ifswitch units={units1}
vmp1 ip1 ifp 0
xdp2 p0 sp2 sw_drive
xdn2 n0 sn2 sw_drive
xdd2 d0 sd2 sw_drive
xsw2 vdd 0 vsw clk sp2 sn2 sd2 t2 ip2 ifn ifswitch units={units2}
vmp2 ip2 ifp 0
xdp3 p0 sp3 sw_drive
xdn3 n0 sn3 sw_drive
xdd3 d0 sd3 sw_drive
xsw3 vdd 0 vsw clk sp3 sn3 sd3 t3 ip3 ifn ifswitch units={units3}
vmp3 ip3 ifp 0
xdp4 p0 sp4 sw_drive
xdn4 n0 sn4 sw_drive
xdd4 d0 sd4 sw_drive
xsw4 vdd 0 vsw clk sp4 sn4 sd4 t4 ip4 ifn ifswitch units={units4}
vmp4 ip4 ifp 0
xdp5 p0 sp5 sw_drive
xdn5 n0 sn5 sw_drive
xdd5 d0 sd5 sw_drive
xsw5 vdd 0 vsw clk sp5 sn5 sd5 t5 ip5 ifn ifswitch units={units5}
vmp5 ip5 ifp 0
xdp6 p0 sp6 sw_drive
xdn6 n0 sn6 sw_drive
xdd6 d0 sd6 sw_drive
xsw6 vdd 0 vsw clk sp6 sn6 sd6 t6 ip6 ifn ifswitch units={units6}
vmp6 ip6 ifp 0
xdp7 p0 sp7 sw_drive
xdn7 n0 sn7 sw_drive
xdd7 d0 sd7 sw_drive
xsw7 vdd 0 vsw clk sp7 sn7 sd7 t7 ip7 ifn ifswitch units={units7}
vmp7 ip7 ifp 0
xdp8 p0 sp8 sw_drive
xdn8 n0 sn8 sw_drive
xdd8 d0 sd8 sw_drive
xsw8 vdd 0 vsw clk sp8 sn8 sd8 t8 ip8 ifn ifswitch units={units8}
vmp8 ip8 ifp 0
xdp9 p0 sp9 sw_drive
xdn9 n0 sn9 sw_drive
xdd9 d0 sd9 sw_drive
xsw9 vdd 0 vsw clk sp9 sn9 sd9 t9 ip9 ifn ifswitch units={units9}
vmp9 ip9 ifp 0
xdp10 p0 sp10 sw_drive
xdn10 n0 sn10 sw_drive
xdd10 d0 sd10 sw_drive
xsw10 vdd 0 vsw clk sp10 sn10 sd10 t10 ip10 ifn ifswitch units={units10}
vmp10 ip10 ifp 0
xdp11 p0 sp11 sw_drive
xdn11 n0 sn11 sw_drive
xdd11 d0 sd11 sw_drive
xsw11 vdd 0 vsw clk sp11 sn11 sd11 t11 ip11 ifn ifswitch units={units11}
vmp11 ip11 ifp 0
xdp12 p0 sp12 sw_drive
xdn12 n0 sn12 sw_drive
xdd12 d0 sd12 sw_drive
xsw12 vdd 0 vsw clk sp12 sn12 sd12 t12 ip12 ifn ifswitch units={units12}
vmp12 ip12 ifp 0
xdp13 p0 sp13 sw_drive
xdn13 n0 sn13 sw_drive
xdd13 d0 sd13 sw_drive
xsw13 vdd 0 vsw clk sp13 sn13 sd13 t13 ip13 ifn ifswitch units={units13}
vmp13 ip13 ifp 0
xdp14 p0 sp14 sw_drive
xdn14 n0 sn14 sw_drive
xdd14 d0 sd14 sw_drive
xsw14 vdd 0 vsw clk sp14 sn14 sd14 t14 ip14 ifn ifswitch units={units14}
vmp14 ip14 ifp 0
xdp15 p0 sp15 sw_drive
xdn15 n0 sn15 sw_drive
xdd15 d0 sd15 sw_drive
xsw15 vdd 0 vsw clk sp15 sn15 sd15 t15 ip15 ifn ifswitch units={units15}
vmp15 ip15 ifp 0
xdp16 p0 sp16 sw_drive
xdn16 n0 sn16 sw_drive
xdd16 d0 sd16 sw_drive
xsw16 vdd 0 vsw clk sp16 sn16 sd16 t16 ip16 ifn ifswitch units={units16}
vmp16 ip16 ifp 0
xdp17 p0 sp17 sw_drive
xdn17 n0 sn17 sw_drive
xdd17 d0 sd17 sw_drive
xsw17 vdd 0 vsw clk sp17 sn17 sd17 t17 ip17 ifn ifswitch units={units17}
vmp17 ip17 ifp 0
xdp18 p0 sp18 sw_drive
xdn18 n0 sn18 sw_drive
xdd18 d0 sd18 sw_drive
xsw18 vdd 0 vsw clk sp18 sn18 sd18 t18 ip18 ifn ifswitch units={units18}
vmp18 ip18 ifp 0
xdp19 p0 sp19 sw_drive
xdn19 n0 sn19 sw_drive
xdd19 d0 sd19 sw_drive
xsw19 vdd 0 vsw clk sp19 sn19 sd19 t19 ip19 ifn ifswitch units={units19}
vmp19 ip19 ifp 0
xlobuf vdd 0 lo_p lo_n gate_p gate_n vt vcm vq lobuf
xquad ifp ifn gate_p gate_n out_p out_n 0 quad
xtank vdd out_p out_n tune1 tune0 0 tank
xload out_p out_n 0 out_load

.tran 5p {t_stop} 0 5p

.control
set num_threads=1
save vmp0#branch vmp1#branch vmp2#branch vmp3#branch vmp4#branch vmp5#branch vmp6#branch vmp7#branch vmp8#branch vmp9#branch vmp10#branch vmp11#branch vmp12#branch vmp13#branch vmp14#branch vmp15#branch vmp16#branch vmp17#branch vmp18#branch vmp19#branch
run
* window for the post script, before linearize opens a new plot
echo $&t_fall > settling_window.txt
linearize
set wr_singlescale
set wr_vecnames
wrdata settling.txt vmp0#branch vmp1#branch vmp2#branch vmp3#branch vmp4#branch vmp5#branch vmp6#branch vmp7#branch vmp8#branch vmp9#branch vmp10#branch vmp11#branch vmp12#branch vmp13#branch vmp14#branch vmp15#branch vmp16#branch vmp17#branch vmp18#branch vmp19#branch
.endc
.end
