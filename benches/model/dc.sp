dc.sp    ladder, bleeder, bench currents and clamp knee for the model

* ------------------------------------------------------------------------------
* dc.sp    ladder, bleeder, bench currents and clamp knee
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/include/bench_parts.inc

.csparam vdd={vdd}

vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
vtaplow  tap_low  0 0
vtapnorm tap_norm 0 {vdd}
vtaphigh tap_high 0 0

* ------------------------------------------------------------------------------
* Ladder on an ideal 20 uA, fuse end open
* ------------------------------------------------------------------------------
* The open fuse end leaves the bleeder without current, as at the trip.
* ilad_sel injects a test current into node S for the switch resistance.
ilad     0 lad_top 20u
ilad_sel 0 lad_sel 0
xlad vdd 0 lad_top lad_fuse tap_low tap_norm tap_high lad_sel ref_ladder

* ------------------------------------------------------------------------------
* Ladder with the fuse end driven, for R_b
* ------------------------------------------------------------------------------
ibl       0 bl_top 20u
vbl_fuse  bl_fuse 0 0.09
xbl vdd 0 bl_top bl_fuse tap_low tap_norm tap_high bl_sel ref_ladder

* ------------------------------------------------------------------------------
* Sense legs and ladder as in the core, on bench currents
* ------------------------------------------------------------------------------
xi_read  iread_m  vbench bench_isrc i=20u
xi_ref   iref_m   vbench bench_isrc i=20u
xi_clamp iclamp_m vbench bench_isrc i=20u
vm_read  iread_m  iread  0
vm_ref   iref_m   iref   0
vm_clamp iclamp_m iclamp 0
vleg leg_en 0 {vdd}
xlegs   vdd 0 leg_en iread iref iclamp fuse ref_top drive drive sense_legs
xladder vdd 0 ref_top fuse tap_low tap_norm tap_high sel ref_ladder
rfuse fuse 0 4k

.option method=gear

.control
set num_threads=1

* Tap levels of the open-ended ladder
foreach tap low norm high
  alter vtaplow dc = 0
  alter vtapnorm dc = 0
  alter vtaphigh dc = 0
  alter vtap$tap dc = $&vdd
  op
  let level = v(lad_sel)
  echo "sel_{$tap}_v = $&level"
  destroy
end
alter vtaplow dc = 0
alter vtaphigh dc = 0
alter vtapnorm dc = $&vdd

* Switch resistance on the normal tap, from 1 uA into node S
op
let node_before = v(xlad.ladder4)
let sel_before = v(lad_sel)
set node_before = "$&node_before"
set sel_before = "$&sel_before"
echo "ladder4_v = $&node_before"
destroy
alter ilad_sel dc = 1u
op
let r_switch = (v(lad_sel) - $sel_before - v(xlad.ladder4) + $node_before) / 1u
echo "r_switch_ohm = $&r_switch"
let bleed = (v(bl_fuse) - v(bl_sel)) / (-i(vbl_fuse))
echo "r_bleed_ohm = $&bleed"
destroy
alter ilad_sel dc = 0

* Bench currents and clamp knee, normal fuse
op
let iread = i(vm_read)
let iref = i(vm_ref)
let iclamp = i(vm_clamp)
let knee = v(xlegs.knee)
echo "iread_a = $&iread"
echo "iref_a = $&iref"
echo "iclamp_a = $&iclamp"
echo "knee_v = $&knee"
destroy

* Open fuse, held by the bleeder
alter rfuse = 1e12
op
let open_fuse = v(fuse)
let open_sel = v(sel)
echo "open_fuse_v = $&open_fuse"
echo "open_sel_v = $&open_sel"
.endc
.end
