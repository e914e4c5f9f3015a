* ------------------------------------------------------------------------------
* krimar.spice    top level of the Krimar eFuse read path
* ------------------------------------------------------------------------------

.include ../build/logic/krimar_seq.spice

* ------------------------------------------------------------------------------
* Analog path
* ------------------------------------------------------------------------------

.subckt krimar_core vdd vss clk amp_rst_n leg_en cds_en tap_low tap_norm
+ tap_high fuse iread iref iclamp ibias cmp_q

* Legs and ladder
xlegs   vdd vss leg_en iread iref iclamp fuse ref_top drive drive sense_legs
xladder vdd vss ref_top fuse tap_low tap_norm tap_high sel ref_ladder

* Phases and strobe
xclock  vdd vss clk cds_en phi1 phi1_b phi1a phi1a_b phi2 phi2_b phi2a phi2a_b
+ lclk clockgen

* Preamplifier and latch
* The hold capacitors' output plates and the CMFB node's capacitor and reset
* branches are brought out of the preamplifier and tied here, so that the
* stability bench can break its loops on the extracted cell too.
xpre    vdd vss ibias amp_rst_n fuse sel outp outn phi1 phi1_b phi1a phi1a_b
+ phi2 phi2_b phi2a phi2a_b outp outn cmfb cmfb cmfb preamp
xlatch  vdd vss lclk outp outn cmp_q strongarm

* Wire loads
* About 0.1 fF/um of Metal2 to Metal3 over the routes of a 150 um x 120 um
* floorplan: sense lines 60 um, latch lines 40 um, phase lines 100 um.
xw_fuse  fuse    vss cparasitic C=6f
xw_sel   sel     vss cparasitic C=6f
xw_top   ref_top vss cparasitic C=4f
xw_outp  outp    vss cparasitic C=4f
xw_outn  outn    vss cparasitic C=4f
xw_lclk  lclk    vss cparasitic C=8f
xw_phi1  phi1    vss cparasitic C=10f
xw_phi1b phi1_b  vss cparasitic C=10f
xw_phi1a phi1a   vss cparasitic C=10f
xw_phiab phi1a_b vss cparasitic C=10f
xw_phi2  phi2    vss cparasitic C=10f
xw_phi2b phi2_b  vss cparasitic C=10f
xw_phi2a phi2a   vss cparasitic C=10f
xw_phibb phi2a_b vss cparasitic C=10f

.ends krimar_core

* ------------------------------------------------------------------------------
* Read path with its sequencer
* ------------------------------------------------------------------------------

.subckt krimar vdd vss clk rst_n read_en margin_en tap_sel_1 tap_sel_0 fuse
+ iread iref iclamp ibias busy data data_valid pass pass_valid

xcore vdd vss clk amp_rst_n leg_en cds_en tap_low tap_norm tap_high fuse
+ iread iref iclamp ibias cmp_q krimar_core

xseq  vdd vss clk rst_n read_en margin_en tap_sel_1 tap_sel_0 cmp_q leg_en
+ amp_rst_n cds_en tap_low tap_norm tap_high busy data data_valid pass
+ pass_valid krimar_seq

* Logic wire loads, 120 um from the sequencer to each block
xw_cmp   cmp_q    vss cparasitic C=12f
xw_leg   leg_en   vss cparasitic C=12f
xw_arst  amp_rst_n vss cparasitic C=12f
xw_cds   cds_en   vss cparasitic C=12f
xw_low   tap_low  vss cparasitic C=12f
xw_norm  tap_norm vss cparasitic C=12f
xw_high  tap_high vss cparasitic C=12f

.ends krimar
