vga.sp: RF VGA gain of every code at the carrier, AC
* ============================================================================
* vga.sp: RF VGA gain steps at the carrier
* ============================================================================

.include $ROOT/benches/inc/env.inc

.param f_carrier={flo - flo/32}
.csparam f_carrier={f_carrier}
.csparam vdd_v={vdd}

* ---------------------------------------------------------------------------
* Supplies, bias, code pins
* ---------------------------------------------------------------------------

vsup vdd 0 {vdd}
vrf vdd_rf 0 {vdd}
xbias vdd 0 vb vt vcm vq vsw ivga bias
rvt vt 0 1meg

vc3 vga_code3 0 0
vc2 vga_code2 0 0
vc1 vga_code1 0 0
vc0 vga_code0 0 0

* DAC tank without its quad at code 2, output tank at the IP's code
xtune tune1 tune0 0 tune_pins vhigh={vdd} code=2
xtune_rf tune_rf1 tune_rf0 0 tune_pins vhigh={vdd} code={tune_rf}

* ---------------------------------------------------------------------------
* DAC tank with its on-chip load in the VGA, then the output tank and load
* ---------------------------------------------------------------------------

* The DAC is a current into its own tank, so the VGA sees the tank's
* impedance at its input.
idac in_n in_p dc 0 ac 1m
xdac vdd in_p in_n tune1 tune0 0 tank
xvga vdd_rf 0 in_p in_n out_p out_n vga_code3 vga_code2 vga_code1 vga_code0 ivga vga
xtank_rf vdd_rf out_p out_n tune_rf1 tune_rf0 0 tank
xload out_p out_n 0 out_load

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Gain of each code
* ---------------------------------------------------------------------------

* Code k bleeds the k largest groups: vga_code0 high from code 1 on,
* vga_code3 high at code 4 alone.
let failed=0
foreach code 0 1 2 3 4
  alter vc0 dc=0
  alter vc1 dc=0
  alter vc2 dc=0
  alter vc3 dc=0
  if $code > 0
    alter vc0 dc=$&vdd_v
  end
  if $code > 1
    alter vc1 dc=$&vdd_v
  end
  if $code > 2
    alter vc2 dc=$&vdd_v
  end
  if $code > 3
    alter vc3 dc=$&vdd_v
  end
  ac lin 1 $&f_carrier $&f_carrier
  let gain=(v(out_p)-v(out_n))/(v(in_p)-v(in_n))
  let gain_db=db(gain)
  let phase_deg=180/pi*ph(gain)
  if mag(gain) < 1e-6
    let failed=failed+1
  end
  set gain$code=$&gain_db
  set phase$code=$&phase_deg
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

echo "gain0_db = $gain0"
echo "gain1_db = $gain1"
echo "gain2_db = $gain2"
echo "gain3_db = $gain3"
echo "gain4_db = $gain4"
echo "gain0_phase_deg = $phase0"
let gains=vector(5)
let gains[0]=$gain0
let gains[1]=$gain1
let gains[2]=$gain2
let gains[3]=$gain3
let gains[4]=$gain4
let worst=0
let k=0
while k < 4
  let error=abs(gains[k]-gains[k+1]-10)
  if error > worst
    let worst=error
  end
  let k=k+1
end
if failed > 0
  echo "vga: no output at some code, no figure"
else
  echo "step_error_db = $&worst"
end
.endc
.end
