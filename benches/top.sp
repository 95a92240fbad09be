top.sp: ricfir at VGA step 0 with its logic, modulated fs/4 tone
* ============================================================================
* top.sp: whole circuit with ricfir_taps in the loop, modulated tone
* ============================================================================

.include $ROOT/benches/inc/env.inc
.include $ROOT/benches/inc/taps_logic.inc
.include $ROOT/spice/ricfir.spice

.param first=4
.param fill=48
.param samples=64
.param t_meas={(first + fill + 0.5)*ts + tphase}
.param t_stop={t_meas + samples*ts}
.csparam t_meas={t_meas}
.csparam t_stop={t_stop}
.csparam vdd_v={vdd}
.csparam fill_n={fill}
.csparam samples_n={samples}

* ---------------------------------------------------------------------------
* Supplies, LO, clock, reset, control pins, load
* ---------------------------------------------------------------------------

* The codes start at rise first (make tone-codes times them from 4 ts), and
* rst_n is released half a period before.
vsup vdd 0 {vdd}
vrf vdd_rf 0 {vdd}
vit va 0 0
xlo lo_p lo_n 0 lo_source
xclk clk 0 clk_source vhigh={vdd} t_first={ts+tphase}
vrst r0 0 pwl(0 0 {(first-0.5)*ts+tphase} 0 {(first-0.5)*ts+tphase+100p} {vdd})
rrst r0 rst_n 50
xtune tune1 tune0 0 tune_pins vhigh={vdd} code={tune_dac}
xtune_rf tune_rf1 tune_rf0 0 tune_pins vhigh={vdd} code={tune_rf}
xgain vga_code3 vga_code2 vga_code1 vga_code0 0 gain_pins vhigh={vdd} step=0
xload out_p out_n 0 out_load

* ---------------------------------------------------------------------------
* Logic and the IP
* ---------------------------------------------------------------------------

xlogic clk rst_n sw_p0 sw_p1 sw_p2 sw_p3 sw_p4 sw_p5 sw_p6 sw_p7 sw_p8 sw_p9 sw_p10 sw_p11
+ sw_p12 sw_p13 sw_p14 sw_p15 sw_p16 sw_p17 sw_p18 sw_p19 sw_n0 sw_n1 sw_n2 sw_n3 sw_n4 sw_n5
+ sw_n6 sw_n7 sw_n8 sw_n9 sw_n10 sw_n11 sw_n12 sw_n13 sw_n14 sw_n15 sw_n16 sw_n17 sw_n18 sw_n19
+ sw_d0 sw_d1 sw_d2 sw_d3 sw_d4 sw_d5 sw_d6 sw_d7 sw_d8 sw_d9 sw_d10 sw_d11 sw_d12 sw_d13 sw_d14
+ sw_d15 sw_d16 sw_d17 sw_d18 sw_d19 0 taps_logic vhigh={vdd} tco={tco}

xdut vdd vdd_rf 0 lo_p lo_n clk sw_p0 sw_p1 sw_p2 sw_p3 sw_p4 sw_p5 sw_p6 sw_p7 sw_p8 sw_p9
+ sw_p10 sw_p11 sw_p12 sw_p13 sw_p14 sw_p15 sw_p16 sw_p17 sw_p18 sw_p19 sw_n0 sw_n1 sw_n2 sw_n3
+ sw_n4 sw_n5 sw_n6 sw_n7 sw_n8 sw_n9 sw_n10 sw_n11 sw_n12 sw_n13 sw_n14 sw_n15 sw_n16 sw_n17
+ sw_n18 sw_n19 sw_d0 sw_d1 sw_d2 sw_d3 sw_d4 sw_d5 sw_d6 sw_d7 sw_d8 sw_d9 sw_d10 sw_d11 sw_d12
+ sw_d13 sw_d14 sw_d15 sw_d16 sw_d17 sw_d18 sw_d19 tune1 tune0 tune_rf1 tune_rf0
+ vga_code3 vga_code2 vga_code1 vga_code0 out_p out_n va ricfir

.tran 20p {t_stop} 0 20p

.control
set num_threads=1
save out_p out_n vit#branch vsup#branch vrf#branch
run

* supply_mw is the RF DAC core alone, chain_mw adds the VGA's own pin
let t0=t_meas
let t1=t_stop
let isup=-vsup#branch
let irf=-vrf#branch
let iarr=vit#branch
meas tran isup_avg avg isup from=$&t0 to=$&t1
meas tran irf_avg avg irf from=$&t0 to=$&t1
meas tran it_avg avg iarr from=$&t0 to=$&t1
let supply_mw=isup_avg*vdd_v*1e3
let chain_mw=(isup_avg+irf_avg)*vdd_v*1e3
let it_ma=it_avg*1e3
echo "supply_mw = $&supply_mw"
echo "chain_mw = $&chain_mw"
echo "it_ma = $&it_ma"

* window for the post script, before linearize opens a new plot
echo $&t0 $&fill_n $&samples_n > top_window.txt
linearize out_p out_n
set wr_singlescale
set wr_vecnames
wrdata top.txt out_p out_n
.endc
.end
