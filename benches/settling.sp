settling.sp: dump to +1, +1 to -1 and -1 to +1 steps of every tap of ricfir
* ============================================================================
* settling.sp: switched tap current settling of ricfir after each step
* ============================================================================

.include $ROOT/benches/inc/env.inc
.include $ROOT/benches/inc/switch_bank.inc
.include $ROOT/build/bench/settling/ricfir.spice

* LO-to-clock phase at the worst edge for settling of the window one
* eighth of an LO period either side of the nominal phase (phase sweep).
.param phase=1

* Each record holds every tap in state before (+1, -1 or 0 for dump) from
* t = 0 and changes it to state after on the clk fall of sample step. A
* held record has the same state before and after, and its last sample
* periods are the final value that a step record is measured against. Every
* record has the same length, because vb still drifts by about 0.05 % after
* the LO starts at t = 0 (37 ns time constant, held run of 30 samples at
* slow and 85 C).
.param step=2
.param before=0
.param after=1
.param t_code={step*ts + tphase + tco}
.param t_fall={(step + 0.5)*ts + tphase}
.param t_stop={t_fall + 3*ts}
.param dt=12p
.csparam dt={dt}
.csparam t_fall={t_fall}
.csparam t_stop={t_stop}
.csparam vhalf={vdd/2}
.csparam v90={0.9*vdd}
.csparam v10={0.1*vdd}

* ---------------------------------------------------------------------------
* Supplies, LO, clock, control pins, load
* ---------------------------------------------------------------------------

vsup vdd 0 {vdd}
vrf vdd_rf 0 {vdd}
xlo lo_p lo_n 0 lo_source
xclk clk 0 clk_source vhigh={vdd} t_first={ts+tphase}
xtune tune1 tune0 0 tune_pins vhigh={vdd} code={tune_dac}
xtune_rf tune_rf1 tune_rf0 0 tune_pins vhigh={vdd} code={tune_rf}
xgain vga_code3 vga_code2 vga_code1 vga_code0 0 gain_pins vhigh={vdd} step=0
xload out_p out_n 0 out_load

* ---------------------------------------------------------------------------
* Every tap in state before, then after from sample step
* ---------------------------------------------------------------------------

vp tap_p 0 pwl(0 {vdd*(before == 1)} {t_code} {vdd*(before == 1)} {t_code+100p} {vdd*(after == 1)})
vn tap_n 0 pwl(0 {vdd*(before == -1)} {t_code} {vdd*(before == -1)} {t_code+100p} {vdd*(after == -1)})
vd tap_d 0 pwl(0 {vdd*(before == 0)} {t_code} {vdd*(before == 0)} {t_code+100p} {vdd*(after == 0)})
xdrive tap_p tap_n tap_d sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14
+ sp15 sp16 sp17 sp18 sp19 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ sn16 sn17 sn18 sn19 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sd16
+ sd17 sd18 sd19 drive_bank

* ---------------------------------------------------------------------------
* ricfir, with a 0 V source on the ifp and ifn paths of every switch cell
* ---------------------------------------------------------------------------

xdut vdd vdd_rf 0 lo_p lo_n clk sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14
+ sp15 sp16 sp17 sp18 sp19 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ sn16 sn17 sn18 sn19 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sd16
+ sd17 sd18 sd19 tune1 tune0 tune_rf1 tune_rf0 vga_code3 vga_code2 vga_code1 vga_code0
+ out_p out_n 0 ricfir

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  save v.xdut.xcore.vmeter_ifp_xsw{$k}#branch v.xdut.xcore.vmeter_ifn_xsw{$k}#branch
end

* three steps, then the held records at +1 and at -1, each with the IF
* current of every tap, its ifp path less its ifn path, because a dumped
* tap feeds both
set records = ( dump_plus plus_minus minus_plus held_plus held_minus )
set first = ( 0 1 -1 1 -1 )
set last = ( 1 -1 1 1 -1 )
foreach index 1 2 3 4 5
  set record = $records[$index]
  alterparam before=$first[$index]
  alterparam after=$last[$index]
  reset
  tran $&dt $&t_stop 0 $&dt

  * settling counts from the clk pin's 50 % fall that opens the latches
  if $index = 1
    meas tran t_pin when v(clk)=$&vhalf fall=1 td=$&t_fall
    echo $&t_pin > settling_window.txt
    meas tran clk_fall trig v(clk) val=$&v90 fall=1 td=$&t_fall targ v(clk) val=$&v10 fall=1 td=$&t_fall
    let clk_fall_ps=clk_fall*1e12
    echo "clk_fall_ps = $&clk_fall_ps"
  end

  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    let tap$k=v.xdut.xcore.vmeter_ifp_xsw{$k}#branch-v.xdut.xcore.vmeter_ifn_xsw{$k}#branch
  end
  linearize tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
  wrdata settling_{$record}.txt tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19
end
.endc
.end
