settling.sp: dump to +1 step of every tap with the LO running
* ============================================================================
* settling.sp: switched tap current settling after a dump to +1 step
* ============================================================================

.include $ROOT/benches/inc/env.inc
.include $ROOT/benches/inc/switch_bank.inc
.include $ROOT/spice/ricfir_units.spice

* LO-to-clock phase at the worst edge for settling of the window one
* eighth of an LO period either side of the nominal phase (phase sweep).
.param phase=3

* The step record dumps until sample step, then holds +1. The held record
* has every tap at +1 from t = 0, and its last sample periods are the final
* value that the step record is measured against. Both records have the same
* length, because vb still drifts by about 0.05 % after the LO starts at
* t = 0 (37 ns time constant, held run of 30 samples at slow and 85 C).
.param step=1
.param held=0
.param t_code={step*ts + tphase + tco}
.param t_fall={(step + 0.5)*ts + tphase}
.param t_stop={t_fall + 3*ts}
.param dt=12p
.csparam dt={dt}
.csparam t_fall={t_fall}
.csparam t_stop={t_stop}

* ---------------------------------------------------------------------------
* Supply, LO, clock; every tap at dump, then +1 from sample step
* ---------------------------------------------------------------------------

vsup vdd 0 {vdd}
xlo lo_p lo_n 0 lo_source
xclk clk 0 clk_source vhigh={vdd} t_first={ts+tphase}
vp p0 0 pwl(0 {held*vdd} {t_code} {held*vdd} {t_code+100p} {vdd})
vd d0 0 pwl(0 {vdd-held*vdd} {t_code} {vdd-held*vdd} {t_code+100p} 0)
vn n0 0 0
vt1 tune1 0 {vdd}
vt0 tune0 0 0

* ---------------------------------------------------------------------------
* Bias, array, switch cells, quad; the tank and load close the quad
* ---------------------------------------------------------------------------

* The VGA's reference leg (ivga) returns to ground, as into its mirror.
xbias vdd 0 vb vt vcm vq vsw 0 bias
xarray t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 vb 0 csarray
xbank vdd 0 vsw clk p0 n0 d0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 ifp ifn switch_bank
xlobuf vdd 0 lo_p lo_n gate_p gate_n vt vcm vq lobuf
xquad ifp ifn gate_p gate_n out_p out_n 0 quad
xtank vdd out_p out_n tune1 tune0 0 tank
xload out_p out_n 0 out_load


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  save v.xbank.xtap{$k}.vplus#branch v.xbank.xtap{$k}.vminus#branch
end

* step record, then the held record, each with the IF current of every tap,
* its +1 path less its -1 path, because a dumped tap feeds both
echo $&t_fall > settling_window.txt
foreach record step held
  strcmp later "$record" "held"
  if $later = 0
    alterparam held=1
    reset
  end
  tran $&dt $&t_stop 0 $&dt
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    let tap$k=v.xbank.xtap{$k}.vplus#branch-v.xbank.xtap{$k}.vminus#branch
  end
  linearize tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
  wrdata settling_{$record}.txt tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
end
.endc
.end
