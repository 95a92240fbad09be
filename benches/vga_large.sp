vga_large.sp: RF VGA at code 0 on the DAC's full-scale waveform, transient
* ============================================================================
* vga_large.sp: RF VGA compression on the DAC's own waveform
* ============================================================================

.include $ROOT/benches/inc/env.inc
.include $ROOT/spice/ricfir_units.spice

.param tif={4*ts}
.param t_meas={4*tif}
.param periods=2
.param t_stop={t_meas + periods*tif}
.param edge=100p
.csparam t_meas={t_meas}
.csparam t_end={t_stop}
.csparam periods={periods}
.csparam vdd_v={vdd}

* LO-to-clock phase of the rf testbench
.param phase=1

* ---------------------------------------------------------------------------
* Supplies, bias, array at the unit drain level
* ---------------------------------------------------------------------------

vsup vdd 0 {vdd}
vrf vdd_rf 0 {vdd}

* The DAC tank returns to its own copy of vdd, raised in the larger run.
vtank vdd_tank 0 {vdd}
xbias vdd 0 vb vt vcm vq vsw ivga bias
xarray d d d d d d d d d d d d d d d d d d d d vb 0 csarray
vdrain d 0 0.33

vc3 vga_code3 0 0
vc2 vga_code2 0 0
vc1 vga_code1 0 0
vc0 vga_code0 0 0

xtune tune1 tune0 0 tune_pins vhigh={vdd} code={tune_dac}
xtune_rf tune_rf1 tune_rf0 0 tune_pins vhigh={vdd} code={tune_rf}

* ---------------------------------------------------------------------------
* DAC output stage: LO buffer and quad as in the core, IT steered by the code
* ---------------------------------------------------------------------------

xlo lo_p lo_n 0 lo_source
xlobuf vdd 0 lo_p lo_n quad_gp quad_gn vt vcm vq lobuf
xquad ifp ifn quad_gp quad_gn in_p in_n 0 vb vsw quad

* Tap 9's switch cell, on inputs that change tco after a clk rise as the
* logic's do, gives the switches' timing at the corner. One device a path
* carries the other taps' units with that cell's gate drive, so the quad's
* sources see every switch drain. Every tap dumps until the first code.
xclk clk 0 clk_source vhigh={vdd} t_first={ts+tphase}
vcode_p code_p 0 pulse(0 {vdd} {ts+tphase+tco} {edge} {edge} {ts-edge} {tif})
vcode_n code_n 0 pulse(0 {vdd} {3*ts+tphase+tco} {edge} {edge} {ts-edge} {tif})
vcode_d code_d 0 pulse({vdd} 0 {ts+tphase+tco} {edge} {edge} {ts-edge} {2*ts})
xcell vdd 0 vsw clk code_p code_n code_d tap9 ifp ifn ifswitch units={units9}
.param units_rest={units_total-units9}
xsp ifp gate_plus tap 0 sg13_lv_nmos w=2.5u l=0.3u ng=1 m={units_rest} as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsn ifn gate_minus tap 0 sg13_lv_nmos w=2.5u l=0.3u ng=1 m={units_rest} as=0.85p ad=0.85p ps=5.68u pd=5.68u
xsdp ifp gate_dump tap 0 sg13_lv_nmos w=1.32u l=0.3u ng=1 m={units_rest} as=0.449p ad=0.449p ps=3.32u pd=3.32u
xsdn ifn gate_dump tap 0 sg13_lv_nmos w=1.32u l=0.3u ng=1 m={units_rest} as=0.449p ad=0.449p ps=3.32u pd=3.32u
bplus gate_plus 0 v=v(xcell.gp)
bminus gate_minus 0 v=v(xcell.gn)
bdump gate_dump 0 v=v(xcell.gd)
vscale scale 0 1

* The taps draw the current that the held array sinks at this corner, so IT
* follows the corner's bias. The tanh stands for the units leaving
* saturation, so a source never forces its tap node below ground.
btap9 tap9 0 i=-i(vdrain)*v(scale)*{units9/units_total}*tanh(v(tap9)/0.05)
btap tap 0 i=-i(vdrain)*v(scale)*{units_rest/units_total}*tanh(v(tap)/0.05)

