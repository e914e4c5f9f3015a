strongarm_dev: StrongARM decision delay, resolution, supply current and kickback
* ------------------------------------------------------------------------------
* strongarm_dev.sp    StrongARM latch development testbench
* ------------------------------------------------------------------------------

.include benches/include/bench_parts.inc

.csparam vdd={vdd}

* ------------------------------------------------------------------------------
* Supplies and strobe
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}

* lclk rises at 10 ns and every 50 ns after, high for 25 ns
vstrobe lclk_src 0 pulse({vdd} 0 10n 50p 50p 25n 50n)
xstrobe lclk lclk_src vbench bench_pin

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* Differential steps in mV, one per strobe, each sign in turn
vseq seq 0 pwl(0 20m 40n 20m 40.1n -20m 90n -20m 90.1n 10m 140n 10m 140.1n -10m
+ 190n -10m 190.1n 5m 240n 5m 240.1n -5m 290n -5m 290.1n 2m 340n 2m 340.1n -2m
+ 390n -2m 390.1n 1m 440n 1m 440.1n -1m 490n -1m 490.1n 0.5m 540n 0.5m 540.1n -0.5m
+ 590n -0.5m 590.1n 0.2m 640n 0.2m 640.1n -0.2m)

* Preamplifier outputs at oref, with the closed-loop output resistance and
* the capacitors on each output as in latch_offset.sp
bsp sp 0 v = {5*vdd/12} + v(seq)/2
bsn sn 0 v = {5*vdd/12} - v(seq)/2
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
* Latch under test, started with cmp_q low
* ------------------------------------------------------------------------------
xdut vdd 0 lclk inp inn cmp_q strongarm
* sequencer flop as load, on the bench supply
xload flop_q 0 cmp_q 0 vbench 0 sg13g2_dfrbpq_1
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(lclk) v(cmp_q) v(inp) v(inn) i(vdd)
let half = vdd/2

* ---- steps from 20 mV down to 0.2 mV, alternating in sign
tran 20p 710n
compose amp  values 0.020 0.020 0.010 0.010 0.005 0.005 0.002 0.002 0.001 0.001 0.0005 0.0005 0.0002 0.0002
compose want values 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let right = want*0
let k = 0
while k < 14
  let at = 33e-9 + 50e-9*k
  meas tran qk find v(cmp_q) at=$&at
  if (qk gt half) eq want[k]
    let right[k] = 1
  end
  let k = k + 1
end
let correct_steps = mean(right)*14
echo "correct_steps = $&correct_steps"

* smallest step at which it and every larger step resolve
let smallest = 0.020
let k = 0
let ok = 1
while k < 14
  if ok
    if right[k] and right[k+1]
      let smallest = amp[k]
    else
      let ok = 0
    end
  end
  let k = k + 2
end
let resolved_mv = smallest*1000
echo "resolved_mv = $&resolved_mv"

meas tran td_rise trig v(lclk) val=$&half rise=1 targ v(cmp_q) val=$&half rise=1
meas tran td_fall trig v(lclk) val=$&half rise=2 targ v(cmp_q) val=$&half fall=1
let delay_20mv_ns = max(td_rise, td_fall)*1e9
echo "delay_20mv_ns = $&delay_20mv_ns"
if right[8] and right[9]
  meas tran td1_rise trig v(lclk) val=$&half rise=9 targ v(cmp_q) val=$&half rise=5
  meas tran td1_fall trig v(lclk) val=$&half rise=10 targ v(cmp_q) val=$&half fall=5
  let delay_1mv_ns = max(td1_rise, td1_fall)*1e9
  echo "delay_1mv_ns = $&delay_1mv_ns"
end

meas tran iavg avg i(vdd) from=10n to=710n
let idd_ua = -iavg*1e6
echo "idd_ua = $&idd_ua"

* kickback on the inputs during the 0.2 mV strobe
meas tran vp_rest find v(inp) at=658n
meas tran vp_max max v(inp) from=660n to=685n
meas tran vp_min min v(inp) from=660n to=685n
let vdm = v(inp) - v(inn)
meas tran dm_max max vdm from=660n to=685n
meas tran dm_min min vdm from=660n to=685n
let kick_cm_mv = max(abs(vp_max - vp_rest), abs(vp_min - vp_rest))*1000
let kick_dm_mv = max(abs(dm_max + 0.0002), abs(dm_min + 0.0002))*1000
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_dm_mv = $&kick_dm_mv"
.endc

.end
