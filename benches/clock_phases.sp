clock_phases: nonoverlap, advance and strobe lead in the second clock period
* ------------------------------------------------------------------------------
* clock_phases.sp    clock generator edges, one sample a run
* ------------------------------------------------------------------------------

.include benches/include/bench_parts.inc

.csparam vdd={vdd}

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* clk high from the operating point, then two periods: falls at 2 and
* 12 ns, rises at 7 and 17 ns. The edges are measured in the second period,
* because at ss_cold the operating point of the cross-coupled generator is
* found only by ngspice's transient fallback, which leaves the first period
* starting from a state that no running clock gives.
vclk clk_src 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0)
xclk clk clk_src vbench bench_pin

* cds_en held high, so lclk follows clk
vcds cds_src 0 0
xcds cds_en cds_src vbench bench_pin

* ------------------------------------------------------------------------------
* Generator under test with its switch and strobe loads
* ------------------------------------------------------------------------------
xdut vdd 0 clk cds_en phi1 phi1_b phi1a phi1a_b phi2 phi2_b phi2a phi2a_b lclk clockgen

* 60 fF of switch gates on every phase line, 25 fF on lclk
xc1 phi1    0 cap_cmim w=6.3u l=6.3u m=1
xc2 phi1_b  0 cap_cmim w=6.3u l=6.3u m=1
xc3 phi1a   0 cap_cmim w=6.3u l=6.3u m=1
xc4 phi1a_b 0 cap_cmim w=6.3u l=6.3u m=1
xc5 phi2    0 cap_cmim w=6.3u l=6.3u m=1
xc6 phi2_b  0 cap_cmim w=6.3u l=6.3u m=1
xc7 phi2a   0 cap_cmim w=6.3u l=6.3u m=1
xc8 phi2a_b 0 cap_cmim w=6.3u l=6.3u m=1
xc9 lclk    0 cap_cmim w=4.1u l=4.1u m=1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(lclk) v(phi1) v(phi1a) v(phi2) v(phi2a)
let half = vdd/2
tran 50p 22n

* ---- clk fall at 12 ns: phase 1 ends, phase 2 starts
meas tran p1_f  when v(phi1)=$&half fall=1 td=11n
meas tran p1a_f when v(phi1a)=$&half fall=1 td=11n
meas tran p2_r  when v(phi2)=$&half rise=1 td=11n
meas tran p2a_r when v(phi2a)=$&half rise=1 td=11n

* ---- clk rise at 17 ns: strobe, phase 2 ends, phase 1 starts
meas tran lclk_r when v(lclk)=$&half rise=1 td=16n
meas tran p2_f   when v(phi2)=$&half fall=1 td=16n
meas tran p2a_f  when v(phi2a)=$&half fall=1 td=16n
meas tran p1_r   when v(phi1)=$&half rise=1 td=16n
meas tran p1a_r  when v(phi1a)=$&half rise=1 td=16n

* ---- nonoverlap, any phase 1 line against any phase 2 line
let gap12_ns = (min(p2_r, p2a_r) - p1_f)*1e9
let gap21_ns = (min(p1_r, p1a_r) - p2_f)*1e9
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"

* ---- advanced phases and strobe
let adv1_ns = (p1_f - p1a_f)*1e9
let adv2_ns = (p2_f - p2a_f)*1e9
let lclk_lead_ns = (p2_f - lclk_r)*1e9
echo "adv1_ns = $&adv1_ns"
echo "adv2_ns = $&adv2_ns"
echo "lclk_lead_ns = $&lclk_lead_ns"
.endc

.end
