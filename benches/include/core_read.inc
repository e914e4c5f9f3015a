* ------------------------------------------------------------------------------
* core_read.inc    one read of the analog path without the sequencer
* ------------------------------------------------------------------------------

* Supplies
* The read comes long after power-up, so the IP supply is up from the start
* and the transient begins at an operating point. A supply ramp here drove
* the bench currents into an unpowered path, and one sample stopped with
* timestep too small at the cascode node of a bench source.
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* Bench currents, with ammeters on the read and reference legs
xi_read  iread_m vbench bench_isrc i=20u
xi_ref   iref_m  vbench bench_isrc i=20u
vm_read  iread_m iread 0
vm_ref   iref_m  iref  0

* Output wiring of the bench sources
* Without it the source's side of each ammeter holds only a drain junction,
* and ss_cold sample 10 stopped with timestep too small at iread_m 4 ns
* after the strobe, which left a wrong decision in the transient's last point.
cw_read  iread_m 0 10f
cw_ref   iref_m  0 10f
xi_clamp iclamp  vbench bench_isrc i=20u
xi_bias  ibias   vbench bench_isrc i=10u

* Pins of the bench currents: pad, ESD and 100 um of wire
cp_read  iread  0 0.2p
cp_ref   iref   0 0.2p
cp_clamp iclamp 0 0.2p
cp_bias  ibias  0 0.2p

* Logic through kit inverters (sources carry the complements)
* One read as the sequencer runs it, from an operating point with the legs
* on, the preamplifier in reset and clk high. The first period stands for
* the sequencer's two SETTLE periods: from a settled operating point, one
* clocked period in reset gives the state at the release within 0.04 mV of
* three. The reset is released at the clk edge at 50 ns, one FLUSH cycle
* follows, SENSE starts at 100 ns, the strobe comes at 150 ns and the
* decision is taken 10 ns later. cds_en is high from mid-SENSE to
* mid-CAPTURE, as the sequencer's falling-edge register gives it.
* The clocked period in reset is kept: a read that released the reset at
* the operating point, with phi1 already on, showed 14 % more gain and
* tripped 0.1 mV higher at ff_hot. With clk low at the operating point,
* some samples at ss_cold found no operating point at all.
vs_clk  s_clk  0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
vs_rst  s_rst  0 pwl(0 {vdd} 50n {vdd} 50.2n 0)
vs_leg  s_leg  0 0
vs_cds  s_cds  0 pwl(0 {vdd} 125n {vdd} 125.2n 0)
vs_low  s_low  0 {vdd}
vs_norm s_norm 0 0
vs_high s_high 0 {vdd}
xp_clk  clk      s_clk  vbench bench_pin
xp_rst  amp_rst_n s_rst vbench bench_pin
xp_leg  leg_en   s_leg  vbench bench_pin
xp_cds  cds_en   s_cds  vbench bench_pin
xp_low  tap_low  s_low  vbench bench_pin
xp_norm tap_norm s_norm vbench bench_pin
xp_high tap_high s_high vbench bench_pin

* Analog path, without the sequencer
xcore vdd 0 clk amp_rst_n leg_en cds_en tap_low tap_norm tap_high fuse
+ iread iref iclamp ibias cmp_q krimar_core

* cmp_q drives a sequencer flop
xl_cmp l_cmp cmp_q vbench 0 sg13g2_inv_1

* Fuse
rfuse fuse 0 4k tc1=3.1e-3
