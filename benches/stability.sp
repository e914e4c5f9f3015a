* ------------------------------------------------------------------------------
* stability.sp    preamp loop margins and common-mode start-up
* ------------------------------------------------------------------------------

.include benches/include/bench_parts.inc

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* The IP supply ramps up for the start-up run; the AC runs use its dc value.
vdd    vdd    0 dc {vdd} pwl(0 0 20n {vdd})
vbench vbench 0 {vdd}
xib    ibias  vbench bench_isrc i=10u

* ------------------------------------------------------------------------------
* Inputs, fuse node and ladder tap with their source resistance
* ------------------------------------------------------------------------------

vfuse fuse_src 0 0.0826
rfuse fuse_src inp 3k
vtap  tap_src  0 0.08
rtap  tap_src  inn 3k

* ------------------------------------------------------------------------------
* Reset and phases through kit inverters
* ------------------------------------------------------------------------------

* Each source carries the complement of its pin.  The dc values hold the
* phi1 state with reset released for the AC runs, and the waveforms run a
* 20 MHz cycle with clk rising at every 50 ns for the start-up run.
vrst_n   rst_n_src   0 dc 0     pwl(0 {vdd} 300n {vdd} 300.1n 0)
vphi1    phi1_src    0 dc 0     pulse({vdd} 0 1.6n  0.1n 0.1n 23.9n 50n)
vphi1_b  phi1_b_src  0 dc {vdd} pulse(0 {vdd} 1.6n  0.1n 0.1n 23.9n 50n)
vphi1a   phi1a_src   0 dc 0     pulse({vdd} 0 1.6n  0.1n 0.1n 23.5n 50n)
vphi1a_b phi1a_b_src 0 dc {vdd} pulse(0 {vdd} 1.6n  0.1n 0.1n 23.5n 50n)
vphi2    phi2_src    0 dc {vdd} pulse({vdd} 0 26.6n 0.1n 0.1n 23.9n 50n)
vphi2_b  phi2_b_src  0 dc 0     pulse(0 {vdd} 26.6n 0.1n 0.1n 23.9n 50n)
vphi2a   phi2a_src   0 dc {vdd} pulse({vdd} 0 26.6n 0.1n 0.1n 23.5n 50n)
vphi2a_b phi2a_b_src 0 dc 0     pulse(0 {vdd} 26.6n 0.1n 0.1n 23.5n 50n)

xd_rst_n   rst_n   rst_n_src   vbench bench_pin
xd_phi1    phi1    phi1_src    vbench bench_pin
xd_phi1_b  phi1_b  phi1_b_src  vbench bench_pin
xd_phi1a   phi1a   phi1a_src   vbench bench_pin
xd_phi1a_b phi1a_b phi1a_b_src vbench bench_pin
xd_phi2    phi2    phi2_src    vbench bench_pin
xd_phi2_b  phi2_b  phi2_b_src  vbench bench_pin
xd_phi2a   phi2a   phi2a_src   vbench bench_pin
xd_phi2a_b phi2a_b phi2a_b_src vbench bench_pin

* ------------------------------------------------------------------------------
* Preamplifier and latch input load
* ------------------------------------------------------------------------------

xdut vdd 0 ibias rst_n inp inn outp outn phi1 phi1_b phi1a phi1a_b
+    phi2 phi2_b phi2a phi2a_b hold_outp hold_outn cmfb cc_cmfb rst_cmfb preamp
xlatch_p outp 0 cap_cmim w=2.2u l=2.2u
xlatch_n outn 0 cap_cmim w=2.2u l=2.2u

* ------------------------------------------------------------------------------
* Loop breaks at the preamplifier's pins
* ------------------------------------------------------------------------------

