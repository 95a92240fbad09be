vga_noise.sp: RF VGA output noise at codes 0 and 4, noise analysis
* ============================================================================
* vga_noise.sp: RF VGA output noise near the carrier
* ============================================================================

* ngspice has no periodic noise analysis, so these figures are an estimate
* from .noise at the static code, with the DAC standing as its own tank.

.include $ROOT/benches/inc/env.inc

.param f_carrier={flo - flo/32}
.param span=60meg
.csparam f_low={f_carrier - span}
.csparam f_high={f_carrier + span}
.csparam f_carrier={f_carrier}
.csparam vdd_v={vdd}

* ---------------------------------------------------------------------------
* Supplies, bias, array at the unit drain level
* ---------------------------------------------------------------------------

vsup vdd 0 {vdd}
vrf vdd_rf 0 {vdd}
xbias vdd 0 vb vt vcm vq vsw ivga bias
rvt vt 0 1meg
xarray d d d d d d d d d d d d d d d d d d d d vb 0 csarray
vdrain d 0 0.33

vc3 vga_code3 0 0
vc2 vga_code2 0 0
vc1 vga_code1 0 0
vc0 vga_code0 0 0

* DAC tank without its quad at code 2, output tank at the IP's code
xtune tune1 tune0 0 tune_pins vhigh={vdd} code=2
xtune_rf tune_rf1 tune_rf0 0 tune_pins vhigh={vdd} code={tune_rf}

* ---------------------------------------------------------------------------
* DAC tank, VGA, output tank and load
* ---------------------------------------------------------------------------

idac in_n in_p dc 0 ac 1
xdac vdd in_p in_n tune1 tune0 0 tank
xvga vdd_rf 0 in_p in_n out_p out_n vga_code3 vga_code2 vga_code1 vga_code0 ivga vga
xtank_rf vdd_rf out_p out_n tune_rf1 tune_rf0 0 tank

* The load stands for the next stage's input, so its own noise is left out.
rload out_p out_n 100 noisy=0
cload_p out_p 0 150f
cload_n out_n 0 150f

* ---------------------------------------------------------------------------
* Noise check of the kit's poly resistor against a plain resistor
* ---------------------------------------------------------------------------

xrcheck rc 0 0 rppd w=6u l=2.05u m=1 b=0
icheck 0 rc dc 1u ac 1
rref rr 0 100
iref 0 rr dc 1u ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Poly resistor noise
* ---------------------------------------------------------------------------

* Vectors stay in the plot of their analysis, so values are carried as
* variables from one analysis to the next.
op
let it=-i(vdrain)
let r_poly=v(rc)/1u
let r_plain=v(rr)/1u
set it=$&it
set r_poly=$&r_poly
set r_plain=$&r_plain
noise v(rc) icheck lin 1 $&f_carrier $&f_carrier
let s_poly=onoise_spectrum
set s_poly=$&s_poly
noise v(rr) iref lin 1 $&f_carrier $&f_carrier
let s_plain=onoise_spectrum
let poly_ratio=($s_poly^2/$r_poly)/(s_plain^2/$r_plain)
set poly_ratio=$&poly_ratio
echo "rppd_noise_ratio = $poly_ratio"

* ---------------------------------------------------------------------------
* Transimpedance at the carrier and output noise, codes 0 and 4
* ---------------------------------------------------------------------------

foreach code 0 4
  if $code > 0
    alter vc0 dc=$&vdd_v
    alter vc1 dc=$&vdd_v
    alter vc2 dc=$&vdd_v
    alter vc3 dc=$&vdd_v
  end
  ac lin 1 $&f_carrier $&f_carrier
  let z_out=mag(v(out_p)-v(out_n))
  let z_dac=mag(v(in_p)-v(in_n))
  set z_out$code=$&z_out
  set z_dac$code=$&z_dac
  noise v(out_p,out_n) idac lin 121 $&f_low $&f_high
  setplot previous
  wrdata vga_noise{$code}.txt onoise_spectrum
end

* The post script reads IT and the transimpedances, and stops on a silent
* poly resistor.
let poly_ratio=$poly_ratio
if poly_ratio > 0.5
  echo $it $z_dac0 $z_out0 $z_out4 > vga_noise_carrier.txt
else
  echo "vga_noise: the poly resistors make no noise, no figure"
end
.endc
.end
