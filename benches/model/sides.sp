sides.sp: groups of taps of ricfir stepped through +1 and -1, with the LO running
* ============================================================================
* sides.sp: conversion gain of a quad side against its current
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/inc/env.inc
.include $ROOT/benches/inc/switch_bank.inc
.include $SIGNOFF_DIR/ricfir.spice

* Same LO-to-clock phase as the held run
.param phase=1

* Every tap dumps until rise first. Group g then holds +1 from rise
* first + 2g and -1 from the next rise, and each state is read over the last
* half of its sample, four LO periods that end at the next clk fall.
.param first=1
.param groups=$SIDE_GROUPS
.param t_stop={(first + 2*groups + 0.5)*ts + tphase}
.csparam t_first={(first + 1)*ts + tphase}
.csparam t_stop={t_stop}
.csparam ts_s={ts}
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
* Switch inputs of each tap, written by the bench
* ---------------------------------------------------------------------------

$SIDE_DRIVE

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
echo $&t_first $&ts_s $&vdd_v > model_sides_window.txt

* Currents are taken out of the quad pins, toward the taps.
let i_ifp=-v.xdut.xcore.vmeter_ifp#branch
let i_ifn=-v.xdut.xcore.vmeter_ifn#branch
let dac_p=v(xdut.dac_p)
let dac_n=v(xdut.dac_n)

linearize dac_p dac_n clk i_ifp i_ifn
wrdata model_sides.txt dac_p dac_n clk i_ifp i_ifn
.endc
.end
