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
+    phi2 phi2_b phi2a phi2a_b preamp
xlatch_p outp 0 cap_cmim w=2.2u l=2.2u
xlatch_n outn 0 cap_cmim w=2.2u l=2.2u

* ------------------------------------------------------------------------------
* Loop breaks for the AC runs
* ------------------------------------------------------------------------------

* The differential loop is broken at the hold capacitors and the CMFB loop at
* the sense capacitors Cc.  The cell's own capacitors are set to 1 aF by
* alter, and the bench capacitors below take their value, so each loop closes
* through a Tian probe (vprobe in series, iprobe into its return side).  In
* the start-up run the bench capacitors stay at 1 aF and the probes are shorts.
cbench_hp  ret_hp   outp 1e-18
cbench_hn  ret_hn   outn 1e-18
vprobe_hp  xdut.hp  ret_hp dc 0 ac 0
vprobe_hn  xdut.hn  ret_hn dc 0 ac 0
iprobe_hp  0 ret_hp dc 0 ac 0
iprobe_hn  0 ret_hn dc 0 ac 0

cbench_cp  ret_cm   xdut.cp 1e-18
cbench_cn  ret_cm   xdut.cn 1e-18
vprobe_cm  xdut.cmfb ret_cm dc 0 ac 0
iprobe_cm  0 ret_cm dc 0 ac 0

* The summing nodes and the CMFB node have no DC path in the phi1 state.  The
* 1 MH inductors give them one for the operating point and are open in the
* AC band (63 GOhm at 10 kHz, 200 times the reactance of a 50 fF Chold).
* At DC each half is tied in unity gain with the summing node shifted down
* from the output by oref - xref, and the CMFB node is driven so that the
* output common mode equals oref.  This is where the precharge and the
* switched CMFB hold the two levels.  The CMFB drive is clamped, because
* below ground it turns on the off switches at the CMFB node and the
* operating point lands on a false solution.  In the start-up run the
* inductors carry under a picoampere.
bdc_hp hdc_p 0 v=v(outp) - v(xdut.oref) + v(xdut.xref)
bdc_hn hdc_n 0 v=v(outn) - v(xdut.oref) + v(xdut.xref)
ldc_hp hdc_p ret_hp 1e6
ldc_hn hdc_n ret_hn 1e6
bavg   out_avg 0 v=(v(outp)+v(outn))/2
vgain  cm_gain 0 dc 100
bcmfb  cm_drive 0 v=min(max(v(xdut.vbias) + v(cm_gain)*(v(out_avg) - v(xdut.oref)), 0.1), 0.6)
ldc_cm cm_drive ret_cm 1e6

.option method=gear reltol=1e-4

.control
set num_threads=1
save outp outn xdut.hp ret_hp vprobe_hp#branch xdut.cmfb ret_cm vprobe_cm#branch

* Start-up: the preamplifier reset is released 300 ns after power-up, the
* earliest the sequencer can end its first SETTLE (two periods of reset
* synchroniser, two of read_en synchroniser, one of SETTLE). First strobe
* two periods later at 400 ns, final value at 750 ns.
alter vgain dc=0
* A 0.1 ns step: with 0.2 ns the run stalled at a phase edge at ff_hot_rwcs
* (timestep too small at xref).
tran 0.1n 760n 0 0.1n
* a linear 0.1 ns grid, read by index, keeps the figures to the three below
linearize v(outp) v(outn)
let outcm = (v(outp)+v(outn))/2
let cm_settle = 1000*abs(outcm[4000] - outcm[7500])
echo "cm_settle_mv = $&cm_settle"

* break both loops, phi1 state from the dc values
alter vgain dc=100
op
let chold_p = @c.xdut.xchp0.c1[capacitance] + @c.xdut.xchp1.c1[capacitance]
let chold_n = @c.xdut.xchn0.c1[capacitance] + @c.xdut.xchn1.c1[capacitance]
let csense_p = @c.xdut.xccp0.c1[capacitance]
let csense_n = @c.xdut.xccn0.c1[capacitance]
alter cbench_hp = $&chold_p
alter cbench_hn = $&chold_n
alter cbench_cp = $&csense_p
alter cbench_cn = $&csense_n
alter @c.xdut.xchp0.c1[capacitance] = 1e-18
alter @c.xdut.xchp1.c1[capacitance] = 1e-18
alter @c.xdut.xchn0.c1[capacitance] = 1e-18
alter @c.xdut.xchn1.c1[capacitance] = 1e-18
alter @c.xdut.xccp0.c1[capacitance] = 1e-18
alter @c.xdut.xccn0.c1[capacitance] = 1e-18

* differential loop, antisymmetric injection, read on the p half
alter vprobe_hp acmag=1
alter vprobe_hn acmag=1
alter vprobe_hn acphase=180
ac dec 20 1e4 1e10
let dm_vf = v(xdut.hp)
let dm_vr = v(ret_hp)
set dm_plot = $curplot
alter vprobe_hp acmag=0
alter vprobe_hn acmag=0
alter iprobe_hp acmag=1
alter iprobe_hn acmag=1
alter iprobe_hn acphase=180
ac dec 20 1e4 1e10
let dm_if = -i(vprobe_hp)
let tv = -{$dm_plot}.dm_vr/{$dm_plot}.dm_vf
let ti = (1 - dm_if)/dm_if
let t_dm = (tv*ti - 1)/(tv + ti + 2)
let t_dm_db = db(t_dm)
let t_dm_ph = 180/pi*cph(t_dm)
* a loop gain under one at every frequency reads as 180 degrees
let dm_pm = 180
if t_dm_db[0] > 0
  let k = 0
  while t_dm_db[k+1] > 0
    let k = k + 1
  end
  let w = t_dm_db[k]/(t_dm_db[k] - t_dm_db[k+1])
  let dm_pm = 180 + t_dm_ph[k] + w*(t_dm_ph[k+1] - t_dm_ph[k])
end
echo "dm_phase_margin_deg = $&dm_pm"

* common-mode loop; Cs sits on its refresh switches in phi1, so only Cc closes it
alter iprobe_hp acmag=0
alter iprobe_hn acmag=0
alter vprobe_cm acmag=1
ac dec 20 1e4 1e10
let cm_vf = v(xdut.cmfb)
let cm_vr = v(ret_cm)
set cm_plot = $curplot
alter vprobe_cm acmag=0
alter iprobe_cm acmag=1
ac dec 20 1e4 1e10
let cm_if = -i(vprobe_cm)
let tv = -{$cm_plot}.cm_vr/{$cm_plot}.cm_vf
let ti = (1 - cm_if)/cm_if
let t_cm = (tv*ti - 1)/(tv + ti + 2)
let t_cm_db = db(t_cm)
let t_cm_ph = 180/pi*cph(t_cm)
* a loop gain under one at every frequency reads as 180 degrees
let cm_pm = 180
if t_cm_db[0] > 0
  let k = 0
  while t_cm_db[k+1] > 0
    let k = k + 1
  end
  let w = t_cm_db[k]/(t_cm_db[k] - t_cm_db[k+1])
  let cm_pm = 180 + t_cm_ph[k] + w*(t_cm_ph[k+1] - t_cm_ph[k])
end
echo "cm_phase_margin_deg = $&cm_pm"
.endc

.end
