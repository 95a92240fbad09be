* ricfir startup bench: bias start-up against a working reference copy
* ============================================================================
* startup.sp: bias start-up time against a working reference copy
* ============================================================================

.param ramp_us=1
.param tstop={ramp_us*1u + 20u}
.csparam ramp_end_s={ramp_us*1u}

* ---------------------------------------------------------------------------
* Device under test: supply ramps from 0
* ---------------------------------------------------------------------------

vramp vdd_dut 0 pwl(0 0 {ramp_us*1u} {vdd})
* The VGA's reference leg (ivga) returns to ground, as into its mirror.
xdut vdd_dut 0 vb_dut vt_dut vcm_dut vq_dut vsw_dut 0 bias
xarr_dut da_dut da_dut da_dut da_dut da_dut da_dut da_dut da_dut da_dut da_dut
+ da_dut da_dut da_dut da_dut da_dut da_dut da_dut da_dut da_dut da_dut vb_dut 0 csarray
vit_dut vdrain da_dut 0

* ---------------------------------------------------------------------------
* Reference copy: full supply from t = 0, held at its working point
* ---------------------------------------------------------------------------

vsup vdd_ref 0 {vdd}
xref vdd_ref 0 vb_ref vt_ref vcm_ref vq_ref vsw_ref 0 bias
xarr_ref da_ref da_ref da_ref da_ref da_ref da_ref da_ref da_ref da_ref da_ref
+ da_ref da_ref da_ref da_ref da_ref da_ref da_ref da_ref da_ref da_ref vb_ref 0 csarray
vit_ref vdrain da_ref 0
.nodeset v(xref.n1)=0.25

* array drains at the unit drain level that the switches hold
vdrain vdrain 0 0.33

* loads on the other outputs: LO buffer tail reference and vsw drivers
rvt_dut vt_dut 0 1meg
rvt_ref vt_ref 0 1meg

.tran 10n {tstop} 0 20n

.control
set num_threads=1
run
let idut=i(vit_dut)
let iref=i(vit_ref)
let err=abs(idut/iref-1)
let n=length(err)
let tend=time[n-1]
let it_ref_ma=iref[n-1]*1e3
let it_dut_ma=idut[n-1]*1e3
let ramp_end=ramp_end_s
echo "it_ref_ma = $&it_ref_ma"
echo "it_dut_ma = $&it_dut_ma"

* record for the datasheet's start-up plot
let vdd_ramp=v(vdd_dut)
set wr_singlescale
set wr_vecnames
wrdata startup.txt idut iref vdd_ramp

* time of the last sample outside 2 %, after the ramp
let last=-1
let k=0
while k < n
  if err[k] > 0.02
    let last=k
  end
  let k=k+1
end
if err[n-1] > 0.02
  echo "startup: array current never within 2 % of the reference"
else
  if last < 0
    let settle_us=0
  else
    let settle_us=(time[last]-ramp_end)*1e6
  end
  if settle_us < 0
    let settle_us=0
  end
  echo "time_us = $&settle_us"
end
.endc
.end
