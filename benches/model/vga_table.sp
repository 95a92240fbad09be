vga_table.sp: RF VGA alone at code 0, carrier gain against the DAC tank amplitude
* ============================================================================
* vga_table.sp: large-signal gain of the RF VGA for the DAC model
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/inc/env.inc

* Largest DAC tank amplitude of the table (V, differential peak), set by
* run.py, the carrier periods of each run before and in the window, and the
* points of a carrier period in the record.
.param top=$VGA_TOP
.param f_carrier={flo - flo/32}
.param settle=$VGA_SETTLE
.param window=$VGA_WINDOW
.param points=$VGA_POINTS
.csparam top_v={top}
.csparam f_carrier={f_carrier}
.csparam t_step={1/f_carrier/points}
.csparam t_stop={(settle + window)/f_carrier}

* ---------------------------------------------------------------------------
* Supplies, bias, code pins
* ---------------------------------------------------------------------------

vsup vdd 0 {vdd}
vrf vdd_rf 0 {vdd}
xbias vdd 0 vb vt vcm vq vsw ivga bias
rvt vt 0 1meg
xgain vga_code3 vga_code2 vga_code1 vga_code0 0 gain_pins vhigh={vdd} step=0
xtune tune1 tune0 0 tune_pins vhigh={vdd} code={tune_dac}
xtune_rf tune_rf1 tune_rf0 0 tune_pins vhigh={vdd} code={tune_rf}

* ---------------------------------------------------------------------------
* Carrier current into the DAC tank, test current into the output tank
* ---------------------------------------------------------------------------

* The DAC is a current into its own tank, so the VGA sees the tank's
* impedance at its input, without the quad here. drive is the carrier's
* peak current, set for each run.
vdrive drive 0 0
bdac in_n in_p i=v(drive)*sin(2*pi*f_carrier*time)
itest in_n in_p dc 0 ac 1
iout out_n out_p dc 0 ac 0

* ---------------------------------------------------------------------------
* DAC tank, VGA at code 0, output tank and load
* ---------------------------------------------------------------------------

xdac vdd in_p in_n tune1 tune0 0 tank
xvga vdd_rf 0 in_p in_n out_p out_n vga_code3 vga_code2 vga_code1 vga_code0 ivga vga
xtank_rf vdd_rf out_p out_n tune_rf1 tune_rf0 0 tank
xload out_p out_n 0 out_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* ---------------------------------------------------------------------------
* DAC tank impedance at the carrier, output tank impedance
* ---------------------------------------------------------------------------

ac lin 1 $&f_carrier $&f_carrier
let z_in=mag(v(in_p) - v(in_n))
set z_in=$&z_in
alter itest acmag=0
alter iout acmag=1
ac lin 401 1g 3g
let z=v(out_p) - v(out_n)
let z_re=real(z)
let z_im=imag(z)
wrdata model_vga_tank.txt z_re z_im

* ---------------------------------------------------------------------------
* One short run from the operating point at each amplitude
* ---------------------------------------------------------------------------

* A run each keeps the bias nodes from carrying one amplitude into the
* next. The levels are shares of top, from run.py.
set top=$&top_v
set t_step=$&t_step
set t_stop=$&t_stop
set run=0
foreach level $VGA_LEVELS
  let current=$level*$top/$z_in
  alter vdrive dc=$&current
  tran $t_step $t_stop 0 $t_step
  linearize in_p in_n out_p out_n
  wrdata model_vga_run{$run}.txt in_p in_n out_p out_n
  let next=$run+1
  set run=$&next
end
.endc
.end
