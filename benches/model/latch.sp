latch.sp    StrongARM systematic offset for the model

* ------------------------------------------------------------------------------
* latch.sp    StrongARM systematic offset by bisection
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/benches/include/bench_parts.inc

.csparam vdd={vdd}

vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

vstrobe lclk_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xstrobe lclk lclk_src vbench bench_pin
cwlclk  lclk 0 8f

* Inputs at the preamplifier output common mode, 5/12 vdd, behind the
* closed-loop output resistance and the hold, C2 and CMFB loads
vsp sp 0 {5*vdd/12}
vsn sn 0 {5*vdd/12}
rsp sp inp 25k
rsn sn inn 25k
cinp inp 0 110f
cinn inn 0 110f

xdut  vdd 0 lclk inp inn cmp_q strongarm
xload flop_q 0 cmp_q 0 vbench 0 sg13g2_dfrbpq_1
cwq   cmp_q 0 12f
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(cmp_q)
let half = vdd/2
let common = 5*vdd/12
let low = -0.01
let high = 0.01
let step = 0
while step < 10
  let mid = (low + high)/2
  let plus = common + mid/2
  let minus = common - mid/2
  alter vsp dc = $&plus
  alter vsn dc = $&minus
  tran 50p 6n
  meas tran qm find v(cmp_q) at=5.9n
  echo "strobe at $&mid: $&qm"
  if qm gt half
    let high = mid
  else
    let low = mid
  end
  destroy all
  let step = step + 1
end
.endc
.end
