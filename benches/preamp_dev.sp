* ------------------------------------------------------------------------------
* preamp_dev.sp    preamp gain, supply current and operating point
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

* The fuse node sits at full scale (open fuse) until 400 ns, then 2.6 mV
* below the tap. The read after it runs as the sequencer gives it: SETTLE
* (rst_n low) from 400 to 450 ns, FLUSH, SENSE and the strobe at 550 ns, so
* that strobe shows what a saturated read leaves to the next one.
vfuse fuse_src 0 pwl(0 0.3 400n 0.3 400.2n 0.0774)
rfuse fuse_src inp 3k
vtap  tap_src  0 0.08
rtap  tap_src  inn 3k

* ------------------------------------------------------------------------------
* Reset and phases through kit inverters
* ------------------------------------------------------------------------------

* Each source carries the complement of its pin.  The dc values hold the
* phi1 state with reset released for the AC runs, and the waveforms run a
* 20 MHz cycle with clk rising at every 50 ns for the start-up run.
vrst_n   rst_n_src   0 dc 0     pwl(0 {vdd} 110n {vdd} 110.1n 0 400n 0 400.1n {vdd} 450n {vdd} 450.1n 0)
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
+    phi2 phi2_b phi2a phi2a_b outp outn cmfb cmfb cmfb preamp
xlatch_p outp 0 cap_cmim w=2.2u l=2.2u
xlatch_n outn 0 cap_cmim w=2.2u l=2.2u

* ------------------------------------------------------------------------------
* DC paths for the open-loop gain
* ------------------------------------------------------------------------------

* As in the stability bench, 1 MH inductors close each half at DC with the
* summing node oref - xref below the output, and a clamped drive holds the
* output common mode at oref.  vinj adds a differential offset to the DC
* feedback, so the open-loop gain is the output change over the change at
* the summing nodes.  In the transient the series resistors (1 POhm) open
* both drives. With the drives closed, the transient stopped at the first
* phase edge at ff_hot (timestep too small at the bias source).
vinj   inj  0 dc 0
bdc_p  hdc_p 0 v=v(outp) - v(xdut.oref) + v(xdut.xref) + v(inj)/2
bdc_n  hdc_n 0 v=v(outn) - v(xdut.oref) + v(xdut.xref) - v(inj)/2
ldc_p  hdc_p ldc_p 1e6
ldc_n  hdc_n ldc_n 1e6
rdc_p  ldc_p xdut.hp 1e15
rdc_n  ldc_n xdut.hn 1e15
vgain  cm_gain 0 dc 100
bcmfb  cm_drive 0 v=min(max(v(xdut.vbias) + v(cm_gain)*((v(outp)+v(outn))/2 - v(xdut.oref)), 0.1), 0.6)
ldc_cm cm_drive ldc_c 1e6
rdc_cm ldc_c cmfb 1e15

.option method=gear reltol=1e-4

.control
set num_threads=1
save outp outn xdut.xp xdut.xn vdd#branch
tran 0.1n 810n 0 0.1n

* gain, levels and memory at the strobes
* The final strobe at 800 ns is seven cycles after the reset, where the
* linear memory of 0.17 a cycle has died out.
let outdm = v(outp) - v(outn)
let outcm = (v(outp) + v(outn))/2
let xcm = (v(xdut.xp) + v(xdut.xn))/2
meas tran dm_full find outdm at=400n
meas tran dm_read find outdm at=550n
meas tran dm_final find outdm at=800n
meas tran cm_final find outcm at=800n
meas tran xcm_final find xcm at=800n
let gain = -dm_final/2.6e-3
let residue = (dm_read - dm_final)/(dm_full - dm_final)
let residue_mv = 1000*(dm_read - dm_final)/gain
echo "full_scale_v = $&dm_full"
echo "closed_loop_gain = $&gain"
echo "out_cm_v = $&cm_final"
echo "sum_cm_v = $&xcm_final"
echo "residue = $&residue"
echo "residue_mv = $&residue_mv"

* supply current over four cycles
meas tran idd avg i(vdd) from=600n to=800n
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"


