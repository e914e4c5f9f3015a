clockgen.sp: clock generator nonoverlap, advance, strobe lead and supply current
* ------------------------------------------------------------------------------
* clockgen.sp    clock generator timing and current
* ------------------------------------------------------------------------------

.include benches/include/bench_parts.inc

.csparam vdd={vdd}

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------
vdd    vdd    0 pwl(0 0 20n {vdd})
vbench vbench 0 {vdd}

* clk rises at 10 ns, 20 MHz, 50 % duty
vclk clk_src 0 pulse({vdd} 0 10n 100p 100p 25n 50n)
xclk clk clk_src vbench bench_pin

* cds_en rises on the second falling clk edge, as from the sequencer's flop
vcds cds_src 0 pwl(0 {vdd} 85n {vdd} 85.1n 0)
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
save v(clk) v(cds_en) v(lclk) v(phi1) v(phi1_b) v(phi1a) v(phi1a_b) v(phi2) v(phi2_b) v(phi2a) v(phi2a_b) i(vdd)
let half = vdd/2
tran 10p 212n

* ---- edges around the clk rise at 110 ns and the clk fall at 135 ns
meas tran clk_r  when v(clk)=$&half rise=1 td=105n
meas tran lclk_r when v(lclk)=$&half rise=1 td=105n
meas tran p2_f   when v(phi2)=$&half fall=1 td=105n
meas tran p2a_f  when v(phi2a)=$&half fall=1 td=105n
meas tran p1_r   when v(phi1)=$&half rise=1 td=105n
meas tran p1a_r  when v(phi1a)=$&half rise=1 td=105n
meas tran p2b_r  when v(phi2_b)=$&half rise=1 td=105n
meas tran p2ab_r when v(phi2a_b)=$&half rise=1 td=105n
meas tran p1b_f  when v(phi1_b)=$&half fall=1 td=105n
meas tran p1ab_f when v(phi1a_b)=$&half fall=1 td=105n
meas tran clk_f  when v(clk)=$&half fall=1 td=130n
meas tran lclk_f when v(lclk)=$&half fall=1 td=130n
meas tran p1_f   when v(phi1)=$&half fall=1 td=130n
meas tran p1a_f  when v(phi1a)=$&half fall=1 td=130n
meas tran p2_r   when v(phi2)=$&half rise=1 td=130n
meas tran p2a_r  when v(phi2a)=$&half rise=1 td=130n
meas tran p1b_r  when v(phi1_b)=$&half rise=1 td=130n
meas tran p1ab_r when v(phi1a_b)=$&half rise=1 td=130n
meas tran p2b_f  when v(phi2_b)=$&half fall=1 td=130n
meas tran p2ab_f when v(phi2a_b)=$&half fall=1 td=130n

* ---- nonoverlap, any phase 1 line against any phase 2 line
let gap21_ns = (min(p1_r, p1a_r) - p2_f)*1e9
let gap12_ns = (min(p2_r, p2a_r) - p1_f)*1e9
echo "gap21_ns = $&gap21_ns"
echo "gap12_ns = $&gap12_ns"

* ---- advanced phases: fall lead, and rise lead (negative when late)
let adv1_ns = (p1_f - p1a_f)*1e9
let adv2_ns = (p2_f - p2a_f)*1e9
let rise1_ns = (p1_r - p1a_r)*1e9
let rise2_ns = (p2_r - p2a_r)*1e9
echo "adv1_ns = $&adv1_ns"
echo "adv2_ns = $&adv2_ns"
echo "rise_lead1_ns = $&rise1_ns"
echo "rise_lead2_ns = $&rise2_ns"

* ---- strobe
let lclk_lead_ns = (p2_f - lclk_r)*1e9
let lclk_lead_a_ns = (p2a_f - lclk_r)*1e9
let lclk_fall_ns = (lclk_f - clk_f)*1e9
let clk_to_phi2_ns = (p2_f - clk_r)*1e9
echo "lclk_lead_ns = $&lclk_lead_ns"
echo "lclk_lead_a_ns = $&lclk_lead_a_ns"
echo "lclk_fall_ns = $&lclk_fall_ns"
echo "clk_to_phi2_ns = $&clk_to_phi2_ns"

* ---- phase against complement
let skew = abs(p1_r - p1b_f)
let skew = max(skew, abs(p1_f - p1b_r))
let skew = max(skew, abs(p1a_r - p1ab_f))
let skew = max(skew, abs(p1a_f - p1ab_r))
let skew = max(skew, abs(p2_r - p2b_f))
let skew = max(skew, abs(p2_f - p2b_r))
let skew = max(skew, abs(p2a_r - p2ab_f))
let skew = max(skew, abs(p2a_f - p2ab_r))
let skew_ps = skew*1e12
echo "skew_ps = $&skew_ps"

* ---- supply over two periods with the strobe running
meas tran iavg avg i(vdd) from=110n to=210n
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"

* lclk stays low while cds_en is low
meas tran lclk_early max v(lclk) from=0 to=84n
let lclk_gated = lclk_early lt half
echo "lclk_gated = $&lclk_gated"
.endc

.end
