tap_ratio: low and high tap ratios against the same ladder's normal tap
* ------------------------------------------------------------------------------
* tap_ratio.sp    ladder tap ratios of one mismatch sample
* ------------------------------------------------------------------------------

.include benches/include/bench_parts.inc

.csparam vdd={vdd}

* ------------------------------------------------------------------------------
* Supplies, reference current and ladder
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

xref    ref_top vbench bench_isrc i=20u
xladder vdd 0 ref_top fuse tap_low tap_norm tap_high sel ref_ladder

* The fuse end of the bleeder is left open, as at the trip, where F and S
* are equal and the bleeder carries no current.
vtaplow  tap_low  0 0
vtapnorm tap_norm 0 0
vtaphigh tap_high 0 0

.control
set num_threads=1

* node S with each tap selected in turn
foreach tap low norm high
  alter vtaplow dc = 0
  alter vtapnorm dc = 0
  alter vtaphigh dc = 0
  alter vtap$tap dc = $&vdd
  op
  let level = v(sel)
  set sel_$tap = $&level
  echo "sel_{$tap}_v = $&level"
end

* ratio errors in percent of the nominal 0.75 and 1.5
let low_pct  = 100*($sel_low/$sel_norm/0.75 - 1)
let high_pct = 100*($sel_high/$sel_norm/1.5 - 1)
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
.endc

.end
