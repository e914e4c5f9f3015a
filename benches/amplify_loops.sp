* ------------------------------------------------------------------------------
* amplify_loops.sp    preamp loop gains in the amplify phase
* ------------------------------------------------------------------------------

.include benches/include/bench_parts.inc
.include benches/include/preamp_bench.inc

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* ------------------------------------------------------------------------------
* phi2 state
* ------------------------------------------------------------------------------

* phi1 pins low, phi2 pins high, reset released; each source carries the
* complement of its pin.  Only the summing nodes and the CMFB node need the
* bench's DC paths, since the hold plates sit on their precharge switches.
let supply = @vbench[dc]
alter vphi1    dc = $&supply
alter vphi1_b  dc = 0
alter vphi1a   dc = $&supply
alter vphi1a_b dc = 0
alter vphi2    dc = 0
alter vphi2_b  dc = $&supply
alter vphi2a   dc = 0
alter vphi2a_b dc = $&supply
alter rdc_xp = 1
alter rdc_xn = 1
alter rdc_cm = 1

* ------------------------------------------------------------------------------
* Differential loop through C2
* ------------------------------------------------------------------------------

* Forward: from the summing nodes to the outputs, antisymmetric injection
* at the summing nodes.  Feedback: back again, injection at the outputs.
alter iinj_xp acmag=1
alter iinj_xn acmag=1
alter iinj_xn acphase=180
ac dec 20 1e4 1e10
let forward = (v(outp) - v(outn))/(v(xdut.xp) - v(xdut.xn))
set forward_plot = $curplot
alter iinj_xp acmag=0
alter iinj_xn acmag=0

alter iprobe_hp acmag=1
alter iprobe_hn acmag=1
alter iprobe_hn acphase=180
ac dec 20 1e4 1e10
let feedback = (v(xdut.xp) - v(xdut.xn))/(v(outp) - v(outn))
let forward = {$forward_plot}.forward
wrdata amplify_dm forward feedback
alter iprobe_hp acmag=0
alter iprobe_hn acmag=0
alter iprobe_hn acphase=0

* ------------------------------------------------------------------------------
* CMFB loop with Cs across Cc
* ------------------------------------------------------------------------------

* Forward: from the CMFB node to the output common mode.  Feedback: from
* the output common mode through Cc and Cs back to the CMFB node.
alter iprobe_cm acmag=1
ac dec 20 1e4 1e10
let forward = (v(outp) + v(outn))/(2*v(cmfb))
set forward_plot = $curplot
alter iprobe_cm acmag=0

alter iprobe_hp acmag=1
alter iprobe_hn acmag=1
ac dec 20 1e4 1e10
let feedback = 2*v(cmfb)/(v(outp) + v(outn))
let forward = {$forward_plot}.forward
wrdata amplify_cm forward feedback
.endc

.end
