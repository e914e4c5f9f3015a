offset.sp    residual sense offset on the normal tap, by bisection

* ------------------------------------------------------------------------------
* offset.sp    residual sense offset on the normal tap
* ------------------------------------------------------------------------------

.include include/bench_parts.inc
.include ../spice/krimar.spice

* Supplies
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* Bench currents, with ammeters on the read and reference legs
xi_read  iread_m vbench bench_isrc i=20u
xi_ref   iref_m  vbench bench_isrc i=20u
vm_read  iread_m iread 0
vm_ref   iref_m  iref  0
xi_clamp iclamp  vbench bench_isrc i=20u
xi_bias  ibias   vbench bench_isrc i=10u

* Pins of the bench currents: pad, ESD and 100 um of wire
cp_read  iread  0 0.2p
cp_ref   iref   0 0.2p
cp_clamp iclamp 0 0.2p
cp_bias  ibias  0 0.2p

* Logic through kit inverters (sources carry the complements)
* One read: reset until 75 ns, the legs on at 100 ns, three flush cycles,
* SENSE from 250 ns, strobe at 300 ns. cds_en is high from mid-SENSE to
* mid-CAPTURE, as the sequencer's falling-edge register gives it. The dc
* values put the legs on for the operating points that measure R_ref.
vs_clk  s_clk  0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
vs_rst  s_rst  0 pwl(0 {vdd} 75n {vdd} 75.2n 0)
vs_leg  s_leg  0 dc 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
vs_cds  s_cds  0 pwl(0 {vdd} 275n {vdd} 275.2n 0 325n 0 325.2n {vdd})
vs_low  s_low  0 {vdd}
vs_norm s_norm 0 0
vs_high s_high 0 {vdd}
xp_clk  clk      s_clk  vbench bench_pin
xp_rst  rst_n    s_rst  vbench bench_pin
xp_leg  leg_en   s_leg  vbench bench_pin
xp_cds  cds_en   s_cds  vbench bench_pin
xp_low  tap_low  s_low  vbench bench_pin
xp_norm tap_norm s_norm vbench bench_pin
xp_high tap_high s_high vbench bench_pin

* Analog path, without the sequencer
xcore vdd 0 clk rst_n leg_en cds_en tap_low tap_norm tap_high fuse
+ iread iref iclamp ibias cmp_q krimar_core

* cmp_q drives a sequencer flop
xl_cmp l_cmp cmp_q vbench 0 sg13g2_inv_1

* Fuse
rfuse fuse 0 4k tc1=3.1e-3

.option method=gear reltol=1e-4

.control
set num_threads=1
let warm = 1 + 3.1e-3 * ($temp - 27)
set warmth = "$&warm"

* R_ref of this sample
* With the fuse at the trip, the bleeder carries no current and the
* normal tap carries I_ref alone; two passes reach that point.
op
let r_ref = v(xcore.sel) / i(vm_ref)
set rref = "$&r_ref"
alter rfuse = $rref / $warmth
op
let r_ref = v(xcore.sel) / i(vm_ref)
let i_read = i(vm_read)
let half = v(vdd) / 2
set rref = "$&r_ref"
set iread = "$&i_read"
set vhalf = "$&half"
echo "r_ref_ohm = $rref"

* Bisection of the trip ratio, seven reads
set lower = -0.1
set upper = 0.1
repeat 7
  let middle = ($lower + $upper) / 2
  set mid = "$&middle"
  alter rfuse = $rref * (1 + $mid) / $warmth
  tran 0.1n 320n 0 1n
  let decision = v(cmp_q)[length(v(cmp_q)) - 1]
  if decision > $vhalf
    set upper = $mid
  else
    set lower = $mid
  end
  echo "read at $mid: $&decision"
  destroy
end

let trip = ($lower + $upper) / 2
let offset = trip * $rref * $iread * 1000
echo "trip_ratio_error = $&trip"
echo "offset_mv = $&offset"
.endc
.end
