* ------------------------------------------------------------------------------
* bench_parts.inc    bench current sources and pin drivers
* ------------------------------------------------------------------------------

* Cascoded PMOS current source on the bench supply
* mm_ok=0 on every device: these are bench parts and carry no mismatch.
* The cascode gate sits one Vgs plus about 0.15 V below vbench, from a
* long diode at a quarter of the current, so the output complies to about
* vbench - 0.3 V.
.subckt bench_isrc out vbench i=20u
iref_m  nref 0 {i}
iref_c  ncas 0 {i/4}
xm1 nmid nref vbench vbench sg13_lv_pmos w=8u  l=2u ng=2 mm_ok=0
xm2 nref ncas nmid   vbench sg13_lv_pmos w=8u  l=0.5u ng=2 mm_ok=0
xm5 ncas ncas vbench vbench sg13_lv_pmos w=0.5u l=2u ng=1 mm_ok=0
xm3 nout nref vbench vbench sg13_lv_pmos w=8u  l=2u ng=2 mm_ok=0
xm4 out  ncas nout   vbench sg13_lv_pmos w=8u  l=0.5u ng=2 mm_ok=0
.ends bench_isrc

* Pin driver through a kit inverter
* The ideal source drives the inverter input, so "src" carries the
* complement of the wanted pin level.  The inverter runs from the bench
* supply, so its current stays out of the supply figure.
.subckt bench_pin out src vbench
rsrc src nin 50
xinv out nin vbench 0 sg13g2_inv_1
.ends bench_pin
