* ------------------------------------------------------------------------------
* path_fixture.inc    whole read path with its bench parts
* ------------------------------------------------------------------------------

.include bench_parts.inc
.include ../../spice/krimar.spice

* Supplies
* The IP supply ramps up at power-up; the bench supply (current sources,
* pin drivers, output loads) is on from the start.
vdd    vdd    0 pwl(0 0 20n {vdd})
vbench vbench 0 {vdd}

* Bench currents
xi_read  iread  vbench bench_isrc i=20u
xi_ref   iref   vbench bench_isrc i=20u
xi_clamp iclamp vbench bench_isrc i=20u
xi_bias  ibias  vbench bench_isrc i=10u

* Pins of the bench currents: pad, ESD and 100 um of wire
cp_read  iread  0 0.2p
cp_ref   iref   0 0.2p
cp_clamp iclamp 0 0.2p
cp_bias  ibias  0 0.2p

* Pins through kit inverters
xp_clk    clk       s_clk    vbench bench_pin
xp_rst    rst_n     s_rst    vbench bench_pin
xp_read   read_en   s_read   vbench bench_pin
xp_margin margin_en s_margin vbench bench_pin
xp_tap1   tap_sel_1 s_tap1   vbench bench_pin
xp_tap0   tap_sel_0 s_tap0   vbench bench_pin

* Read path
xdut vdd 0 clk rst_n read_en margin_en tap_sel_1 tap_sel_0 fuse
+ iread iref iclamp ibias busy data data_valid pass pass_valid krimar

* Output loads, one kit inverter each
xl_busy  l_busy  busy       vbench 0 sg13g2_inv_1
xl_data  l_data  data       vbench 0 sg13g2_inv_1
xl_valid l_valid data_valid vbench 0 sg13g2_inv_1
xl_pass  l_pass  pass       vbench 0 sg13g2_inv_1
xl_pval  l_pval  pass_valid vbench 0 sg13g2_inv_1

* Reference for the fuse ratios
* A second ladder with an ideal 20 uA gives R_ref at this corner and
* temperature; its bleeder is shorted so it carries no current. These
* benches draw no mismatch, so it equals the ladder of the read path.
iref_rep 0 rep_top 20u
xrep vbench 0 rep_top rep_sel rep_off vbench rep_off rep_sel ref_ladder
vrep_off rep_off 0 0

* Fuse switches
* Each fuse value is a bench resistor with tc1 = 3.1e-3 /K behind an ideal
* switch; an open fuse is all switches off.
.model fuse_switch sw vt={vdd/2} vh=0.1 ron=1m roff=1e12
