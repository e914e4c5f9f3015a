offset.sp    residual sense offset on the normal tap, by bisection

* ------------------------------------------------------------------------------
* offset.sp    residual sense offset on the normal tap
* ------------------------------------------------------------------------------

.include include/bench_parts.inc
.include ../spice/krimar.spice

* Supplies
vdd    vdd    0 pwl(0 0 20n {vdd})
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
* One read as the sequencer runs it: power-up, the legs on at 100 ns, the
* preamplifier in reset until the end of SETTLE at 200 ns, one FLUSH cycle,
* SENSE from 250 ns, strobe at 300 ns. cds_en is high from mid-SENSE to
* mid-CAPTURE, as the sequencer's falling-edge register gives it.
vs_clk  s_clk  0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
vs_rst  s_rst  0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
vs_leg  s_leg  0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
vs_cds  s_cds  0 pwl(0 {vdd} 275n {vdd} 275.2n 0 325n 0 325.2n {vdd})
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

.option method=gear reltol=1e-4

.control
set num_threads=1
let warm = 1 + 3.1e-3 * ($temp - 27)
set warmth = "$&warm"

* R_ref of this sample
* Taken at 245 ns of each read, before SENSE, from the normal tap and the
* reference current. The bleeder adds (V_F - V_S) / R_b at the tap, with
* R_b = 4 R_ref, so R_ref = (5 V_S - V_F) / (4 I_ref). The first read uses
* the nominal 4 kOhm; the bisection is centred on its estimate.
set rref = 4000
set center = 4000
set lower = -0.1
set upper = 0.1
set mid = 0
set first = 1
repeat 8
  alter rfuse = $center * (1 + $mid) / $warmth
  tran 0.1n 320n 0 1n
  meas tran vsel find v(xcore.sel) at=245n
  meas tran vfuse find v(fuse) at=245n
  meas tran iref find i(vm_ref) at=245n
  meas tran iread find i(vm_read) at=245n
  let estimate = (5 * vsel - vfuse) / (4 * iref)
  set rref = "$&estimate"
  set ireadnow = "$&iread"
  let decision = v(cmp_q)[length(v(cmp_q)) - 1]
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  echo "read of $center * (1 + $mid): $&decision, r_ref $rref"
  if $first = 1
    set center = $rref
  else
    if decision > half
      set upper = $mid
    else
      set lower = $mid
    end
  end
  set first = 0
  let middle = ($lower + $upper) / 2
  set mid = "$&middle"
  destroy
end

let trip = $center * (1 + $mid) / $rref - 1
let offset = trip * $rref * $ireadnow * 1000
echo "r_ref_ohm = $rref"
echo "trip_ratio_error = $&trip"
echo "offset_mv = $&offset"
.endc
.end
