latch_offset: StrongARM input offset at the preamplifier output common mode
* ------------------------------------------------------------------------------
* latch_offset.sp    StrongARM offset by bisection, one sample a run
* ------------------------------------------------------------------------------

.include benches/include/bench_parts.inc

.csparam vdd={vdd}

* ------------------------------------------------------------------------------
* Supplies and strobe
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* one strobe at 1 ns
vstrobe lclk_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xstrobe lclk lclk_src vbench bench_pin
cwlclk  lclk 0 8f

* ------------------------------------------------------------------------------
* Preamplifier outputs at oref
* ------------------------------------------------------------------------------
* The closed-loop preamplifier output, 1/(beta gm) = 25 kOhm with
* beta = C2/(C1 + C2) and the pair's 370 uS, and per side the hold
* capacitor (two 25 fF units), C2 and the CMFB sense capacitor (one unit
* each), and 10 fF of wire.
vsp sp 0 {5*vdd/12}
vsn sn 0 {5*vdd/12}
rsp sp inp 25k
rsn sn inn 25k
xchp1 inp 0 cap_cmim w=4.1u l=4.1u m=1
xchp2 inp 0 cap_cmim w=4.1u l=4.1u m=1
xc2p  inp 0 cap_cmim w=4.1u l=4.1u m=1
xccp  inp 0 cap_cmim w=4.1u l=4.1u m=1
xchn1 inn 0 cap_cmim w=4.1u l=4.1u m=1
xchn2 inn 0 cap_cmim w=4.1u l=4.1u m=1
xc2n  inn 0 cap_cmim w=4.1u l=4.1u m=1
xccn  inn 0 cap_cmim w=4.1u l=4.1u m=1
cwinp inp 0 10f
cwinn inn 0 10f

* ------------------------------------------------------------------------------
* Latch under test, started with cmp_q low, and its sequencer flop
* ------------------------------------------------------------------------------
xdut  vdd 0 lclk inp inn cmp_q strongarm
xload flop_q 0 cmp_q 0 vbench 0 sg13g2_dfrbpq_1
cwq   cmp_q 0 12f
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(cmp_q)
let half = vdd/2

* Bisection of the static input difference, one strobe a step.  cmp_q high
* means inp won, so the offset lies below the step.  The sources are
* altered rather than reparsed, because a reset reloads the whole circuit.
let common = 5*vdd/12
let span = 0.02
let low = -span
let high = span
let step = 0
while step < 8
  let mid = (low + high)/2
  let plus = common + mid/2
  let minus = common - mid/2
  alter vsp dc = $&plus
  alter vsn dc = $&minus
  tran 50p 6n
  meas tran qm find v(cmp_q) at=5.9n
  if qm gt half
    let high = mid
  else
    let low = mid
  end
  destroy all
  let step = step + 1
end

* An offset at the end of the span is outside it, and is not printed.
let offset = (low + high)/2
let edge = span - 2*(high - low)
if abs(offset) lt edge
  let offset_mv = offset*1000
  echo "offset_mv = $&offset_mv"
else
  echo "offset outside the bisection span of 20 mV"
end
.endc

.end
