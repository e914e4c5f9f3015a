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
vrst_n   rst_n_src   0 dc 0     pwl(0 {vdd} 110n {vdd} 110.1n 0)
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

.option method=gear reltol=1e-4

.control
set num_threads=1
save outp outn vdd#branch @n.xdut.xm1.nsg13_lv_pmos[ids] @n.xdut.xm1.nsg13_lv_pmos[vgs] @n.xdut.xm1.nsg13_lv_pmos[vds] @n.xdut.xm1.nsg13_lv_pmos[vdss] @n.xdut.xm1.nsg13_lv_pmos[gm] @n.xdut.xm1.nsg13_lv_pmos[gds] @n.xdut.xm2.nsg13_lv_pmos[ids] @n.xdut.xm2.nsg13_lv_pmos[vgs] @n.xdut.xm2.nsg13_lv_pmos[vds] @n.xdut.xm2.nsg13_lv_pmos[vdss] @n.xdut.xm2.nsg13_lv_pmos[gm] @n.xdut.xm2.nsg13_lv_pmos[gds] @n.xdut.xmtail.nsg13_lv_pmos[ids] @n.xdut.xmtail.nsg13_lv_pmos[vgs] @n.xdut.xmtail.nsg13_lv_pmos[vds] @n.xdut.xmtail.nsg13_lv_pmos[vdss] @n.xdut.xmtail.nsg13_lv_pmos[gm] @n.xdut.xmtail.nsg13_lv_pmos[gds] @n.xdut.xm3.nsg13_lv_nmos[ids] @n.xdut.xm3.nsg13_lv_nmos[vgs] @n.xdut.xm3.nsg13_lv_nmos[vds] @n.xdut.xm3.nsg13_lv_nmos[vdss] @n.xdut.xm3.nsg13_lv_nmos[gm] @n.xdut.xm3.nsg13_lv_nmos[gds] @n.xdut.xm5.nsg13_lv_nmos[ids] @n.xdut.xm5.nsg13_lv_nmos[vgs] @n.xdut.xm5.nsg13_lv_nmos[vds] @n.xdut.xm5.nsg13_lv_nmos[vdss] @n.xdut.xm5.nsg13_lv_nmos[gm] @n.xdut.xm5.nsg13_lv_nmos[gds] @n.xdut.xmbn.nsg13_lv_nmos[ids] @n.xdut.xmbn.nsg13_lv_nmos[vgs] @n.xdut.xmbn.nsg13_lv_nmos[vds] @n.xdut.xmbn.nsg13_lv_nmos[vdss] @n.xdut.xmbn.nsg13_lv_nmos[gm] @n.xdut.xmbn.nsg13_lv_nmos[gds] @n.xdut.xmbm.nsg13_lv_nmos[ids] @n.xdut.xmbm.nsg13_lv_nmos[vgs] @n.xdut.xmbm.nsg13_lv_nmos[vds] @n.xdut.xmbm.nsg13_lv_nmos[vdss] @n.xdut.xmbm.nsg13_lv_nmos[gm] @n.xdut.xmbm.nsg13_lv_nmos[gds] @n.xdut.xmbp.nsg13_lv_pmos[ids] @n.xdut.xmbp.nsg13_lv_pmos[vgs] @n.xdut.xmbp.nsg13_lv_pmos[vds] @n.xdut.xmbp.nsg13_lv_pmos[vdss] @n.xdut.xmbp.nsg13_lv_pmos[gm] @n.xdut.xmbp.nsg13_lv_pmos[gds] @n.xdut.xmtr.nsg13_lv_pmos[ids] @n.xdut.xmtr.nsg13_lv_pmos[vgs] @n.xdut.xmtr.nsg13_lv_pmos[vds] @n.xdut.xmtr.nsg13_lv_pmos[vdss] @n.xdut.xmtr.nsg13_lv_pmos[gm] @n.xdut.xmtr.nsg13_lv_pmos[gds] @n.xdut.xmpr.nsg13_lv_pmos[ids] @n.xdut.xmpr.nsg13_lv_pmos[vgs] @n.xdut.xmpr.nsg13_lv_pmos[vds] @n.xdut.xmpr.nsg13_lv_pmos[vdss] @n.xdut.xmpr.nsg13_lv_pmos[gm] @n.xdut.xmpr.nsg13_lv_pmos[gds] @n.xdut.xmnr.nsg13_lv_nmos[ids] @n.xdut.xmnr.nsg13_lv_nmos[vgs] @n.xdut.xmnr.nsg13_lv_nmos[vds] @n.xdut.xmnr.nsg13_lv_nmos[vdss] @n.xdut.xmnr.nsg13_lv_nmos[gm] @n.xdut.xmnr.nsg13_lv_nmos[gds]
tran 0.1n 610n 0 0.2n

