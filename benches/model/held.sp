held.sp: every tap of ricfir stepped from dump to +1, then to -1, with the LO running
* ============================================================================
* held.sp: switch timing, conversion gain and LO feedthrough at the DAC tank
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/inc/env.inc
.include $ROOT/benches/inc/switch_bank.inc
.include $SIGNOFF_DIR/ricfir.spice

* Same LO-to-clock phase as the full-scale tone run and the rf bench
.param phase=1

* Every tap dumps until rise first, holds +1 until rise flip, then holds -1.
* The +1 record is read over the sample that ends at the clk fall after rise
* flip, the -1 record over the last sample. The step shape spans the three
* samples from the first clk fall to the start of the +1 window.
.param first=1
.param flip=5
.param hold=3
.param t_plus={first*ts + tphase + tco}
.param t_minus={flip*ts + tphase + tco}
.param t_stop={(flip + hold + 0.5)*ts + tphase}
.csparam t_plus0={(flip - 0.5)*ts + tphase}
.csparam t_plus1={(flip + 0.5)*ts + tphase}
.csparam t_minus0={(flip + hold - 0.5)*ts + tphase}
.csparam t_minus1={t_stop}
.csparam t_step={t_plus}
.csparam vdd_v={vdd}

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
* Dump, +1, -1 on every tap
* ---------------------------------------------------------------------------

vtp tone_p 0 pwl(0 0 {t_plus} 0 {t_plus+100p} {vdd} {t_minus} {vdd} {t_minus+100p} 0)
vtn tone_n 0 pwl(0 0 {t_minus} 0 {t_minus+100p} {vdd})
vtd tone_d 0 pwl(0 {vdd} {t_plus} {vdd} {t_plus+100p} 0)
xdrive tone_p tone_n tone_d sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14
+ sp15 sp16 sp17 sp18 sp19 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ sn16 sn17 sn18 sn19 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sd16
+ sd17 sd18 sd19 drive_bank

xdut vdd vdd_rf 0 lo_p lo_n clk sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14
+ sp15 sp16 sp17 sp18 sp19 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
+ sn16 sn17 sn18 sn19 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sd16
+ sd17 sd18 sd19 tune1 tune0 tune_rf1 tune_rf0 vga_code3 vga_code2 vga_code1 vga_code0
+ out_p out_n 0 ricfir

.tran {tlo/32} {t_stop} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.dac_p xdut.dac_n clk v.xdut.xcore.vmeter_ifp#branch v.xdut.xcore.vmeter_ifn#branch
run
echo $&t_plus0 $&t_plus1 $&t_minus0 $&t_minus1 $&t_step $&vdd_v > model_held_window.txt

* Currents are taken out of the quad pins, toward the taps. The quad's gain
* and feedthrough are read at the DAC tank, ahead of the VGA.
let i_ifp=-v.xdut.xcore.vmeter_ifp#branch
let i_ifn=-v.xdut.xcore.vmeter_ifn#branch
let dac_p=v(xdut.dac_p)
let dac_n=v(xdut.dac_n)

linearize dac_p dac_n clk i_ifp i_ifn
wrdata model_held.txt dac_p dac_n clk i_ifp i_ifn
.endc
.end
