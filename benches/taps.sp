taps.sp: tap currents against their quantized coefficients, DC
* ============================================================================
* taps.sp: tap currents against their quantized coefficients
* ============================================================================

.include $ROOT/benches/inc/env.inc
.include $ROOT/spice/ricfir_units.spice

* ---------------------------------------------------------------------------
* Supply, clock held low, every tap at +1
* ---------------------------------------------------------------------------

* With clk low the latches are transparent, so the inputs set every switch.
* Each input has its own buffer resistance, as from the logic.
vsup vdd 0 {vdd}
vclk c0 0 0
rclk c0 clk 50
vp p0 0 {vdd}
vn n0 0 0
vd d0 0 0
vt1 tune1 0 {vdd}
vt0 tune0 0 0
xlo lo_p lo_n 0 lo_source

* ---------------------------------------------------------------------------
* Bias, array, switch cells, quad and tank
* ---------------------------------------------------------------------------

xbias vdd 0 vb vt vcm vq vsw bias
xarray a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 vb 0 csarray
vm0 t0 a0 0
xdp0 p0 sp0 sw_drive
xdn0 n0 sn0 sw_drive
xdd0 d0 sd0 sw_drive
xsw0 vdd 0 vsw clk sp0 sn0 sd0 t0 ifp ifn ifswitch units={units0}
vm1 t1 a1 0
xdp1 p0 sp1 sw_drive
xdn1 n0 sn1 sw_drive
xdd1 d0 sd1 sw_drive
xsw1 vdd 0 vsw clk sp1 sn1 sd1 t1 ifp ifn ifswitch units={units1}
vm2 t2 a2 0
xdp2 p0 sp2 sw_drive
xdn2 n0 sn2 sw_drive
xdd2 d0 sd2 sw_drive
xsw2 vdd 0 vsw clk sp2 sn2 sd2 t2 ifp ifn ifswitch units={units2}
vm3 t3 a3 0
xdp3 p0 sp3 sw_drive
xdn3 n0 sn3 sw_drive
xdd3 d0 sd3 sw_drive
xsw3 vdd 0 vsw clk sp3 sn3 sd3 t3 ifp ifn ifswitch units={units3}
vm4 t4 a4 0
xdp4 p0 sp4 sw_drive
xdn4 n0 sn4 sw_drive
xdd4 d0 sd4 sw_drive
xsw4 vdd 0 vsw clk sp4 sn4 sd4 t4 ifp ifn ifswitch units={units4}
vm5 t5 a5 0
xdp5 p0 sp5 sw_drive
xdn5 n0 sn5 sw_drive
xdd5 d0 sd5 sw_drive
xsw5 vdd 0 vsw clk sp5 sn5 sd5 t5 ifp ifn ifswitch units={units5}
vm6 t6 a6 0
xdp6 p0 sp6 sw_drive
xdn6 n0 sn6 sw_drive
xdd6 d0 sd6 sw_drive
xsw6 vdd 0 vsw clk sp6 sn6 sd6 t6 ifp ifn ifswitch units={units6}
vm7 t7 a7 0
xdp7 p0 sp7 sw_drive
xdn7 n0 sn7 sw_drive
xdd7 d0 sd7 sw_drive
xsw7 vdd 0 vsw clk sp7 sn7 sd7 t7 ifp ifn ifswitch units={units7}
vm8 t8 a8 0
xdp8 p0 sp8 sw_drive
xdn8 n0 sn8 sw_drive
xdd8 d0 sd8 sw_drive
xsw8 vdd 0 vsw clk sp8 sn8 sd8 t8 ifp ifn ifswitch units={units8}
vm9 t9 a9 0
xdp9 p0 sp9 sw_drive
xdn9 n0 sn9 sw_drive
xdd9 d0 sd9 sw_drive
xsw9 vdd 0 vsw clk sp9 sn9 sd9 t9 ifp ifn ifswitch units={units9}
vm10 t10 a10 0
xdp10 p0 sp10 sw_drive
xdn10 n0 sn10 sw_drive
xdd10 d0 sd10 sw_drive
xsw10 vdd 0 vsw clk sp10 sn10 sd10 t10 ifp ifn ifswitch units={units10}
vm11 t11 a11 0
xdp11 p0 sp11 sw_drive
xdn11 n0 sn11 sw_drive
xdd11 d0 sd11 sw_drive
xsw11 vdd 0 vsw clk sp11 sn11 sd11 t11 ifp ifn ifswitch units={units11}
vm12 t12 a12 0
xdp12 p0 sp12 sw_drive
xdn12 n0 sn12 sw_drive
xdd12 d0 sd12 sw_drive
xsw12 vdd 0 vsw clk sp12 sn12 sd12 t12 ifp ifn ifswitch units={units12}
vm13 t13 a13 0
xdp13 p0 sp13 sw_drive
xdn13 n0 sn13 sw_drive
xdd13 d0 sd13 sw_drive
xsw13 vdd 0 vsw clk sp13 sn13 sd13 t13 ifp ifn ifswitch units={units13}
vm14 t14 a14 0
xdp14 p0 sp14 sw_drive
xdn14 n0 sn14 sw_drive
xdd14 d0 sd14 sw_drive
xsw14 vdd 0 vsw clk sp14 sn14 sd14 t14 ifp ifn ifswitch units={units14}
vm15 t15 a15 0
xdp15 p0 sp15 sw_drive
xdn15 n0 sn15 sw_drive
xdd15 d0 sd15 sw_drive
xsw15 vdd 0 vsw clk sp15 sn15 sd15 t15 ifp ifn ifswitch units={units15}
vm16 t16 a16 0
xdp16 p0 sp16 sw_drive
xdn16 n0 sn16 sw_drive
xdd16 d0 sd16 sw_drive
xsw16 vdd 0 vsw clk sp16 sn16 sd16 t16 ifp ifn ifswitch units={units16}
vm17 t17 a17 0
xdp17 p0 sp17 sw_drive
xdn17 n0 sn17 sw_drive
xdd17 d0 sd17 sw_drive
xsw17 vdd 0 vsw clk sp17 sn17 sd17 t17 ifp ifn ifswitch units={units17}
vm18 t18 a18 0
xdp18 p0 sp18 sw_drive
xdn18 n0 sn18 sw_drive
xdd18 d0 sd18 sw_drive
xsw18 vdd 0 vsw clk sp18 sn18 sd18 t18 ifp ifn ifswitch units={units18}
vm19 t19 a19 0
xdp19 p0 sp19 sw_drive
xdn19 n0 sn19 sw_drive
xdd19 d0 sd19 sw_drive
xsw19 vdd 0 vsw clk sp19 sn19 sd19 t19 ifp ifn ifswitch units={units19}
xlobuf vdd 0 lo_p lo_n gate_p gate_n vt vcm vq lobuf
xquad ifp ifn gate_p gate_n out_p out_n 0 quad
xtank vdd out_p out_n tune1 tune0 0 tank
xload out_p out_n 0 out_load

.control
set num_threads=1
op

* switch gate levels: +1 at vsw, -1 and dump at ground
let faults=0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let gp=v(xsw{$k}.gp)
  let gn=v(xsw{$k}.gn)
  let gd=v(xsw{$k}.gd)
  if gp < 0.9*v(vsw)
    let faults=faults+1
  end
  if gn > 0.05
    let faults=faults+1
  end
  if gd > 0.05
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
