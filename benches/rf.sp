rf.sp: whole analog core, full-scale fs/4 tone on every tap
* ============================================================================
* rf.sp: carrier and LO feedthrough of the whole analog core
* ============================================================================

.include $ROOT/benches/inc/env.inc
.include $ROOT/spice/ricfir_core.spice

.param first=1
.param settle=1
.param t_meas={(first + 4*settle + 0.5)*ts + tphase}
.param t_stop={t_meas + 4*ts}
.csparam t_meas={t_meas}
.csparam t_ifp={4*ts}

* ---------------------------------------------------------------------------
* Supplies, LO, clock, load
* ---------------------------------------------------------------------------

vsup vdd 0 {vdd}
vit va 0 0
xlo lo_p lo_n 0 lo_source
xclk clk 0 clk_source vhigh={vdd} t_first={ts+tphase}
xload out_p out_n 0 out_load
vt1 tune1 0 {vdd}
vt0 tune0 0 0

* ---------------------------------------------------------------------------
* Full-scale tone +1, 0, -1, 0 on every tap from sample first on
* ---------------------------------------------------------------------------

* Every tap sees the same sequence, because the -z^-2 transform maps it onto
* itself. Inputs change tco after a clk rise; dump until then.
vtp tone_p 0 pulse(0 {vdd} {first*ts+tphase+tco} 100p 100p {ts-100p} {4*ts})
vtn tone_n 0 pulse(0 {vdd} {(first+2)*ts+tphase+tco} 100p 100p {ts-100p} {4*ts})
vtd tone_d 0 pulse({vdd} 0 {first*ts+tphase+tco} 100p 100p {ts-100p} {2*ts})
xdp0 tone_p sp0 sw_drive
xdn0 tone_n sn0 sw_drive
xdd0 tone_d sd0 sw_drive
xdp1 tone_p sp1 sw_drive
xdn1 tone_n sn1 sw_drive
xdd1 tone_d sd1 sw_drive
xdp2 tone_p sp2 sw_drive
xdn2 tone_n sn2 sw_drive
xdd2 tone_d sd2 sw_drive
xdp3 tone_p sp3 sw_drive
xdn3 tone_n sn3 sw_drive
xdd3 tone_d sd3 sw_drive
xdp4 tone_p sp4 sw_drive
xdn4 tone_n sn4 sw_drive
xdd4 tone_d sd4 sw_drive
xdp5 tone_p sp5 sw_drive
xdn5 tone_n sn5 sw_drive
xdd5 tone_d sd5 sw_drive
xdp6 tone_p sp6 sw_drive
xdn6 tone_n sn6 sw_drive
xdd6 tone_d sd6 sw_drive
xdp7 tone_p sp7 sw_drive
xdn7 tone_n sn7 sw_drive
xdd7 tone_d sd7 sw_drive
xdp8 tone_p sp8 sw_drive
xdn8 tone_n sn8 sw_drive
xdd8 tone_d sd8 sw_drive
xdp9 tone_p sp9 sw_drive
xdn9 tone_n sn9 sw_drive
xdd9 tone_d sd9 sw_drive
xdp10 tone_p sp10 sw_drive
xdn10 tone_n sn10 sw_drive
xdd10 tone_d sd10 sw_drive
xdp11 tone_p sp11 sw_drive
xdn11 tone_n sn11 sw_drive
xdd11 tone_d sd11 sw_drive
xdp12 tone_p sp12 sw_drive
xdn12 tone_n sn12 sw_drive
xdd12 tone_d sd12 sw_drive
xdp13 tone_p sp13 sw_drive
xdn13 tone_n sn13 sw_drive
xdd13 tone_d sd13 sw_drive
xdp14 tone_p sp14 sw_drive
xdn14 tone_n sn14 sw_drive
xdd14 tone_d sd14 sw_drive
xdp15 tone_p sp15 sw_drive
xdn15 tone_n sn15 sw_drive
xdd15 tone_d sd15 sw_drive
xdp16 tone_p sp16 sw_drive
xdn16 tone_n sn16 sw_drive
xdd16 tone_d sd16 sw_drive
xdp17 tone_p sp17 sw_drive
xdn17 tone_n sn17 sw_drive
xdd17 tone_d sd17 sw_drive
xdp18 tone_p sp18 sw_drive
xdn18 tone_n sn18 sw_drive
xdd18 tone_d sd18 sw_drive
xdp19 tone_p sp19 sw_drive
xdn19 tone_n sn19 sw_drive
xdd19 tone_d sd19 sw_drive

xcore vdd 0 lo_p lo_n clk sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15
+ sp16 sp17 sp18 sp19 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16
+ sn17 sn18 sn19 sd0 sd1 sd2 sd3 sd4 sd5 sd6 sd7 sd8 sd9 sd10 sd11 sd12 sd13 sd14 sd15 sd16 sd17
+ sd18 sd19 tune1 tune0 out_p out_n va ricfir_core

.tran 20p {t_stop} 0 20p

.control
set num_threads=1
save out_p out_n vit#branch xcore.ifp xcore.ifn
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  save xcore.tap$k
end
run

* window: one IF period after settling
let t0=t_meas
let t1=t_meas+t_ifp
let iarr=vit#branch
meas tran it_avg avg iarr from=$&t0 to=$&t1
let it_ma=it_avg*1e3
echo "it_ma = $&it_ma"

* lowest unit Vds and quad Vds in the window
let vu=10
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  meas tran vtap min xcore.tap$k from=$&t0 to=$&t1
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
let vpp=out_p-xcore.ifp
let vpn=out_n-xcore.ifp
let vnp=out_p-xcore.ifn
let vnn=out_n-xcore.ifn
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
meas tran ifp_low min xcore.ifp from=$&tp0 to=$&tp1
meas tran ifn_low min xcore.ifn from=$&tn0 to=$&tn1
let if_low=ifp_low
if ifn_low < if_low
  let if_low=ifn_low
end
echo "if_min_v = $&if_low"

* uniform record for the spectrum
* window for the post script, before linearize opens a new plot
echo $&t0 $&t1 > rf_window.txt
linearize out_p out_n
set wr_singlescale
set wr_vecnames
wrdata rf.txt out_p out_n
.endc
.end
