* ------------------------------------------------------------------------------
* clamp.sp    fuse voltage from intact to open on every tap
* ------------------------------------------------------------------------------

.include benches/include/bench_parts.inc
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and bench currents
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

xread   iread   vbench bench_isrc i=20u
xref    iref    vbench bench_isrc i=20u
xclamp  iclamp  vbench bench_isrc i=20u
xread2  iread2  vbench bench_isrc i=20u
xref2   iref2   vbench bench_isrc i=20u
xclamp2 iclamp2 vbench bench_isrc i=20u

* ------------------------------------------------------------------------------
* Swept fuse
* ------------------------------------------------------------------------------
xlegs   vdd 0 leg_en iread iref iclamp fuse ref_top drive drive sense_legs
xladder vdd 0 ref_top fuse tap_low tap_norm tap_high sel ref_ladder
rfuse   fuse 0 R=1e9 tc1=3.1e-3

xcfuse fuse 0 cap_cmim w=11.5u l=11.5u m=1
xcsel  sel  0 cap_cmim w=11.5u l=11.5u m=1
cwfuse fuse 0 5f
cwsel  sel  0 5f

* ------------------------------------------------------------------------------
* No fuse element
* ------------------------------------------------------------------------------
xlegs2   vdd 0 leg_en2 iread2 iref2 iclamp2 fuse2 ref_top2 drive2 drive2 sense_legs
xladder2 vdd 0 ref_top2 fuse2 tap_low tap_norm tap_high sel2 ref_ladder

xcfuse2 fuse2 0 cap_cmim w=11.5u l=11.5u m=1
xcsel2  sel2  0 cap_cmim w=11.5u l=11.5u m=1
cwfuse2 fuse2 0 5f
cwsel2  sel2  0 5f

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
* The drivers invert: the legs start off and turn on at 20 ns.
xenable  leg_en  leg_src vbench bench_pin
xenable2 leg_en2 leg_src vbench bench_pin
vleg     leg_src 0 pulse({vdd} 0 20n 0.1n 0.1n 1 2)

vtaplow  tap_low  0 0
vtapnorm tap_norm 0 0
vtaphigh tap_high 0 {vdd}

* Temperature factor of the fuse tempco, read back from a bench resistor
itemp tsense 0 -1m
rtemp tsense 0 R=1k tc1=3.1e-3

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(fuse) v(fuse2) v(sel) v(ref_top) v(vdd) v(tsense) v(xladder.ladder4) v(iclamp) v(xlegs.knee)

* legs turning on, open and missing fuse on the high tap
tran 0.1n 120n
meas tran step_open max v(fuse) from=20n to=120n
meas tran step_none max v(fuse2) from=20n to=120n
meas tran off_none find v(fuse2) at=19n
meas tran supply find v(vdd) at=10n
set fuse_off = $&off_none
set vddval = $&supply
set fm = 0
if step_open > $fm
  set fm = $&step_open
end
if step_none > $fm
  set fm = $&step_none
end
set fm_step = $fm

* legs on from here
alter @vleg[pulse] = [ 0 0 1n 0.1n 0.1n 1 2 ]

* R_ref from the two units above the normal tap, intact fuse
alter vtaphigh dc = 0
alter vtapnorm dc = $vddval
alter rfuse r = 80
op
let rref = 2 * (v(ref_top) - v(xladder.ladder4)) / 20u
let scale = v(tsense)
let knee = v(xlegs.knee)
set rref = $&rref
set scale = $&scale
let trip = 20u * rref
echo "r_ref_ohm = $&rref"
echo "trip_v = $&trip"
echo "knee_v = $&knee"

foreach tap low norm high
  alter vtaplow dc = 0
  alter vtapnorm dc = 0
  alter vtaphigh dc = 0
  alter vtap$tap dc = $vddval
  set tm = 0
  foreach ratio 0.02 0.5 0.75 1.0 1.5 2 4 10 100 1e4 1e6
    let rv = $ratio * $rref / $scale
    alter rfuse r = $&rv
    op
    let vf = v(fuse)
    if vf > $tm
      set tm = $&vf
    end
  end
  alter rfuse r = 1e9
  op
  let vf = v(fuse)
  if vf > $tm
    set tm = $&vf
  end
  let vf = v(fuse2)
  if vf > $tm
    set tm = $&vf
  end
  echo "fuse_max_v_$tap = $tm"
  let tmv = $tm
  if tmv > $fm
    set fm = $tm
  end
end

echo "fuse_step_v = $fm_step"
echo "fuse_off_v = $fuse_off"
echo "fuse_max_v = $fm"
.endc
.end
