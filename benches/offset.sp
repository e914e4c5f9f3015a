offset.sp    residual sense offset on the normal tap, by bisection

* ------------------------------------------------------------------------------
* offset.sp    residual sense offset on the normal tap
* ------------------------------------------------------------------------------

.include include/bench_parts.inc
.include ../spice/krimar.spice

.include include/core_read.inc

* reltol = 1e-3, as in the other whole-path benches: on seeds 1 to 8 at tt
* and ss_cold, 15 of 16 samples gave the same figure as at 1e-4 and one
* moved by one step of 0.2 mV, in 0.6 of the time.
.option method=gear reltol=1e-3 klu

.control
set num_threads=1
let warm = 1 + 3.1e-3 * ($temp - 27)
set warmth = "$&warm"

* R_ref of this sample
* From the operating point with the nominal fuse, on the normal tap's
* ladder node, which lies below the tap switch. The bleeder current
* (V_F - V_S) / R_b, with R_b = 4 R_ref, flows down the same units, so
* V_4 = R_ref I_ref + (V_F - V_S) / 4. The tap node itself would carry the
* switch's drop under that current as well.
alter rfuse = 4000 / $warmth
op
let estimate = (v(xcore.xladder.ladder4) - (v(fuse) - v(xcore.sel)) / 4) / i(vm_ref)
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
  tran 0.1n 160n 0 1n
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
