trip.sp    transistor trip ratio of one tap, by bisection

* ------------------------------------------------------------------------------
* trip.sp    transistor trip ratio of one tap
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/benches/include/bench_parts.inc
.include @ROOT@/spice/krimar.spice

* Supplies, bench currents, read pins, analog path and fuse, as in the
* offset bench
.include @ROOT@/benches/include/core_read.inc

.option method=gear reltol=1e-3 klu

.control
set num_threads=1
let warm = 1 + 3.1e-3 * ($temp - 27)
set warmth = "$&warm"

* R_ref and the bench currents
* From the operating point with the nominal fuse, on the normal tap's
* ladder node, as the offset bench takes it.
alter rfuse = 4000 / $warmth
op
let estimate = (v(xcore.xladder.ladder4) - (v(fuse) - v(xcore.sel)) / 4) / i(vm_ref)
let iread = i(vm_read)
let iref = i(vm_ref)
let knee = v(xcore.xlegs.knee)
let half = v(vdd) / 2
set rref = "$&estimate"
set half = "$&half"
echo "r_ref_ohm = $&estimate"
echo "iread_a = $&iread"
echo "iref_a = $&iref"
echo "knee_v = $&knee"

* Tap under search
alter vs_low dc = @LOW@
alter vs_norm dc = @NORM@
alter vs_high dc = @HIGH@

* Bisection around the tap ratio
* Four reads over plus and minus 1.6 mV at the fuse node leave a step of
* 0.2 mV. When every read falls on one side, four more search 1.4 to
* 4.6 mV on that side.
let unit = 1e-3 / (estimate * iread)
set unit = "$&unit"
let edge = @RATIO@ + 1.6 * unit
set upper = "$&edge"
let edge = @RATIO@ - 1.6 * unit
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
  alter rfuse = $rref * $mid / $warmth
  tran 0.1n 160n 0 1n
  let decision = v(cmp_q)[length(v(cmp_q)) - 1]
  echo "read at ratio $mid: $&decision"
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
      let edge = @RATIO@ + 4.6 * $unit
      set upper = "$&edge"
    end
    if $lower_moved = 0
      let edge = @RATIO@ - 4.6 * $unit
      set lower = "$&edge"
    end
    if $upper_moved = 0 | $lower_moved = 0
      let count = 2 * $first
      set last = "$&count"
    end
  end
end
echo "reads = $reads"
.endc
.end
