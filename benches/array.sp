array.sp: tap currents of the drawn array alone, DC
* ============================================================================
* array.sp: tap currents of the drawn array alone
* ============================================================================

.include $ROOT/spice/ricfir_units.spice

* ---------------------------------------------------------------------------
* Reference: four diode-connected units fed from the supply through rppd
* ---------------------------------------------------------------------------

* The rppd feed follows supply and resistor corners much as the bias does.
* It sets 33, 27 and 43 uA a unit at tt, slow and fast, at or below the
* bias cell's current, because a lower current means a higher gm/ID and more
* threshold mismatch in the tap currents.
.param rref_l=24u
vsup vdd 0 {vdd}
xrref vdd vb 0 rppd w=1u l={rref_l} m=1 b=0
xref vb vb 0 0 sg13_lv_nmos w=24u l=4u ng=2 m=4 as=8.16p ad=4.56p ps=49.36u pd=24.76u

* ---------------------------------------------------------------------------
* Array, every tap drain held at the unit drain level
* ---------------------------------------------------------------------------

.param vdrain=0.3
xarray a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 vb 0 csarray
vd0 a0 0 {vdrain}
vd1 a1 0 {vdrain}
vd2 a2 0 {vdrain}
vd3 a3 0 {vdrain}
vd4 a4 0 {vdrain}
vd5 a5 0 {vdrain}
vd6 a6 0 {vdrain}
vd7 a7 0 {vdrain}
vd8 a8 0 {vdrain}
vd9 a9 0 {vdrain}
vd10 a10 0 {vdrain}
vd11 a11 0 {vdrain}
vd12 a12 0 {vdrain}
vd13 a13 0 {vdrain}
vd14 a14 0 {vdrain}
vd15 a15 0 {vdrain}
vd16 a16 0 {vdrain}
vd17 a17 0 {vdrain}
vd18 a18 0 {vdrain}
vd19 a19 0 {vdrain}

.control
set num_threads=1
op

* each tap's share of IT against its share of the units
let it=0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let it=it-i(vd$k)
end
let worst=0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let err=abs((-i(vd$k)/it)/(units$k/units_total)-1)*100
  if err > worst
    let worst=err
  end
end
let it_ma=it*1e3
let unit_ua=it/units_total*1e6
let vb_v=v(vb)
echo "it_ma = $&it_ma"
echo "unit_ua = $&unit_ua"
echo "vb_v = $&vb_v"
if it_ma > 1
  echo "worst_error_pct = $&worst"
else
  echo "array: no array current, no figure"
end
.endc
.end
