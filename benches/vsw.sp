vsw.sp: recovery of vsw after a full-array charge step
* ============================================================================
* vsw.sp: stability of the vsw supply loop after a charge step
* ============================================================================

* Every switch that turns on draws about 7 fC from vsw, so a change of state
* of all 270 units takes 1.9 pC within about 200 ps. M9 and CB close a loop
* around vsw, and its damping shows in the recovery from that step.
.param q_step=1.9p
.param t_step=20n
.param t_edge=200p
.param t_stop={t_step + 40n}
.csparam t_step={t_step}
.csparam t_stop={t_stop}

* ---------------------------------------------------------------------------
* Bias loaded by the array at the unit drain level
* ---------------------------------------------------------------------------

vsup vdd 0 {vdd}
* The VGA's reference leg (ivga) returns to ground, as into its mirror.
xbias vdd 0 vb vt vcm vq vsw 0 bias
xarray d d d d d d d d d d d d d d d d d d d d vb 0 csarray
vdrain d 0 0.33
rvt vt 0 1meg

* ---------------------------------------------------------------------------
* Switch-gate charge, a triangle of current out of vsw
* ---------------------------------------------------------------------------

iload vsw 0 pwl(0 0 {t_step} 0 {t_step+t_edge/2} {2*q_step/t_edge} {t_step+t_edge} 0)

.tran 10p {t_stop} 0 10p

.control
set num_threads=1
save vsw
run

* levels before the step and at the end
let t_before=t_step-5n
meas tran v_before avg vsw from=$&t_before to=$&t_step
let t_end0=t_stop-5n
meas tran v_final avg vsw from=$&t_end0 to=$&t_stop

* first extreme, then the largest excursion the other way
let v_min=1e3
meas tran v_min min vsw from=$&t_step to=$&t_stop
meas tran t_min min_at vsw from=$&t_step to=$&t_stop
let v_after=-1e3
meas tran v_after max vsw from=$&t_min to=$&t_stop
let droop=v_final-v_min
let droop_mv=droop*1e3
let offset_mv=(v_final-v_before)*1e3
echo "vsw_v = $&v_final"
echo "droop_mv = $&droop_mv"
echo "final_offset_mv = $&offset_mv"
if droop < 1m
  echo "vsw: the charge step did not move vsw, no figure"
else
  let over=(v_after-v_final)/droop*100
  if over < 0
    let over=0
  end
  echo "overshoot_pct = $&over"

* recovery to within a tenth of the droop, for good
  let dev=abs(vsw-v_final)
  let n=length(dev)
  let k=n-1
  while k > 0
    if dev[k] > 0.1*droop
      break
    end
    let k=k-1
  end
  let recovery_ns=(time[k]-t_step)*1e9
  echo "recovery_ns = $&recovery_ns"
end
.endc
.end