* Each loop closes through a Tian probe in the tie that the level above
* makes: vprobe in series, iprobe into its return side.  The differential
* loop opens between the hold capacitors and the outputs, the CMFB loop
* between Cc and the CMFB gates, and the preset loop between the reset
* short R4 and the CMFB gates.  Outside its own AC run every probe is a
* short, so the start-up run sees the cell as the top level ties it.
vprobe_hp hold_outp outp dc 0 ac 0
vprobe_hn hold_outn outn dc 0 ac 0
iprobe_hp 0 outp dc 0 ac 0
iprobe_hn 0 outn dc 0 ac 0
vprobe_cm cmfb cc_cmfb dc 0 ac 0
iprobe_cm 0 cc_cmfb dc 0 ac 0
vprobe_rs cmfb rst_cmfb dc 0 ac 0
iprobe_rs 0 rst_cmfb dc 0 ac 0

* ------------------------------------------------------------------------------
* DC paths for the phi1 operating point
* ------------------------------------------------------------------------------

* The summing nodes and the CMFB node have no DC path in the phi1 state.  The
* 1 MH inductors give them one for the operating point and are open in the
* AC band (63 GOhm at 10 kHz, 200 times the reactance of a 50 fF Chold).
* At DC each half is tied in unity gain with its hold plate shifted down
* from the output by oref - xref, and the CMFB node is driven so that the
* output common mode equals oref.  This is where the precharge and the
* switched CMFB hold the two levels.  The CMFB drive is clamped, because
* below ground it turns on the off switches at the CMFB node and the
* operating point lands on a false solution.  Each drive reads and feeds
* its loop on the two sides of the probe, so the probe breaks it as well.
* The series resistors open these paths (1 POhm) for the start-up run and
* for the preset loop, where the reset switches set the same nodes.
bdc_hp hdc_p 0 v=v(hold_outp) - v(xdut.oref) + v(xdut.xref)
bdc_hn hdc_n 0 v=v(hold_outn) - v(xdut.oref) + v(xdut.xref)
ldc_hp hdc_p ldc_p 1e6
ldc_hn hdc_n ldc_n 1e6
rdc_hp ldc_p xdut.hp 1e15
rdc_hn ldc_n xdut.hn 1e15
bavg   out_avg 0 v=(v(outp)+v(outn))/2
vgain  cm_gain 0 dc 100
bcmfb  cm_drive 0 v=min(max(v(xdut.vbias) + v(cm_gain)*(v(out_avg) - v(xdut.oref)), 0.1), 0.6)
ldc_cm cm_drive ldc_c 1e6
rdc_cm ldc_c cc_cmfb 1e15

.option method=gear reltol=1e-4

.control
set num_threads=1
save vdd outp outn hold_outp hold_outn cmfb cc_cmfb rst_cmfb
+ vprobe_hp#branch vprobe_cm#branch vprobe_rs#branch

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* The preamplifier reset is released 300 ns after power-up, the earliest the
* sequencer can end its first SETTLE (two periods of reset synchroniser, two
* of read_en synchroniser, one of SETTLE). First strobe two periods later at
* 400 ns, final value at 750 ns.
* A 0.1 ns step: with 0.2 ns the run stalled at a phase edge at ff_hot_rwcs
* (timestep too small at xref).
tran 0.1n 760n 0 0.1n
* a linear 0.1 ns grid, read by index, keeps the figures to the three below
linearize v(outp) v(outn)
let outcm = (v(outp)+v(outn))/2
let cm_settle = 1000*abs(outcm[4000] - outcm[7500])
echo "cm_settle_mv = $&cm_settle"

* ------------------------------------------------------------------------------
* Differential loop, phi1 state
* ------------------------------------------------------------------------------

alter rdc_hp = 1
alter rdc_hn = 1
alter rdc_cm = 1
op
let supply = v(vdd)
set supply = "$&supply"