* operating point and open-loop DC gain, phi1 state from the dc values
alter rdc_p = 1
alter rdc_n = 1
alter rdc_cm = 1
op
let m1_ids = @n.xdut.xm1.nsg13_lv_pmos[ids]
echo "m1_ids = $&m1_ids"
let m1_vgs = @n.xdut.xm1.nsg13_lv_pmos[vgs]
echo "m1_vgs = $&m1_vgs"
let m1_vds = @n.xdut.xm1.nsg13_lv_pmos[vds]
echo "m1_vds = $&m1_vds"
let m1_vdss = @n.xdut.xm1.nsg13_lv_pmos[vdss]
echo "m1_vdss = $&m1_vdss"
let m1_gm = @n.xdut.xm1.nsg13_lv_pmos[gm]
echo "m1_gm = $&m1_gm"
let m1_gds = @n.xdut.xm1.nsg13_lv_pmos[gds]
echo "m1_gds = $&m1_gds"
let mtail_ids = @n.xdut.xmtail.nsg13_lv_pmos[ids]
echo "mtail_ids = $&mtail_ids"
let mtail_vgs = @n.xdut.xmtail.nsg13_lv_pmos[vgs]
echo "mtail_vgs = $&mtail_vgs"
let mtail_vds = @n.xdut.xmtail.nsg13_lv_pmos[vds]
echo "mtail_vds = $&mtail_vds"
let mtail_vdss = @n.xdut.xmtail.nsg13_lv_pmos[vdss]
echo "mtail_vdss = $&mtail_vdss"
let mtail_gm = @n.xdut.xmtail.nsg13_lv_pmos[gm]
echo "mtail_gm = $&mtail_gm"
let mtail_gds = @n.xdut.xmtail.nsg13_lv_pmos[gds]
echo "mtail_gds = $&mtail_gds"
let m7_ids = @n.xdut.xm7.nsg13_lv_nmos[ids]
echo "m7_ids = $&m7_ids"
let m7_vgs = @n.xdut.xm7.nsg13_lv_nmos[vgs]
echo "m7_vgs = $&m7_vgs"
let m7_vds = @n.xdut.xm7.nsg13_lv_nmos[vds]
echo "m7_vds = $&m7_vds"
let m7_vdss = @n.xdut.xm7.nsg13_lv_nmos[vdss]
echo "m7_vdss = $&m7_vdss"
let m7_gm = @n.xdut.xm7.nsg13_lv_nmos[gm]
echo "m7_gm = $&m7_gm"
let m7_gds = @n.xdut.xm7.nsg13_lv_nmos[gds]
echo "m7_gds = $&m7_gds"
let m3_ids = @n.xdut.xm3.nsg13_lv_nmos[ids]
echo "m3_ids = $&m3_ids"
let m3_vgs = @n.xdut.xm3.nsg13_lv_nmos[vgs]
echo "m3_vgs = $&m3_vgs"
let m3_vds = @n.xdut.xm3.nsg13_lv_nmos[vds]
echo "m3_vds = $&m3_vds"
let m3_vdss = @n.xdut.xm3.nsg13_lv_nmos[vdss]
echo "m3_vdss = $&m3_vdss"
let m3_gm = @n.xdut.xm3.nsg13_lv_nmos[gm]
echo "m3_gm = $&m3_gm"
let m3_gds = @n.xdut.xm3.nsg13_lv_nmos[gds]
echo "m3_gds = $&m3_gds"
let m5_ids = @n.xdut.xm5.nsg13_lv_nmos[ids]
echo "m5_ids = $&m5_ids"
let m5_vgs = @n.xdut.xm5.nsg13_lv_nmos[vgs]
echo "m5_vgs = $&m5_vgs"
let m5_vds = @n.xdut.xm5.nsg13_lv_nmos[vds]
echo "m5_vds = $&m5_vds"
let m5_vdss = @n.xdut.xm5.nsg13_lv_nmos[vdss]
echo "m5_vdss = $&m5_vdss"
let m5_gm = @n.xdut.xm5.nsg13_lv_nmos[gm]
echo "m5_gm = $&m5_gm"
let m5_gds = @n.xdut.xm5.nsg13_lv_nmos[gds]
echo "m5_gds = $&m5_gds"
let mbp_ids = @n.xdut.xmbp.nsg13_lv_pmos[ids]
echo "mbp_ids = $&mbp_ids"
let mbp_vgs = @n.xdut.xmbp.nsg13_lv_pmos[vgs]
echo "mbp_vgs = $&mbp_vgs"
let mbp_vds = @n.xdut.xmbp.nsg13_lv_pmos[vds]
echo "mbp_vds = $&mbp_vds"
let mbp_vdss = @n.xdut.xmbp.nsg13_lv_pmos[vdss]
echo "mbp_vdss = $&mbp_vdss"
let mbp_gm = @n.xdut.xmbp.nsg13_lv_pmos[gm]
echo "mbp_gm = $&mbp_gm"
let mbp_gds = @n.xdut.xmbp.nsg13_lv_pmos[gds]
echo "mbp_gds = $&mbp_gds"
let mpx_ids = @n.xdut.xmpx.nsg13_lv_pmos[ids]
echo "mpx_ids = $&mpx_ids"
let mpx_vgs = @n.xdut.xmpx.nsg13_lv_pmos[vgs]
echo "mpx_vgs = $&mpx_vgs"
let mpx_vds = @n.xdut.xmpx.nsg13_lv_pmos[vds]
echo "mpx_vds = $&mpx_vds"
let mpx_vdss = @n.xdut.xmpx.nsg13_lv_pmos[vdss]
echo "mpx_vdss = $&mpx_vdss"
let mpx_gm = @n.xdut.xmpx.nsg13_lv_pmos[gm]
echo "mpx_gm = $&mpx_gm"
let mpx_gds = @n.xdut.xmpx.nsg13_lv_pmos[gds]
echo "mpx_gds = $&mpx_gds"
let mtr_ids = @n.xdut.xmtr.nsg13_lv_pmos[ids]
echo "mtr_ids = $&mtr_ids"
let mtr_vgs = @n.xdut.xmtr.nsg13_lv_pmos[vgs]
echo "mtr_vgs = $&mtr_vgs"
let mtr_vds = @n.xdut.xmtr.nsg13_lv_pmos[vds]
echo "mtr_vds = $&mtr_vds"
let mtr_vdss = @n.xdut.xmtr.nsg13_lv_pmos[vdss]
echo "mtr_vdss = $&mtr_vdss"
let mtr_gm = @n.xdut.xmtr.nsg13_lv_pmos[gm]
echo "mtr_gm = $&mtr_gm"
let mtr_gds = @n.xdut.xmtr.nsg13_lv_pmos[gds]
echo "mtr_gds = $&mtr_gds"
let mnr_ids = @n.xdut.xmnr.nsg13_lv_nmos[ids]
echo "mnr_ids = $&mnr_ids"
let mnr_vgs = @n.xdut.xmnr.nsg13_lv_nmos[vgs]
echo "mnr_vgs = $&mnr_vgs"
let mnr_vds = @n.xdut.xmnr.nsg13_lv_nmos[vds]
echo "mnr_vds = $&mnr_vds"
let mnr_vdss = @n.xdut.xmnr.nsg13_lv_nmos[vdss]
echo "mnr_vdss = $&mnr_vdss"
let mnr_gm = @n.xdut.xmnr.nsg13_lv_nmos[gm]
echo "mnr_gm = $&mnr_gm"
let mnr_gds = @n.xdut.xmnr.nsg13_lv_nmos[gds]
echo "mnr_gds = $&mnr_gds"
let mcd_ids = @n.xdut.xmcd.nsg13_lv_nmos[ids]
echo "mcd_ids = $&mcd_ids"
let mcd_vgs = @n.xdut.xmcd.nsg13_lv_nmos[vgs]
echo "mcd_vgs = $&mcd_vgs"
let mcd_vds = @n.xdut.xmcd.nsg13_lv_nmos[vds]
echo "mcd_vds = $&mcd_vds"
let mcd_vdss = @n.xdut.xmcd.nsg13_lv_nmos[vdss]
echo "mcd_vdss = $&mcd_vdss"
let mcd_gm = @n.xdut.xmcd.nsg13_lv_nmos[gm]
echo "mcd_gm = $&mcd_gm"
let mcd_gds = @n.xdut.xmcd.nsg13_lv_nmos[gds]
echo "mcd_gds = $&mcd_gds"
let dm_base = v(outp) - v(outn)
let xdm_base = v(xdut.xp) - v(xdut.xn)
set base_plot = $curplot
alter vinj dc=0.01
op
let ota_gain = -(v(outp) - v(outn) - {$base_plot}.dm_base)/(v(xdut.xp) - v(xdut.xn) - {$base_plot}.xdm_base)
echo "ota_dc_gain = $&ota_gain"
.endc

.end