* ---------------------------------------------------------------------------
* DAC tank, VGA at code 0, output tank and load
* ---------------------------------------------------------------------------

xdac vdd_tank in_p in_n tune1 tune0 0 tank
xvga vdd_rf 0 in_p in_n out_p out_n vga_code3 vga_code2 vga_code1 vga_code0 ivga vga
xtank_rf vdd_rf out_p out_n tune_rf1 tune_rf0 0 tank
xload out_p out_n 0 out_load

.tran 10p {t_stop} 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save in_p in_n out_p out_n vdrain#branch vrf#branch
save xvga.gate_p xvga.gate_n
foreach k 0 1 2 3 4
  save xvga.xp$k xvga.xn$k
end

* ---------------------------------------------------------------------------
* Operating point of the stack
* ---------------------------------------------------------------------------

* The input units' sources sit on vss, so a group's drain is its Vds.
op
let input_op=v(xvga.xp4)
let cascode_op=v(out_n)-v(xvga.xp4)
let gate_op=v(xvga.gate_p)
let supply_op=-i(vrf)*vdd_v*1e3
echo "supply_op_mw = $&supply_op"
echo "input_vds_op_v = $&input_op"
echo "cascode_vds_op_v = $&cascode_op"
echo "gate_op_v = $&gate_op"

* ---------------------------------------------------------------------------
* Nominal drive: supply, IT and headroom over the window
* ---------------------------------------------------------------------------

run
let t0=t_meas
let t1=t_end
let it=-vdrain#branch
meas tran it_avg avg it from=$&t0 to=$&t1
let it_ma=it_avg*1e3
echo "it_ma = $&it_ma"
let irf=-vrf#branch
meas tran irf_avg avg irf from=$&t0 to=$&t1
let supply_mw=irf_avg*vdd_v*1e3
echo "supply_mw = $&supply_mw"

* input groups: drain; cascodes: output to group drain
* Every group is routed at code 0. The p groups drive out_n.
let input_min=10
let cascode_min=10
foreach k 0 1 2 3 4
  let input_p=v(xvga.xp{$k})
  let input_n=v(xvga.xn{$k})
  let cascode_p=v(out_n)-v(xvga.xp{$k})
  let cascode_n=v(out_p)-v(xvga.xn{$k})
  meas tran low_input_p min input_p from=$&t0 to=$&t1
  meas tran low_input_n min input_n from=$&t0 to=$&t1
  meas tran low_cascode_p min cascode_p from=$&t0 to=$&t1
  meas tran low_cascode_n min cascode_n from=$&t0 to=$&t1
  if low_input_p < input_min
    let input_min=low_input_p
  end
  if low_input_n < input_min
    let input_min=low_input_n
  end
  if low_cascode_p < cascode_min
    let cascode_min=low_cascode_p
  end
  if low_cascode_n < cascode_min
    let cascode_min=low_cascode_n
  end
end
echo "input_vds_min_v = $&input_min"
echo "cascode_vds_min_v = $&cascode_min"
let gate_p=xvga.gate_p
let gate_n=xvga.gate_n
meas tran gate_p_max max gate_p from=$&t0 to=$&t1
meas tran gate_n_max max gate_n from=$&t0 to=$&t1
let gate_max=gate_p_max
if gate_n_max > gate_max
  let gate_max=gate_n_max
end
echo "gate_max_v = $&gate_max"

* record for the post script
echo $&t0 $&periods > vga_large_window.txt
linearize in_p in_n out_p out_n
wrdata vga_nominal.txt in_p in_n out_p out_n

* ---------------------------------------------------------------------------
* VGA input at least 3 dB larger
* ---------------------------------------------------------------------------

* At 1.4125 times the current the quad leaves saturation at the tank's
* troughs and softer switching lowers its gain, so the VGA's input rose by
* only 1.6 to 2.6 dB. The tank's return is raised by 0.3 V to keep the
* quad's headroom, and 1.6 times the current raises the input by 3.3 to
* 3.7 dB at tt, slow and fast. The post script refuses a rise under 3 dB.
alter vscale dc=1.6
let tank_large=vdd_v+0.3
alter vtank dc=$&tank_large
run
linearize in_p in_n out_p out_n
wrdata vga_large.txt in_p in_n out_p out_n
.endc
.end