* antisymmetric injection, read on the p half
alter vprobe_hp acmag=1
alter vprobe_hn acmag=1
alter vprobe_hn acphase=180
ac dec 20 1e4 1e10
let dm_vf = v(hold_outp)
let dm_vr = v(outp)
set dm_plot = $curplot
alter vprobe_hp acmag=0
alter vprobe_hn acmag=0
alter iprobe_hp acmag=1
alter iprobe_hn acmag=1
alter iprobe_hn acphase=180
ac dec 20 1e4 1e10
let loop_if = -i(vprobe_hp)
let loop_tv = -{$dm_plot}.dm_vr/{$dm_plot}.dm_vf
let loop_ti = (1 - loop_if)/loop_if
let loop_t = (loop_tv*loop_ti - 1)/(loop_tv + loop_ti + 2)
let loop_db = db(loop_t)
let loop_ph = 180/pi*cph(loop_t)
* a loop gain under one at every frequency reads as 180 degrees
let dm_pm = 180
if loop_db[0] > 0
  let k = 0
  while loop_db[k+1] > 0
    let k = k + 1
  end
  let w = loop_db[k]/(loop_db[k] - loop_db[k+1])
  let dm_pm = 180 + loop_ph[k] + w*(loop_ph[k+1] - loop_ph[k])
end
echo "dm_phase_margin_deg = $&dm_pm"
alter iprobe_hp acmag=0
alter iprobe_hn acmag=0

* ------------------------------------------------------------------------------
* CMFB loop, phi1 state
* ------------------------------------------------------------------------------

* Cs sits on its refresh switches in phi1, so only Cc closes the loop.
alter vprobe_cm acmag=1
ac dec 20 1e4 1e10
let cm_vf = v(cmfb)
let cm_vr = v(cc_cmfb)
set cm_plot = $curplot
alter vprobe_cm acmag=0
alter iprobe_cm acmag=1
ac dec 20 1e4 1e10
let loop_if = -i(vprobe_cm)
let loop_tv = -{$cm_plot}.cm_vr/{$cm_plot}.cm_vf
let loop_ti = (1 - loop_if)/loop_if
let loop_t = (loop_tv*loop_ti - 1)/(loop_tv + loop_ti + 2)
let loop_db = db(loop_t)
let loop_ph = 180/pi*cph(loop_t)
let cm_pm = 180
if loop_db[0] > 0
  let k = 0
  while loop_db[k+1] > 0
    let k = k + 1
  end
  let w = loop_db[k]/(loop_db[k] - loop_db[k+1])
  let cm_pm = 180 + loop_ph[k] + w*(loop_ph[k+1] - loop_ph[k])
end
echo "cm_phase_margin_deg = $&cm_pm"
alter iprobe_cm acmag=0

* ------------------------------------------------------------------------------
* Preset loop, rst_n low
* ------------------------------------------------------------------------------

* R4 ties the outputs onto the CMFB gates, and the reset switches hold the
* summing nodes and the hold plates at xref, so the bench's DC paths open.
alter rdc_hp = 1e15
alter rdc_hn = 1e15
alter rdc_cm = 1e15
alter vrst_n dc = $supply
op
alter vprobe_rs acmag=1
ac dec 20 1e4 1e10
let rs_vf = v(cmfb)
let rs_vr = v(rst_cmfb)
set rs_plot = $curplot
alter vprobe_rs acmag=0
alter iprobe_rs acmag=1
ac dec 20 1e4 1e10
let loop_if = -i(vprobe_rs)
let loop_tv = -{$rs_plot}.rs_vr/{$rs_plot}.rs_vf
let loop_ti = (1 - loop_if)/loop_if
let loop_t = (loop_tv*loop_ti - 1)/(loop_tv + loop_ti + 2)
let loop_db = db(loop_t)
let loop_ph = 180/pi*cph(loop_t)
let rs_pm = 180
if loop_db[0] > 0
  let k = 0
  while loop_db[k+1] > 0
    let k = k + 1
  end
  let w = loop_db[k]/(loop_db[k] - loop_db[k+1])
  let rs_pm = 180 + loop_ph[k] + w*(loop_ph[k+1] - loop_ph[k])
end
echo "preset_cm_phase_margin_deg = $&rs_pm"
.endc

.end
