* ------------------------------------------------------------------------------
* stability.sp    preamp loop margins and common-mode start-up
* ------------------------------------------------------------------------------

.include benches/include/bench_parts.inc
.include benches/include/preamp_bench.inc

.option method=gear reltol=1e-4

.control
set num_threads=1
save vdd outp outn hold_outp hold_outn cmfb cc_cmfb rst_cmfb
+ vprobe_hp#branch vprobe_cm#branch vprobe_rs#branch

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* The preamplifier reset is released 300 ns after power-up, 50 ns ahead of
* the earliest end of the sequencer's first SETTLE (two periods of reset
* synchroniser, two of read_en synchroniser, two of SETTLE). First strobe
* two periods later at 400 ns, final value at 750 ns.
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
* A loop gain under one at the lowest frequency means a broken loop or
* probe, so the run prints an error and no figure.
if loop_db[0] > 0
  let k = 0
  while loop_db[k+1] > 0
    let k = k + 1
  end
  let w = loop_db[k]/(loop_db[k] - loop_db[k+1])
  let dm_pm = 180 + loop_ph[k] + w*(loop_ph[k+1] - loop_ph[k])
  echo "dm_phase_margin_deg = $&dm_pm"
else
  echo "Error: loop gain under one at the lowest frequency (dm_phase_margin_deg)"
end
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
if loop_db[0] > 0
  let k = 0
  while loop_db[k+1] > 0
    let k = k + 1
  end
  let w = loop_db[k]/(loop_db[k] - loop_db[k+1])
  let cm_pm = 180 + loop_ph[k] + w*(loop_ph[k+1] - loop_ph[k])
  echo "cm_phase_margin_deg = $&cm_pm"
else
  echo "Error: loop gain under one at the lowest frequency (cm_phase_margin_deg)"
end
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
if loop_db[0] > 0
  let k = 0
  while loop_db[k+1] > 0
    let k = k + 1
  end
  let w = loop_db[k]/(loop_db[k] - loop_db[k+1])
  let rs_pm = 180 + loop_ph[k] + w*(loop_ph[k+1] - loop_ph[k])
  echo "preset_cm_phase_margin_deg = $&rs_pm"
else
  echo "Error: loop gain under one at the lowest frequency (preset_cm_phase_margin_deg)"
end
.endc

.end
