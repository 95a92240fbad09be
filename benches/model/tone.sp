tone.sp: full-scale fs/4 tone on every tap of ricfir at VGA step 0, as in the rf bench
* ============================================================================
* tone.sp: carrier of the full-scale fs/4 tone on transistors
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/inc/env.inc
.include $ROOT/benches/inc/switch_bank.inc
.include $SIGNOFF_DIR/ricfir.spice

* Phase, stimulus and window of the rf bench. The solver keeps the common
* setting, because the carrier moves by less than 0.14 dB at reltol=1e-4.
.param phase=1
.param first=1
.param settle=1
.param t_meas={(first + 4*settle + 0.5)*ts + tphase}
.param t_stop={t_meas + 4*ts}
.csparam t_meas={t_meas}
.csparam ts_s={ts}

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
* Full-scale tone +1, 0, -1, 0 on every tap from sample first on
* ---------------------------------------------------------------------------

vtp tone_p 0 pulse(0 {vdd} {first*ts+tphase+tco} 100p 100p {ts-100p} {4*ts})
vtn tone_n 0 pulse(0 {vdd} {(first+2)*ts+tphase+tco} 100p 100p {ts-100p} {4*ts})
vtd tone_d 0 pulse({vdd} 0 {first*ts+tphase+tco} 100p 100p {ts-100p} {2*ts})
xdrive tone_p tone_n tone_d sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14
+ sp15 sp16 sp17 sp18 sp19 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ sn16 sn17 sn18 sn19 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sd16
+ sd17 sd18 sd19 drive_bank

xdut vdd vdd_rf 0 lo_p lo_n clk sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14
+ sp15 sp16 sp17 sp18 sp19 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ sn16 sn17 sn18 sn19 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sd16
+ sd17 sd18 sd19 tune1 tune0 tune_rf1 tune_rf0 vga_code3 vga_code2 vga_code1 vga_code0
+ out_p out_n 0 ricfir

.tran 20p {t_stop} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out_p out_n xdut.dac_p xdut.dac_n v.xdut.xcore.vmeter_ifp#branch v.xdut.xcore.vmeter_ifn#branch
save $SUPPLY_SAVES
run
echo $&t_meas > model_tone_window.txt

* supply of each block over the window, written by run.py
let t0=t_meas
let t1=t_meas+4*ts_s
$SUPPLY_MEASURES

let i_ifp=-v.xdut.xcore.vmeter_ifp#branch
let i_ifn=-v.xdut.xcore.vmeter_ifn#branch
let dac_p=v(xdut.dac_p)
let dac_n=v(xdut.dac_n)
linearize out_p out_n dac_p dac_n i_ifp i_ifn
wrdata model_tone.txt out_p out_n dac_p dac_n i_ifp i_ifn
.endc
.end
