buffer: clamp gate buffer loop gain and phase margin
* ------------------------------------------------------------------------------
* buffer.sp    clamp gate buffer loop margin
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

* pad, ESD and wire on the bench current pins
cp_read  iread  0 0.2p
cp_ref   iref   0 0.2p
cp_clamp iclamp 0 0.2p

* ------------------------------------------------------------------------------
* Legs on, ladder, fuse and preamplifier input load
* ------------------------------------------------------------------------------
xlegs   vdd 0 leg_en iread iref iclamp fuse ref_top drive sense sense_legs
xladder vdd 0 ref_top fuse tap_low tap_norm tap_high sel ref_ladder
rfuse   fuse 0 R=4k

xcfuse fuse 0 cap_cmim w=11.5u l=11.5u m=1
xcsel  sel  0 cap_cmim w=11.5u l=11.5u m=1
cwfuse fuse 0 5f
cwsel  sel  0 5f

* The pin driver inverts, so a low source holds leg_en high.
xenable leg_en leg_src vbench bench_pin
vleg    leg_src 0 0

vtaplow  tap_low  0 0
vtapnorm tap_norm 0 {vdd}
vtaphigh tap_high 0 0

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------
* The feedback input sense is tied to the buffer output drive through a Tian
* probe: vprobe in series, iprobe into its output side.  At DC the loop is
* closed, so the operating point is the block's own.
vprobe sense drive dc 0 ac 0
iprobe 0     drive dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* Intact fuse at 0.02, 1 and 1.5 R_ref, and an open fuse
foreach state 80 4k 6k 1e9
  alter rfuse r = $state
  op
  echo "drive_v_$state = $&v(drive)"

  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 1e3 1e10
  let vf = v(sense)
  let vr = v(drive)
  set vplot = $curplot

  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 1e3 1e10
  let if = -i(vprobe)
  let vf = {$vplot}.vf
  let vr = {$vplot}.vr
  wrdata tian_$state vf vr if
  alter iprobe acmag=0
end
.endc

.end