* closed-loop gain at the strobe, input difference 2.6 mV
let outdm = v(outp) - v(outn)
let outcm = (v(outp) + v(outn))/2
meas tran dm_strobe find outdm at=600n
meas tran cm_strobe find outcm at=600n
let gain = dm_strobe/2.6e-3
echo "closed_loop_gain = $&gain"
echo "out_cm_v = $&cm_strobe"

* supply current over four cycles
meas tran idd avg i(vdd) from=400n to=600n
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"

* operating point 10 ns into phi1
meas tran m1_ids find @n.xdut.xm1.nsg13_lv_pmos[ids] at=560n
meas tran m1_vgs find @n.xdut.xm1.nsg13_lv_pmos[vgs] at=560n
meas tran m1_vds find @n.xdut.xm1.nsg13_lv_pmos[vds] at=560n
meas tran m1_vdss find @n.xdut.xm1.nsg13_lv_pmos[vdss] at=560n
meas tran m1_gm find @n.xdut.xm1.nsg13_lv_pmos[gm] at=560n
meas tran m1_gds find @n.xdut.xm1.nsg13_lv_pmos[gds] at=560n
meas tran m2_ids find @n.xdut.xm2.nsg13_lv_pmos[ids] at=560n
meas tran m2_vgs find @n.xdut.xm2.nsg13_lv_pmos[vgs] at=560n
meas tran m2_vds find @n.xdut.xm2.nsg13_lv_pmos[vds] at=560n
meas tran m2_vdss find @n.xdut.xm2.nsg13_lv_pmos[vdss] at=560n
meas tran m2_gm find @n.xdut.xm2.nsg13_lv_pmos[gm] at=560n
meas tran m2_gds find @n.xdut.xm2.nsg13_lv_pmos[gds] at=560n
meas tran mtail_ids find @n.xdut.xmtail.nsg13_lv_pmos[ids] at=560n
meas tran mtail_vgs find @n.xdut.xmtail.nsg13_lv_pmos[vgs] at=560n
meas tran mtail_vds find @n.xdut.xmtail.nsg13_lv_pmos[vds] at=560n
meas tran mtail_vdss find @n.xdut.xmtail.nsg13_lv_pmos[vdss] at=560n
meas tran mtail_gm find @n.xdut.xmtail.nsg13_lv_pmos[gm] at=560n
meas tran mtail_gds find @n.xdut.xmtail.nsg13_lv_pmos[gds] at=560n
meas tran m3_ids find @n.xdut.xm3.nsg13_lv_nmos[ids] at=560n
meas tran m3_vgs find @n.xdut.xm3.nsg13_lv_nmos[vgs] at=560n
meas tran m3_vds find @n.xdut.xm3.nsg13_lv_nmos[vds] at=560n
meas tran m3_vdss find @n.xdut.xm3.nsg13_lv_nmos[vdss] at=560n
meas tran m3_gm find @n.xdut.xm3.nsg13_lv_nmos[gm] at=560n
meas tran m3_gds find @n.xdut.xm3.nsg13_lv_nmos[gds] at=560n
meas tran m5_ids find @n.xdut.xm5.nsg13_lv_nmos[ids] at=560n
meas tran m5_vgs find @n.xdut.xm5.nsg13_lv_nmos[vgs] at=560n
meas tran m5_vds find @n.xdut.xm5.nsg13_lv_nmos[vds] at=560n
meas tran m5_vdss find @n.xdut.xm5.nsg13_lv_nmos[vdss] at=560n
meas tran m5_gm find @n.xdut.xm5.nsg13_lv_nmos[gm] at=560n
meas tran m5_gds find @n.xdut.xm5.nsg13_lv_nmos[gds] at=560n
meas tran mbn_ids find @n.xdut.xmbn.nsg13_lv_nmos[ids] at=560n
meas tran mbn_vgs find @n.xdut.xmbn.nsg13_lv_nmos[vgs] at=560n
meas tran mbn_vds find @n.xdut.xmbn.nsg13_lv_nmos[vds] at=560n
meas tran mbn_vdss find @n.xdut.xmbn.nsg13_lv_nmos[vdss] at=560n
meas tran mbn_gm find @n.xdut.xmbn.nsg13_lv_nmos[gm] at=560n
meas tran mbn_gds find @n.xdut.xmbn.nsg13_lv_nmos[gds] at=560n
meas tran mbm_ids find @n.xdut.xmbm.nsg13_lv_nmos[ids] at=560n
meas tran mbm_vgs find @n.xdut.xmbm.nsg13_lv_nmos[vgs] at=560n
meas tran mbm_vds find @n.xdut.xmbm.nsg13_lv_nmos[vds] at=560n
meas tran mbm_vdss find @n.xdut.xmbm.nsg13_lv_nmos[vdss] at=560n
meas tran mbm_gm find @n.xdut.xmbm.nsg13_lv_nmos[gm] at=560n
meas tran mbm_gds find @n.xdut.xmbm.nsg13_lv_nmos[gds] at=560n
meas tran mbp_ids find @n.xdut.xmbp.nsg13_lv_pmos[ids] at=560n
meas tran mbp_vgs find @n.xdut.xmbp.nsg13_lv_pmos[vgs] at=560n
meas tran mbp_vds find @n.xdut.xmbp.nsg13_lv_pmos[vds] at=560n
meas tran mbp_vdss find @n.xdut.xmbp.nsg13_lv_pmos[vdss] at=560n
meas tran mbp_gm find @n.xdut.xmbp.nsg13_lv_pmos[gm] at=560n
meas tran mbp_gds find @n.xdut.xmbp.nsg13_lv_pmos[gds] at=560n
meas tran mtr_ids find @n.xdut.xmtr.nsg13_lv_pmos[ids] at=560n
meas tran mtr_vgs find @n.xdut.xmtr.nsg13_lv_pmos[vgs] at=560n
meas tran mtr_vds find @n.xdut.xmtr.nsg13_lv_pmos[vds] at=560n
meas tran mtr_vdss find @n.xdut.xmtr.nsg13_lv_pmos[vdss] at=560n
meas tran mtr_gm find @n.xdut.xmtr.nsg13_lv_pmos[gm] at=560n
meas tran mtr_gds find @n.xdut.xmtr.nsg13_lv_pmos[gds] at=560n
meas tran mpr_ids find @n.xdut.xmpr.nsg13_lv_pmos[ids] at=560n
meas tran mpr_vgs find @n.xdut.xmpr.nsg13_lv_pmos[vgs] at=560n
meas tran mpr_vds find @n.xdut.xmpr.nsg13_lv_pmos[vds] at=560n
meas tran mpr_vdss find @n.xdut.xmpr.nsg13_lv_pmos[vdss] at=560n
meas tran mpr_gm find @n.xdut.xmpr.nsg13_lv_pmos[gm] at=560n
meas tran mpr_gds find @n.xdut.xmpr.nsg13_lv_pmos[gds] at=560n
meas tran mnr_ids find @n.xdut.xmnr.nsg13_lv_nmos[ids] at=560n
meas tran mnr_vgs find @n.xdut.xmnr.nsg13_lv_nmos[vgs] at=560n
meas tran mnr_vds find @n.xdut.xmnr.nsg13_lv_nmos[vds] at=560n
meas tran mnr_vdss find @n.xdut.xmnr.nsg13_lv_nmos[vdss] at=560n
meas tran mnr_gm find @n.xdut.xmnr.nsg13_lv_nmos[gm] at=560n
meas tran mnr_gds find @n.xdut.xmnr.nsg13_lv_nmos[gds] at=560n
.endc

.end
