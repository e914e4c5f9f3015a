transfer.sp    preamplifier output at the strobe against the fuse-node input

* ------------------------------------------------------------------------------
* transfer.sp    preamplifier output at the strobe against input
* ------------------------------------------------------------------------------

.include include/bench_parts.inc
.include ../spice/krimar.spice

.include include/core_read.inc

.option method=gear reltol=1e-3 klu

.control
set num_threads=1
let warm = 1 + 3.1e-3 * ($temp - 27)
set warmth = "$&warm"

* R_ref and the read current, as in the offset bench
alter rfuse = 4000 / $warmth
op
let estimate = (5 * v(xcore.sel) - v(fuse)) / (4 * i(vm_ref))
let iread = i(vm_read)
set rref = "$&estimate"
set iread = "$&iread"
echo "r_ref_ohm = $rref"

* One read for each input
* The output is taken 0.2 ns before the clk edge of the strobe, at the end
* of the amplify phase that the latch sees.
save xcore.outp xcore.outn
foreach step -8 -6 -4 -3 -2 -1 0 1 2 3 4 6 8
  let input = $step * 1e-3
  let ratio = 1 + input / ($rref * $iread)
  alter rfuse = $rref * $&ratio / $warmth
  tran 0.1n 152n 0 1n
  let difference = v(xcore.outp) - v(xcore.outn)
  meas tran output find difference at=149.8n
  let output_mv = output * 1000
  echo "transfer $step $&output_mv"
  destroy
end
.endc
.end
