preamp.sp    preamplifier gain, memory and offset for the model

* ------------------------------------------------------------------------------
* preamp.sp    preamplifier gain, memory, offset and swing
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/benches/include/bench_parts.inc

vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
xi_bias ibias vbench bench_isrc i=10u

* Fuse node and tap
* Both sit at the normal trip level behind about the source resistance of F
* and S. The difference F - S changes at the start of each phi1: 0 for
* cycles 1 and 2, +3 mV for 3 and 4, 0 for 5 and +100 mV for 6.
vtap   tap_src  0 0.08
vfuse  fuse_src 0 pwl(0 0.08 200n 0.08 200.2n 0.083 300n 0.083 300.2n 0.08
+                     350n 0.08 350.2n 0.18)
rfuse  fuse_src fuse 2.4k
rtap   tap_src  sel  3.4k

* Clock and reset through kit inverters, reset released at 100 ns
vs_clk s_clk 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
vs_rst s_rst 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
vs_cds s_cds 0 {vdd}
xp_clk clk       s_clk vbench bench_pin
xp_rst amp_rst_n s_rst vbench bench_pin
xp_cds cds_en    s_cds vbench bench_pin

* Phases, preamplifier and latch as in the core
xclock vdd 0 clk cds_en phi1 phi1_b phi1a phi1a_b phi2 phi2_b phi2a phi2a_b
+ lclk clockgen
xpre   vdd 0 ibias amp_rst_n fuse sel outp outn phi1 phi1_b phi1a phi1a_b
+ phi2 phi2_b phi2a phi2a_b outp outn cmfb cmfb cmfb preamp
xlatch vdd 0 lclk outp outn cmp_q strongarm
cw_fuse fuse 0 6f
cw_sel  sel  0 6f
cw_outp outp 0 4f
cw_outn outn 0 4f
cw_lclk lclk 0 8f
cw_cmp  cmp_q 0 12f

* KLU: with the default solver the operating point failed at ss_cold, at
* the cascode node of the bias source.
.option method=gear reltol=1e-4 klu

.control
set num_threads=1
save outp outn
tran 0.1n 401n 0 0.5n

* Output at the end of each phi2, half a nanosecond before clk rises
let outdm = v(outp) - v(outn)
meas tran out_1 find outdm at=149.5n
meas tran out_2 find outdm at=199.5n
meas tran out_3 find outdm at=249.5n
meas tran out_4 find outdm at=299.5n
meas tran out_5 find outdm at=349.5n
meas tran out_6 find outdm at=399.5n
.endc
.end
