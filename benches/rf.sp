rf.sp: ricfir at VGA step 0, full-scale fs/4 tone on every tap
* ============================================================================
* rf.sp: carrier, spurs and headroom of ricfir at its output
* ============================================================================

.include $ROOT/benches/inc/env.inc
.include $ROOT/benches/inc/switch_bank.inc
.include $ROOT/spice/ricfir.spice

* LO-to-clock phase at the worst edge for carrier and LO feedthrough of the window one
* eighth of an LO period either side of the nominal phase (phase sweep).
.param phase=1

.param first=1
.param settle=1
.param t_meas={(first + 4*settle + 0.5)*ts + tphase}
.param t_stop={t_meas + 4*ts}
.csparam t_meas={t_meas}
.csparam t_ifp={4*ts}
.csparam vdd_v={vdd}

* ---------------------------------------------------------------------------
* Supplies, LO, clock, control pins, load
* ---------------------------------------------------------------------------

vsup vdd 0 {vdd}
vrf vdd_rf 0 {vdd}
vit va 0 0
xlo lo_p lo_n 0 lo_source
xclk clk 0 clk_source vhigh={vdd} t_first={ts+tphase}
xtune tune1 tune0 0 tune_pins vhigh={vdd} code={tune_dac}
xtune_rf tune_rf1 tune_rf0 0 tune_pins vhigh={vdd} code={tune_rf}
xgain vga_code3 vga_code2 vga_code1 vga_code0 0 gain_pins vhigh={vdd} step=0
xload out_p out_n 0 out_load

* ---------------------------------------------------------------------------
* Full-scale tone +1, 0, -1, 0 on every tap from sample first on
* ---------------------------------------------------------------------------

* Every tap sees the same sequence, because the -z^-2 transform maps it onto
* itself. Inputs change tco after a clk rise; dump until then.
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
+ out_p out_n va ricfir

* LO feedthrough lies about 60 dB below the carrier at the nominal point,
* and reltol=2e-3 reads it 3.7 dB high at tt (solver check in the design
* notes). This deck alone takes the tighter setting, because it alone
* resolves a line that small.
.options reltol=1e-4

.tran 20p {t_stop} 0 20p

.control
set num_threads=1
save out_p out_n xdut.dac_p xdut.dac_n vit#branch xdut.xcore.ifp xdut.xcore.ifn xdut.xcore.vsw
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  save xdut.xcore.tap$k
end
run

* window: one IF period after settling
let t0=t_meas
let t1=t_meas+t_ifp
let iarr=vit#branch
meas tran it_avg avg iarr from=$&t0 to=$&t1
let it_ma=it_avg*1e3
echo "it_ma = $&it_ma"

* vsw and the headroom of its PMOS source
meas tran vsw_avg avg xdut.xcore.vsw from=$&t0 to=$&t1
let vsw_v=vsw_avg
let vsw_source_vds_v=vdd_v-vsw_avg
echo "vsw_v = $&vsw_v"
echo "vsw_source_vds_v = $&vsw_source_vds_v"

* lowest unit Vds and quad Vds in the window
let vu=10
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  meas tran vtap min xdut.xcore.tap$k from=$&t0 to=$&t1
  if vtap < vu
    let vu=vtap
  end
end
echo "unit_vds_min_v = $&vu"
* quad Vds while its side conducts: ifp in the +1 sample that opens the
* window, ifn in the -1 sample two later. The first quarter of each sample
* is left out, because ifp comes down from its idle level there and the
* quad carries no steady current yet.
let tp0=t0+0.25*t_ifp/4
let tp1=t0+t_ifp/4
let tn0=t0+2.25*t_ifp/4
let tn1=t0+3*t_ifp/4
let vpp=v(xdut.dac_p)-v(xdut.xcore.ifp)
let vpn=v(xdut.dac_n)-v(xdut.xcore.ifp)
let vnp=v(xdut.dac_p)-v(xdut.xcore.ifn)
let vnn=v(xdut.dac_n)-v(xdut.xcore.ifn)
meas tran q1 min vpp from=$&tp0 to=$&tp1
meas tran q2 min vpn from=$&tp0 to=$&tp1
meas tran q3 min vnp from=$&tn0 to=$&tn1
meas tran q4 min vnn from=$&tn0 to=$&tn1
let vq=q1
if q2 < vq
  let vq=q2
end
if q3 < vq
  let vq=q3
end
if q4 < vq
  let vq=q4
end
echo "quad_vds_min_v = $&vq"
meas tran ifp_low min xdut.xcore.ifp from=$&tp0 to=$&tp1
meas tran ifn_low min xdut.xcore.ifn from=$&tn0 to=$&tn1
let if_low=ifp_low
if ifn_low < if_low
  let if_low=ifn_low
end
echo "if_min_v = $&if_low"

* uniform record for the spectrum
* window for the post script, before linearize opens a new plot
echo $&t0 $&t1 > rf_window.txt
let dac_p=v(xdut.dac_p)
let dac_n=v(xdut.dac_n)
linearize out_p out_n dac_p dac_n
set wr_singlescale
set wr_vecnames
wrdata rf.txt out_p out_n dac_p dac_n
.endc
.end
