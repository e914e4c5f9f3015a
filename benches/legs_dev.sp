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
xlegs   vdd 0 leg_en iread iref iclamp fuse ref_top sense_legs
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
save v(fuse) v(sel) v(ref_top) v(iclamp) v(xlegs.clamp_gate) v(xlegs.drive) v(xlegs.first) v(xlegs.knee) v(xlegs.tail) v(iread) i(vdd) v(leg_en)
tran 0.2n 300n
meas tran idd_off avg i(vdd) from=60n to=95n
meas tran idd_on avg i(vdd) from=250n to=295n
meas tran vk find v(xlegs.knee) at=95n
meas tran vg find v(iclamp) at=95n
meas tran vdrive find v(xlegs.drive) at=95n
meas tran vfirst find v(xlegs.first) at=95n
meas tran vtail find v(xlegs.tail) at=95n
meas tran vgate find v(xlegs.clamp_gate) at=295n
meas tran vfuse find v(fuse) at=295n
meas tran vsel find v(sel) at=295n
meas tran gmax max v(xlegs.clamp_gate) from=100n to=300n
meas tran fmax max v(fuse) from=100n to=300n
let gerr = abs(v(xlegs.clamp_gate) - v(iclamp))
meas tran tsettle when gerr=2m fall=last
let diff = v(fuse) - v(sel)
meas tran dfinal find diff at=295n
let derr = abs(diff - dfinal)
meas tran dsettle when derr=0.5m fall=last
echo "vk = $&vk"
echo "vg = $&vg"
echo "vdrive = $&vdrive"
echo "vfirst = $&vfirst"
echo "vtail = $&vtail"
echo "vgate = $&vgate"
echo "vfuse = $&vfuse"
echo "vsel = $&vsel"
echo "gmax = $&gmax"
echo "fmax = $&fmax"
echo "tsettle = $&tsettle"
echo "dsettle = $&dsettle"
echo "idd_off = $&idd_off"
echo "idd_on = $&idd_on"
wrdata legs_dev.txt v(xlegs.clamp_gate) v(iclamp) v(fuse) v(sel) v(xlegs.drive) v(xlegs.first)
.endc
.end
