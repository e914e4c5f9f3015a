offset.sp    residual sense offset on the normal tap, by bisection

* ------------------------------------------------------------------------------
* offset.sp    residual sense offset on the normal tap
* ------------------------------------------------------------------------------

.include include/bench_parts.inc
.include ../spice/krimar.spice

* Supplies
* The read comes long after power-up, so the IP supply is up from the start
* and the transient begins at the operating point with the legs off. A supply
* ramp here drove the bench currents into an unpowered path, and one sample
* stopped with timestep too small at the cascode node of a bench source.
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
* One read as the sequencer runs it: the legs on at 20 ns, the
* preamplifier in reset until the end of SETTLE at 150 ns, one FLUSH cycle,
* SENSE from 200 ns, strobe at 250 ns and the decision 10 ns later. cds_en
* is high from mid-SENSE to mid-CAPTURE, as the sequencer's falling-edge
* register gives it. The dc value of the leg source turns the legs on for
* the R_ref operating point; each transient starts from its time-zero
* value, with the legs off.
vs_clk  s_clk  0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
vs_rst  s_rst  0 pwl(0 {vdd} 150n {vdd} 150.2n 0)
vs_leg  s_leg  0 dc 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
vs_cds  s_cds  0 pwl(0 {vdd} 225n {vdd} 225.2n 0)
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

* reltol = 1e-3, as in the other whole-path benches: on seeds 1 to 8 at tt
* and ss_cold, 15 of 16 samples gave the same figure as at 1e-4 and one
* moved by one step of 0.2 mV, in 0.6 of the time.
.option method=gear reltol=1e-3 klu

.control
set num_threads=1
let warm = 1 + 3.1e-3 * ($temp - 27)
set warmth = "$&warm"

* R_ref of this sample
* From the operating point with the legs on and the nominal fuse, where the
* preamplifier draws no charge from the tap. The bleeder adds
* (V_F - V_S) / R_b at the tap, with R_b = 4 R_ref, so
* R_ref = (5 V_S - V_F) / (4 I_ref).
alter rfuse = 4000 / $warmth
op
let estimate = (5 * v(xcore.sel) - v(fuse)) / (4 * i(vm_ref))
let iread = i(vm_read)
let half = v(vdd) / 2
set rref = "$&estimate"
set ireadnow = "$&iread"
set half = "$&half"
echo "r_ref_ohm = $rref"

* Bisection of the trip point at the fuse node
* Four reads over plus and minus 1.6 mV leave a step of 0.2 mV. When every
* read falls on one side, the trip point lies beyond 1.4 mV on that side,
* and four more reads search 1.4 to 4.6 mV there, again to 0.2 mV. A search
* that still ends on its outer limit has no trip point inside plus and minus
* 4.6 mV, so it stops with an error and prints no figure.
let unit = 1e-3 / (estimate * iread)
set unit = "$&unit"
let edge = 1.6 * unit
set upper = "$&edge"
let edge = -1.6 * unit
set lower = "$&edge"
set lower_moved = 0
set upper_moved = 0
set reads = 0
set first = 4
set last = $first
save cmp_q
while $reads < $last
  let middle = ($lower + $upper) / 2
  set mid = "$&middle"
  alter rfuse = $rref * (1 + $mid) / $warmth
  tran 0.1n 260n 0 1n
  let decision = v(cmp_q)[length(v(cmp_q)) - 1]
  echo "read at $rref * (1 + $mid): $&decision"
  if decision > $half
    set upper = $mid
    set upper_moved = 1
  else
    set lower = $mid
    set lower_moved = 1
  end
  let count = $reads + 1
  set reads = "$&count"
  destroy
  if $reads = $first
    if $upper_moved = 0
      let edge = 4.6 * $unit
      set upper = "$&edge"
    end
    if $lower_moved = 0
      let edge = -4.6 * $unit
      set lower = "$&edge"
    end
    if $upper_moved = 0 | $lower_moved = 0
      let count = 2 * $first
      set last = "$&count"
    end
  end
end
echo "reads = $reads"

if $lower_moved = 0 | $upper_moved = 0
  echo "Error: the trip point lies outside plus and minus 4.6 mV at the fuse node"
else
  let middle = ($lower + $upper) / 2
  set mid = "$&middle"
  let offset = $mid * $rref * $ireadnow * 1000
  echo "trip_ratio_error = $mid"
  echo "offset_mv = $&offset"
end
.endc
.end
