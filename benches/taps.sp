taps.sp: tap currents against their quantized coefficients, DC
* ============================================================================
* taps.sp: tap currents against their quantized coefficients
* ============================================================================

.include $ROOT/benches/inc/env.inc
.include $ROOT/spice/ricfir_units.spice

.param vdd={vdd}

* ---------------------------------------------------------------------------
* Supply, clock held low, every tap at +1
* ---------------------------------------------------------------------------

* With clk low the latches are transparent, so the inputs set every switch.
vsup vdd 0 {vdd}
vclk c0 0 0
rclk c0 clk 50
vp p0 0 {vdd}
vn n0 0 0
vd d0 0 0
xdp p0 sp sw_drive
xdn n0 sn sw_drive
xdd d0 sd sw_drive
vt1 tune1 0 {vdd}
vt0 tune0 0 0
xlo lo_p lo_n 0 lo_source

* ---------------------------------------------------------------------------
* Bias, array, switch cells, quad and tank
* ---------------------------------------------------------------------------

xbias vdd 0 vb vt vcm vq vsw bias
xarray a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 vb 0 csarray
vm0 t0 a0 0
xsw0 vdd 0 vsw clk sp sn sd t0 ifp ifn ifswitch units={units0}
vm1 t1 a1 0
xsw1 vdd 0 vsw clk sp sn sd t1 ifp ifn ifswitch units={units1}
vm2 t2 a2 0
xsw2 vdd 0 vsw clk sp sn sd t2 ifp ifn ifswitch units={units2}
vm3 t3 a3 0
xsw3 vdd 0 vsw clk sp sn sd t3 ifp ifn ifswitch units={units3}
vm4 t4 a4 0
xsw4 vdd 0 vsw clk sp sn sd t4 ifp ifn ifswitch units={units4}
vm5 t5 a5 0
xsw5 vdd 0 vsw clk sp sn sd t5 ifp ifn ifswitch units={units5}
vm6 t6 a6 0
xsw6 vdd 0 vsw clk sp sn sd t6 ifp ifn ifswitch units={units6}
vm7 t7 a7 0
xsw7 vdd 0 vsw clk sp sn sd t7 ifp ifn ifswitch units={units7}
vm8 t8 a8 0
xsw8 vdd 0 vsw clk sp sn sd t8 ifp ifn ifswitch units={units8}
vm9 t9 a9 0
xsw9 vdd 0 vsw clk sp sn sd t9 ifp ifn ifswitch units={units9}
vm10 t10 a10 0
xsw10 vdd 0 vsw clk sp sn sd t10 ifp ifn ifswitch units={units10}
vm11 t11 a11 0
xsw11 vdd 0 vsw clk sp sn sd t11 ifp ifn ifswitch units={units11}
vm12 t12 a12 0
xsw12 vdd 0 vsw clk sp sn sd t12 ifp ifn ifswitch units={units12}
vm13 t13 a13 0
xsw13 vdd 0 vsw clk sp sn sd t13 ifp ifn ifswitch units={units13}
vm14 t14 a14 0
xsw14 vdd 0 vsw clk sp sn sd t14 ifp ifn ifswitch units={units14}
vm15 t15 a15 0
xsw15 vdd 0 vsw clk sp sn sd t15 ifp ifn ifswitch units={units15}
vm16 t16 a16 0
xsw16 vdd 0 vsw clk sp sn sd t16 ifp ifn ifswitch units={units16}
vm17 t17 a17 0
xsw17 vdd 0 vsw clk sp sn sd t17 ifp ifn ifswitch units={units17}
vm18 t18 a18 0
xsw18 vdd 0 vsw clk sp sn sd t18 ifp ifn ifswitch units={units18}
vm19 t19 a19 0
xsw19 vdd 0 vsw clk sp sn sd t19 ifp ifn ifswitch units={units19}
xlobuf vdd 0 lo_p lo_n gate_p gate_n vt vcm vq lobuf
xquad ifp ifn gate_p gate_n out_p out_n 0 quad
xtank vdd out_p out_n tune1 tune0 tank
xload out_p out_n 0 out_load

.control
set num_threads=1
op

* switch gate levels: +1 at vsw, -1 and dump at ground
let faults=0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  if v(xsw$k.gp) < 0.9*v(vsw)
    let faults=faults+1
  end
  if v(xsw$k.gn) > 0.05
    let faults=faults+1
  end
  if v(xsw$k.gd) > 0.05
    let faults=faults+1
  end
end
echo "gate_faults = $&faults"

* each tap's share of IT against its share of the units
let it=0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let it=it+i(vm$k)
end
let worst=0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let err=abs((i(vm$k)/it)/(units$k/units_total)-1)*100
  if err > worst
    let worst=err
  end
end
let it_ma=it*1e3
echo "it_ma = $&it_ma"
if faults > 0
  echo "taps: switch gate levels wrong, no figure"
else
  echo "worst_error_pct = $&worst"
end
.endc
.end
