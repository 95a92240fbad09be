vga_table.sp: RF VGA alone at code 0, carrier gain against the DAC tank amplitude
* ============================================================================
* vga_table.sp: large-signal gain of the RF VGA for the DAC model
* ============================================================================

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/inc/env.inc

* Top of the carrier drive at the DAC tank (V, differential peak) and the
* common-mode ratio, both set by run.py, the carrier periods of each run
* before and in the window, and the points of a carrier period in the record.
.param top=$VGA_TOP
.param f_carrier={flo - flo/32}
.param settle=$VGA_SETTLE
.param window=$VGA_WINDOW
.param points=$VGA_POINTS
.csparam top_v={top}
.csparam common_re=$VGA_COMMON_RE
.csparam common_im=$VGA_COMMON_IM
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
* Carrier and common-mode currents into the DAC tank, test currents
* ---------------------------------------------------------------------------

* The DAC is a current into its own tank, so the VGA sees the tank's
* impedance at its input, without the quad here. drive is the carrier's
* peak current, set for each run.
vdrive drive 0 0
bdac in_n in_p i=v(drive)*sin(2*pi*f_carrier*time)
itest in_n in_p dc 0 ac 1
iout out_n out_p dc 0 ac 0

* The quad's switching puts a common mode at 2 fLO on the DAC tank, which
* the VGA mixes with the conjugate of the carrier. It is driven here at
* twice the carrier in a fixed ratio to the tank voltage, common =
* c |d| / d^2 for a differential phasor d and a common-mode phasor c, once
* with each sign, so that the two runs part the mixing from the gain.
vcommon_gain common_gain 0 0
vcommon_phase common_phase 0 0
bcp 0 in_p i=v(drive)*v(common_gain)*cos(4*pi*f_carrier*time + v(common_phase))
bcn 0 in_n i=v(drive)*v(common_gain)*cos(4*pi*f_carrier*time + v(common_phase))
icp 0 in_p dc 0 ac 0
icn 0 in_n dc 0 ac 0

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
* DAC tank impedances, output tank impedance
* ---------------------------------------------------------------------------

ac lin 1 $&f_carrier $&f_carrier
let z_dac=v(in_p) - v(in_n)
let z_re=real(z_dac)
let z_im=imag(z_dac)
let z_mag=mag(z_dac)
set z_re=$&z_re
set z_im=$&z_im
set z_in=$&z_mag

* A drive I sin(wt) gives d = -j I z_dac, so the common mode wants a
* current of -common I z_dac^2 / (|z_dac| z_common) at 2w into each node.
alter itest acmag=0
alter icp acmag=1
alter icn acmag=1
let f_double=2*f_carrier
ac lin 1 $&f_double $&f_double
let z_common=(v(in_p) + v(in_n))/2
let z_dac=$z_re + j($z_im)
let common=common_re + j(common_im)
let gain=-common*z_dac*z_dac/(mag(z_dac)*z_common)
let gain_mag=mag(gain)
let gain_phase=ph(gain)
let gain_opposite=gain_phase + pi
set gain_phase=$&gain_phase
set gain_opposite=$&gain_opposite
alter vcommon_gain dc=$&gain_mag

alter icp acmag=0
alter icn acmag=0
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
  alter vcommon_phase dc=$gain_phase
  tran $t_step $t_stop 0 $t_step
  linearize in_p in_n out_p out_n
  wrdata model_vga_run{$run}_plus.txt in_p in_n out_p out_n
  alter vcommon_phase dc=$gain_opposite
  tran $t_step $t_stop 0 $t_step
  linearize in_p in_n out_p out_n
  wrdata model_vga_run{$run}_minus.txt in_p in_n out_p out_n
  let next=$run+1
  set run=$&next
end
.endc
.end
