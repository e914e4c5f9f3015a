* ------------------------------------------------------------------------------
* legs_dev.sp    sense legs and ladder operating point and enable step
* ------------------------------------------------------------------------------

.include benches/include/bench_parts.inc
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and bench currents
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

xread  iread  vbench bench_isrc i=20u
xref   iref   vbench bench_isrc i=20u
xclamp iclamp vbench bench_isrc i=20u

* ------------------------------------------------------------------------------
* Legs and ladder
* ------------------------------------------------------------------------------
xlegs   vdd 0 leg_en iread iref iclamp fuse ref_top drive drive sense_legs
xladder vdd 0 ref_top fuse tap_low tap_norm tap_high sel ref_ladder

rfuse fuse 0 R=4k tc1=3.1e-3
cfuse fuse 0 200f
csel  sel  0 200f

xenable leg_en leg_en_src vbench bench_pin
vleg    leg_en_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vlow    tap_low  0 0
vnorm   tap_norm 0 {vdd}
vhigh   tap_high 0 0

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------
.control
set num_threads=1
save v(fuse) v(sel) v(ref_top) v(iclamp) v(xlegs.clamp_gate) v(drive) v(xlegs.first) v(xlegs.knee) i(vdd)
tran 0.2n 300n

* ---- operating point with the legs off, before the enable at 100 ns
meas tran idd_off avg i(vdd) from=60n to=95n
meas tran knee find v(xlegs.knee) at=95n
meas tran replica find v(iclamp) at=95n
meas tran first find v(xlegs.first) at=95n

* ---- legs on
meas tran idd_on avg i(vdd) from=250n to=295n
meas tran gate find v(xlegs.clamp_gate) at=295n
meas tran output find v(drive) at=295n
meas tran fuse_on find v(fuse) at=295n
meas tran sel_on find v(sel) at=295n
meas tran gate_max max v(xlegs.clamp_gate) from=100n to=300n
meas tran fuse_max max v(fuse) from=100n to=300n

* ---- settling after the enable, against the replica gate and the final V_F - V_S
let gate_error = abs(v(xlegs.clamp_gate) - v(iclamp))
meas tran gate_settled when gate_error=2m fall=last
let difference = v(fuse) - v(sel)
meas tran difference_final find difference at=295n
let difference_error = abs(difference - difference_final)
meas tran difference_settled when difference_error=0.5m fall=last

let knee_mv = knee*1000
let replica_mv = replica*1000
let first_mv = first*1000
let gate_mv = gate*1000
let output_mv = output*1000
let buffer_offset_mv = (gate - replica)*1000
let gate_overshoot_mv = (gate_max - gate)*1000
let fuse_max_mv = fuse_max*1000
let difference_mv = difference_final*1000
let gate_settle_ns = (gate_settled - 100n)*1e9
let difference_settle_ns = (difference_settled - 100n)*1e9
let idd_off_ua = -idd_off*1e6
let idd_on_ua = -idd_on*1e6
echo "knee_mv = $&knee_mv"
echo "replica_mv = $&replica_mv"
echo "first_mv = $&first_mv"
echo "gate_mv = $&gate_mv"
echo "output_mv = $&output_mv"
echo "buffer_offset_mv = $&buffer_offset_mv"
echo "gate_overshoot_mv = $&gate_overshoot_mv"
echo "fuse_max_mv = $&fuse_max_mv"
echo "difference_mv = $&difference_mv"
echo "gate_settle_ns = $&gate_settle_ns"
echo "difference_settle_ns = $&difference_settle_ns"
echo "idd_off_ua = $&idd_off_ua"
echo "idd_on_ua = $&idd_on_ua"
.endc
.end
