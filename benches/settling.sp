settling.sp: dump to +1 step of every tap with the LO running
* ============================================================================
* settling.sp: switched tap current settling after a dump to +1 step
* ============================================================================

.include $ROOT/benches/inc/env.inc
.include $ROOT/spice/ricfir_units.spice

.param vdd={vdd}
.param step=6
.param t_fall={(step + 0.5)*ts}
.param t_stop={t_fall + 2*ts}
.csparam t_fall={t_fall}

* ---------------------------------------------------------------------------
* Supply, LO, clock; every tap at dump, then +1 from sample step
* ---------------------------------------------------------------------------

vsup vdd 0 {vdd}
xlo lo_p lo_n 0 lo_source
xclk clk 0 clk_source vhigh={vdd} t_first={ts}
vp p0 0 pwl(0 0 {step*ts+tco} 0 {step*ts+tco+100p} {vdd})
vd d0 0 pwl(0 {vdd} {step*ts+tco} {vdd} {step*ts+tco+100p} 0)
vn n0 0 0
xdp p0 sp sw_drive
xdn n0 sn sw_drive
xdd d0 sd sw_drive
vt1 tune1 0 {vdd}
vt0 tune0 0 0

* ---------------------------------------------------------------------------
* Bias, array, switch cells, quad; the tank and load close the quad
* ---------------------------------------------------------------------------

xbias vdd 0 vb vt vcm vq vsw bias
xarray t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 vb 0 csarray
xsw0 vdd 0 vsw clk sp sn sd t0 ip0 ifn ifswitch units={units0}
vmp0 ip0 ifp 0
xsw1 vdd 0 vsw clk sp sn sd t1 ip1 ifn ifswitch units={units1}
vmp1 ip1 ifp 0
xsw2 vdd 0 vsw clk sp sn sd t2 ip2 ifn ifswitch units={units2}
vmp2 ip2 ifp 0
xsw3 vdd 0 vsw clk sp sn sd t3 ip3 ifn ifswitch units={units3}
vmp3 ip3 ifp 0
xsw4 vdd 0 vsw clk sp sn sd t4 ip4 ifn ifswitch units={units4}
vmp4 ip4 ifp 0
xsw5 vdd 0 vsw clk sp sn sd t5 ip5 ifn ifswitch units={units5}
vmp5 ip5 ifp 0
xsw6 vdd 0 vsw clk sp sn sd t6 ip6 ifn ifswitch units={units6}
vmp6 ip6 ifp 0
xsw7 vdd 0 vsw clk sp sn sd t7 ip7 ifn ifswitch units={units7}
vmp7 ip7 ifp 0
xsw8 vdd 0 vsw clk sp sn sd t8 ip8 ifn ifswitch units={units8}
vmp8 ip8 ifp 0
xsw9 vdd 0 vsw clk sp sn sd t9 ip9 ifn ifswitch units={units9}
vmp9 ip9 ifp 0
xsw10 vdd 0 vsw clk sp sn sd t10 ip10 ifn ifswitch units={units10}
vmp10 ip10 ifp 0
xsw11 vdd 0 vsw clk sp sn sd t11 ip11 ifn ifswitch units={units11}
vmp11 ip11 ifp 0
xsw12 vdd 0 vsw clk sp sn sd t12 ip12 ifn ifswitch units={units12}
vmp12 ip12 ifp 0
xsw13 vdd 0 vsw clk sp sn sd t13 ip13 ifn ifswitch units={units13}
vmp13 ip13 ifp 0
xsw14 vdd 0 vsw clk sp sn sd t14 ip14 ifn ifswitch units={units14}
vmp14 ip14 ifp 0
xsw15 vdd 0 vsw clk sp sn sd t15 ip15 ifn ifswitch units={units15}
vmp15 ip15 ifp 0
xsw16 vdd 0 vsw clk sp sn sd t16 ip16 ifn ifswitch units={units16}
vmp16 ip16 ifp 0
xsw17 vdd 0 vsw clk sp sn sd t17 ip17 ifn ifswitch units={units17}
vmp17 ip17 ifp 0
xsw18 vdd 0 vsw clk sp sn sd t18 ip18 ifn ifswitch units={units18}
vmp18 ip18 ifp 0
xsw19 vdd 0 vsw clk sp sn sd t19 ip19 ifn ifswitch units={units19}
vmp19 ip19 ifp 0
xlobuf vdd 0 lo_p lo_n gate_p gate_n vt vcm vq lobuf
xquad ifp ifn gate_p gate_n out_p out_n 0 quad
xtank vdd out_p out_n tune1 tune0 tank
xload out_p out_n 0 out_load

.tran 5p {t_stop} 0 5p

.control
set num_threads=1
save vmp0#branch vmp1#branch vmp2#branch vmp3#branch vmp4#branch vmp5#branch vmp6#branch vmp7#branch vmp8#branch vmp9#branch vmp10#branch vmp11#branch vmp12#branch vmp13#branch vmp14#branch vmp15#branch vmp16#branch vmp17#branch vmp18#branch vmp19#branch
run
linearize
set wr_singlescale
set wr_vecnames
wrdata settling.txt vmp0#branch vmp1#branch vmp2#branch vmp3#branch vmp4#branch vmp5#branch vmp6#branch vmp7#branch vmp8#branch vmp9#branch vmp10#branch vmp11#branch vmp12#branch vmp13#branch vmp14#branch vmp15#branch vmp16#branch vmp17#branch vmp18#branch vmp19#branch
echo "$&t_fall" > settling_window.txt
.endc
.end
