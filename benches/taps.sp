taps.sp: tap currents against their quantized coefficients, DC
* ============================================================================
* taps.sp: tap currents against their quantized coefficients
* ============================================================================

.include $ROOT/benches/inc/env.inc
.include $ROOT/benches/inc/switch_bank.inc
.include $ROOT/spice/ricfir_units.spice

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
vt1 tune1 0 {vdd}
vt0 tune0 0 0
xlo lo_p lo_n 0 lo_source

* ---------------------------------------------------------------------------
* Bias, array, switch cells, quad and tank
* ---------------------------------------------------------------------------

* The VGA's reference leg (ivga) returns to ground, as into its mirror.
xbias vdd 0 vb vt vcm vq vsw 0 bias
xarray t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 vb 0 csarray
xbank vdd 0 vsw clk p0 n0 d0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 ifp ifn switch_bank
xlobuf vdd 0 lo_p lo_n gate_p gate_n vt vcm vq lobuf
xquad ifp ifn gate_p gate_n out_p out_n 0 vb vsw quad
xtank vdd out_p out_n tune1 tune0 0 tank
xload out_p out_n 0 out_load

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Every tap at +1, at -1 and at dump
* ---------------------------------------------------------------------------

* In each state vb must lie inside the supply and the gate of the selected
* switch must be at vsw and the other two at ground, or no figure is printed.
let faults=0
foreach state plus minus dump
  strcmp minus "$state" "minus"
  strcmp dump "$state" "dump"
  if $minus = 0
    alter vp dc=0
    alter vn dc=$&vdd
  end
  if $dump = 0
    alter vn dc=0
    alter vd dc=$&vdd
  end
  op

* An operating point can come back with vb far outside the supply (seen
* once with a mismatch draw of an earlier bias), so vb is checked first.
  if v(vb) < 0.1
    let faults=faults+1
  end
  if v(vb) > 0.9
    let faults=faults+1
  end
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    let gp=v(xbank.xtap{$k}.xcell.gp)
    let gn=v(xbank.xtap{$k}.xcell.gn)
    let gd=v(xbank.xtap{$k}.xcell.gd)
    let on=gp
    let off1=gn
    let off2=gd
    if $minus = 0
      let on=gn
      let off1=gp
    end
    if $dump = 0
      let on=gd
      let off2=gp
    end
    if on < 0.9*v(vsw)
      let faults=faults+1
    end
    if off1 > 0.05
      let faults=faults+1
    end
    if off2 > 0.05
      let faults=faults+1
    end
  end

* each tap's share of IT against its share of the units, at +1
  strcmp plus "$state" "plus"
  if $plus = 0
    let it=0
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
      let it=it+i(v.xbank.xtap{$k}.vtap)
    end
    let worst=0
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
      let err=-1
      let err=abs((i(v.xbank.xtap{$k}.vtap)/it)/(units$k/units_total)-1)*100
      if err < 0
        let faults=faults+1
      end
      if err > worst
        let worst=err
      end
    end
    let it_ma=it*1e3
    set it_ma=$&it_ma
    set worst=$&worst
  end

* unit drain of the largest tap (9, 31 units) and a smallest (0, 2 units)
  set large_$state=$&v(t9)
  set small_$state=$&v(t0)
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

echo "it_ma = $it_ma"
echo "drain_large_plus_v = $large_plus"
echo "drain_large_minus_v = $large_minus"
echo "drain_large_dump_v = $large_dump"
echo "drain_small_plus_v = $small_plus"
echo "drain_small_minus_v = $small_minus"
echo "drain_small_dump_v = $small_dump"
let levels=vector(6)
let levels[0]=$large_plus
let levels[1]=$large_minus
let levels[2]=$large_dump
let levels[3]=$small_plus
let levels[4]=$small_minus
let levels[5]=$small_dump
let large_spread=vecmax(levels[0,2])-vecmin(levels[0,2])
let small_spread=vecmax(levels[3,5])-vecmin(levels[3,5])
let spread=large_spread*1e3
if small_spread > large_spread
  let spread=small_spread*1e3
end
echo "drain_spread_mv = $&spread"
if faults > 0
  echo "taps: switch gate levels wrong, no figure"
else
  echo "worst_error_pct = $worst"
end
.endc
.end
