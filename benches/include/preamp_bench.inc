* ------------------------------------------------------------------------------
* preamp_bench.inc    preamp with latch input load and loop closures
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* The IP supply ramps up for the start-up run; the AC runs use its dc value.
vdd    vdd    0 dc {vdd} pwl(0 0 20n {vdd})
vbench vbench 0 {vdd}
xib    ibias  vbench bench_isrc i=10u

* ------------------------------------------------------------------------------
* Inputs, fuse node and ladder tap with their source resistance
* ------------------------------------------------------------------------------

vfuse fuse_src 0 dc 0.0826 ac 0
rfuse fuse_src inp 3k
vtap  tap_src  0 dc 0.08 ac 0
rtap  tap_src  inn 3k

* ------------------------------------------------------------------------------
* Reset and phases through kit inverters
* ------------------------------------------------------------------------------

* Each source carries the complement of its pin.  The dc values hold the
* phi1 state with reset released for the AC runs, and the waveforms run a
* 20 MHz cycle with clk rising at every 50 ns for the start-up run.
vrst_n   rst_n_src   0 dc 0     pwl(0 {vdd} 300n {vdd} 300.1n 0)
vphi1    phi1_src    0 dc 0     pulse({vdd} 0 1.6n  0.1n 0.1n 23.9n 50n)
vphi1_b  phi1_b_src  0 dc {vdd} pulse(0 {vdd} 1.6n  0.1n 0.1n 23.9n 50n)
vphi1a   phi1a_src   0 dc 0     pulse({vdd} 0 1.6n  0.1n 0.1n 23.5n 50n)
vphi1a_b phi1a_b_src 0 dc {vdd} pulse(0 {vdd} 1.6n  0.1n 0.1n 23.5n 50n)
vphi2    phi2_src    0 dc {vdd} pulse({vdd} 0 26.6n 0.1n 0.1n 23.9n 50n)
vphi2_b  phi2_b_src  0 dc 0     pulse(0 {vdd} 26.6n 0.1n 0.1n 23.9n 50n)
vphi2a   phi2a_src   0 dc {vdd} pulse({vdd} 0 26.6n 0.1n 0.1n 23.5n 50n)
vphi2a_b phi2a_b_src 0 dc 0     pulse(0 {vdd} 26.6n 0.1n 0.1n 23.5n 50n)

xd_rst_n   rst_n   rst_n_src   vbench bench_pin
xd_phi1    phi1    phi1_src    vbench bench_pin
xd_phi1_b  phi1_b  phi1_b_src  vbench bench_pin
xd_phi1a   phi1a   phi1a_src   vbench bench_pin
xd_phi1a_b phi1a_b phi1a_b_src vbench bench_pin
xd_phi2    phi2    phi2_src    vbench bench_pin
xd_phi2_b  phi2_b  phi2_b_src  vbench bench_pin
xd_phi2a   phi2a   phi2a_src   vbench bench_pin
xd_phi2a_b phi2a_b phi2a_b_src vbench bench_pin

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

xdut vdd 0 ibias rst_n inp inn outp outn phi1 phi1_b phi1a phi1a_b
+    phi2 phi2_b phi2a phi2a_b hold_outp hold_outn cmfb cc_cmfb rst_cmfb preamp

* ------------------------------------------------------------------------------
* Latch input load
* ------------------------------------------------------------------------------

* The StrongARM's input pair, tail and drain resets as kit devices of its
* sizes, held in the latch's reset state (lclk low): the resets hold dn1 and
* dn2 on vss and the tail device is off, so the tail floats where the pair's
* leakage meets its own.  Wire as at the top level and in the latch.
xlatch_mip latch_dn1  outp     latch_tail vdd sg13_lv_pmos w=24u l=0.25u ng=8
+          as=5.46p ad=4.56p ps=33.64u pd=27.04u
xlatch_min latch_dn2  outn     latch_tail vdd sg13_lv_pmos w=24u l=0.25u ng=8
+          as=5.46p ad=4.56p ps=33.64u pd=27.04u
xlatch_mt  latch_tail vdd      vdd        vdd sg13_lv_pmos w=2u l=0.5u ng=1
+          as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatch_mr1 latch_dn1  vdd      0          0   sg13_lv_nmos w=0.5u l=0.13u ng=1
+          as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlatch_mr2 latch_dn2  vdd      0          0   sg13_lv_nmos w=0.5u l=0.13u ng=1
+          as=0.17p ad=0.17p ps=1.68u pd=1.68u
xw_outp    outp       0 cparasitic C=4f
xw_outn    outn       0 cparasitic C=4f
xw_tail    latch_tail 0 cparasitic C=2f
xw_dn1     latch_dn1  0 cparasitic C=1f
xw_dn2     latch_dn2  0 cparasitic C=1f

