* ------------------------------------------------------------------------------
* noise.sp    preamp noise in its two phases from .noise
* ------------------------------------------------------------------------------

.include benches/include/bench_parts.inc
.include benches/include/preamp_bench.inc

* ------------------------------------------------------------------------------
* Island charge, capacitor unit and rppd check
* ------------------------------------------------------------------------------

* Charge of the p island over C1, less that of the n island, halved: the
* error that a read takes from the phi1 state, referred to its input.  Per
* island it is (C_island/C1) x - a - (C2/C1) b for summing node x, C1 plate
* a and C2 plate b; a run sets the first gain from the measured C_island.
eisland_x island_x 0        xdut.xp xdut.xn 0.5
eisland_a island_a island_x xdut.an xdut.ap 0.5
eisland_b island   island_a xdut.bn xdut.bp 0.0625

xunit  unit 0 cap_cmim w=4.03u l=4.03u
vunit  unit 0 dc 0 ac 0

xrppd  rppd 0 0 rppd w=0.5u l=12u b=0
irppd  0 rppd dc 0 ac 0

* KLU breaks .noise, so this deck keeps ngspice's default solver.
.option method=gear reltol=1e-4

.control
set num_threads=1
option numdgt=9
let supply = @vbench[dc]

* ------------------------------------------------------------------------------
* Island capacitance
* ------------------------------------------------------------------------------

* phi1a low with phi1 still high, as right after the summing-node switches
* open.  The summing nodes and hold plates take their DC paths, and 1 F
* holds each output, so an antisymmetric current into the summing nodes
* sees C1, C2, the wiring and the pair's gates.  At 1 MHz the input plates
* are still held by the inputs.  The same run reads one cap_cmim unit and
* the rppd, whose noise is taken in the same state.
alter vphi1a   dc = $&supply
alter vphi1a_b dc = 0
alter rdc_hp = 1
alter rdc_hn = 1
alter rdc_xp = 1
alter rdc_xn = 1
alter rdc_cm = 1
alter rshort_op = 1
alter rshort_on = 1
alter iinj_xp acmag=1
alter iinj_xn acmag=1
alter iinj_xn acphase=180
alter vunit acmag=1
alter irppd acmag=1
ac lin 1 1e6 1e6
let island_f = imag(2/(v(xdut.xp) - v(xdut.xn)))/(2*pi*real(frequency))
let unit_f = -imag(i(vunit))/(2*pi*real(frequency))
let rppd_ohm = real(v(rppd))
set capacitance_plot = $curplot
alter iinj_xp acmag=0
alter iinj_xn acmag=0
alter vunit acmag=0

* ------------------------------------------------------------------------------
* rppd thermal noise
* ------------------------------------------------------------------------------

noise v(rppd) irppd lin 1 1e6 1e6
let rppd_density = onoise_spectrum
set rppd_plot = $curplot
alter irppd acmag=0

* ------------------------------------------------------------------------------
* phi1 state: the island charge that phi1a traps
* ------------------------------------------------------------------------------

let island_gain = {$capacitance_plot}.island_f/(16*{$capacitance_plot}.unit_f)
alter eisland_x gain = $&island_gain
alter rshort_op = 1e15
alter rshort_on = 1e15
alter rdc_xp = 1e15
alter rdc_xn = 1e15
alter vphi1a   dc = 0
alter vphi1a_b dc = $&supply
noise v(island) vfuse dec 20 1e4 1e10
let sampled_v = onoise_total
set sampled_plot = $curplot

* ------------------------------------------------------------------------------
* phi2 state: the output at the strobe
* ------------------------------------------------------------------------------

alter rdc_hp = 1e15
alter rdc_hn = 1e15
alter rdc_xp = 1
alter rdc_xn = 1
alter vphi1    dc = $&supply
alter vphi1_b  dc = 0
alter vphi1a   dc = $&supply
alter vphi1a_b dc = 0
alter vphi2    dc = 0
alter vphi2_b  dc = $&supply
alter vphi2a   dc = 0
alter vphi2a_b dc = $&supply
noise v(outp,outn) vfuse dec 20 1e4 1e10
let amplify_v = onoise_total

let island_f = {$capacitance_plot}.island_f
let unit_f = {$capacitance_plot}.unit_f
let rppd_ohm = {$capacitance_plot}.rppd_ohm
let rppd_density = {$rppd_plot}.rppd_density
let sampled_v = {$sampled_plot}.sampled_v
print island_f unit_f rppd_ohm rppd_density sampled_v amplify_v > noise.txt
.endc

.end