* ------------------------------------------------------------------------------
* Loop breaks at the preamplifier's pins
* ------------------------------------------------------------------------------

* Each loop closes through a Tian probe in the tie that the level above
* makes: vprobe in series, iprobe into its return side.  The differential
* loop opens between the hold capacitors and the outputs, the CMFB loop
* between Cc and the CMFB gates, and the preset loop between the reset
* short R4 and the CMFB gates.  Outside its own AC run every probe is a
* short, so the start-up run sees the cell as the top level ties it.
vprobe_hp hold_outp outp dc 0 ac 0
vprobe_hn hold_outn outn dc 0 ac 0
iprobe_hp 0 outp dc 0 ac 0
iprobe_hn 0 outn dc 0 ac 0
vprobe_cm cmfb cc_cmfb dc 0 ac 0
iprobe_cm 0 cc_cmfb dc 0 ac 0
vprobe_rs cmfb rst_cmfb dc 0 ac 0
iprobe_rs 0 rst_cmfb dc 0 ac 0

* ------------------------------------------------------------------------------
* DC paths for the phi1 and phi2 operating points
* ------------------------------------------------------------------------------

* The summing nodes and the CMFB node have no DC path while the phases
* stand still.  The 1 MH inductors give them one for the operating point and
* are open in the AC band (63 GOhm at 10 kHz, 200 times the reactance of a
* 50 fF Chold).  At DC each half is tied in unity gain with its summing node
* (phi2) or hold plate (phi1) shifted down from the output by oref - xref,
* and the CMFB node is driven so that the output common mode equals oref.
* This is where the precharge and the switched CMFB hold the two levels.
* The CMFB drive is clamped, because below ground it turns on the off
* switches at the CMFB node and the operating point lands on a false
* solution.  The hold-plate and CMFB drives read and feed their loops on
* the two sides of a Tian probe, so the probe breaks them as well.  The
* series resistors open these paths (1 POhm) until a run closes them
* (1 Ohm).
bdc_hp hdc_p 0 v=v(hold_outp) - v(xdut.oref) + v(xdut.xref)
bdc_hn hdc_n 0 v=v(hold_outn) - v(xdut.oref) + v(xdut.xref)
ldc_hp hdc_p ldc_p 1e6
ldc_hn hdc_n ldc_n 1e6
rdc_hp ldc_p xdut.hp 1e15
rdc_hn ldc_n xdut.hn 1e15
bdc_xp xdc_p 0 v=v(outp) - v(xdut.oref) + v(xdut.xref)
bdc_xn xdc_n 0 v=v(outn) - v(xdut.oref) + v(xdut.xref)
ldc_xp xdc_p ldx_p 1e6
ldc_xn xdc_n ldx_n 1e6
rdc_xp ldx_p xdut.xp 1e15
rdc_xn ldx_n xdut.xn 1e15
bavg   out_avg 0 v=(v(outp)+v(outn))/2
vgain  cm_gain 0 dc 100
bcmfb  cm_drive 0 v=min(max(v(xdut.vbias) + v(cm_gain)*(v(out_avg) - v(xdut.oref)), 0.1), 0.6)
ldc_cm cm_drive ldc_c 1e6
rdc_cm ldc_c cc_cmfb 1e15

* ------------------------------------------------------------------------------
* Injection points inside the cell
* ------------------------------------------------------------------------------

* The amplify-phase loops close inside the cell (C2 from the output to the
* summing node, Cs on its phi2 switches), so no pin breaks them.  A current
* injected at one node of a loop leaves every other node equation as it
* was, so the ratio of two node voltages in that run is the loop's transfer
* between them.  The runs inject at the summing nodes here, and at the
* outputs and the CMFB node through the Tian probes' current sources.
iinj_xp 0 xdut.xp dc 0 ac 0
iinj_xn 0 xdut.xn dc 0 ac 0

* 1 F from each output to ground, switched in by its series resistor,
* holds the outputs in AC while the island capacitance is measured.
rshort_op outp short_op 1e15
rshort_on outn short_on 1e15
cshort_op short_op 0 1
cshort_on short_on 0 1
