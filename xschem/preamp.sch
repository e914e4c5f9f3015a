v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp.sch    capacitive-reset CDS preamplifier} -40 -220 0 0 0.4 0.4 {}
C {iopin.sym} -40 -140 0 0 {name=p1 lab=vdd}
C {iopin.sym} -40 -120 0 0 {name=p2 lab=vss}
C {iopin.sym} -40 -100 0 0 {name=p3 lab=ibias}
C {ipin.sym} -40 -80 0 0 {name=p4 lab=rst_n}
C {ipin.sym} -40 -60 0 0 {name=p5 lab=inp}
C {ipin.sym} -40 -40 0 0 {name=p6 lab=inn}
C {opin.sym} -40 -20 0 0 {name=p7 lab=outp}
C {opin.sym} -40 0 0 0 {name=p8 lab=outn}
C {ipin.sym} -40 20 0 0 {name=p9 lab=phi1}
C {ipin.sym} -40 40 0 0 {name=p10 lab=phi1_b}
C {ipin.sym} -40 60 0 0 {name=p11 lab=phi1a}
C {ipin.sym} -40 80 0 0 {name=p12 lab=phi1a_b}
C {ipin.sym} -40 100 0 0 {name=p13 lab=phi2}
C {ipin.sym} -40 120 0 0 {name=p14 lab=phi2_b}
C {ipin.sym} -40 140 0 0 {name=p15 lab=phi2a}
C {ipin.sym} -40 160 0 0 {name=p16 lab=phi2a_b}
T {bias} 200 -180 0 0 0.25 0.25 {}
C {sym/nmos.sym} 200 -100 0 0 {name=Mbn model=sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 -70 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 -100 0 0 {name=l4 lab=vss}
T {ibias diode, 10 uA} 140 -50 0 0 0.15 0.15 {}
C {sym/nmos.sym} 400 -100 0 0 {name=Mbm model=sg13_lv_nmos w=7u l=2u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 -70 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 -100 0 0 {name=l8 lab=vss}
T {5 uA; 7u, not 8u, because its vds is 0.4 V above the diode} 340 -50 0 0 0.15 0.15 {}
C {sym/pmos.sym} 600 -100 0 0 {name=Mbp model=sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 580 -100 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 620 -70 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l12 lab=vdd}
T {OTA} 800 -180 0 0 0.25 0.25 {}
C {sym/pmos.sym} 800 -100 0 0 {name=Mtail model=sg13_lv_pmos w=40u l=1u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u spiceprefix=X}
C {lab_pin.sym} 820 -130 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 780 -100 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 820 -70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 820 -100 0 0 {name=l16 lab=vdd}
T {tail 50 uA, ten times Mbp, long L for a} 740 -50 0 0 0.15 0.15 {}
T {low vdsat at 1.08 V} 740 -35 0 0 0.15 0.15 {}
C {sym/pmos.sym} 1000 -100 0 0 {name=M1 model=sg13_lv_pmos w=20u l=0.4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 980 -100 0 0 {name=l18 lab=xp}
C {lab_pin.sym} 1020 -70 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 1020 -100 0 0 {name=l20 lab=tail}
C {sym/pmos.sym} 1200 -100 0 0 {name=M2 model=sg13_lv_pmos w=20u l=0.4u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 1180 -100 0 0 {name=l22 lab=xn}
C {lab_pin.sym} 1220 -70 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1220 -100 0 0 {name=l24 lab=tail}
T {pair in its own well, weak inversion} 960 -50 0 0 0.15 0.15 {}
T {for headroom at 0.27 V input CM} 960 -35 0 0 0.15 0.15 {}
C {sym/nmos.sym} 1000 100 0 0 {name=M3 model=sg13_lv_nmos w=28u l=2u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 980 100 0 0 {name=l26 lab=vbias}
C {lab_pin.sym} 1020 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1020 100 0 0 {name=l28 lab=vss}
C {sym/nmos.sym} 1200 100 0 0 {name=M4 model=sg13_lv_nmos w=28u l=2u ng=14 as=5.92p ad=5.32p ps=37.92u pd=33.32u spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1180 100 0 0 {name=l30 lab=vbias}
C {lab_pin.sym} 1220 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l32 lab=vss}
T {fixed loads, 70 %, L = 2u for gain} 960 150 0 0 0.15 0.15 {}
C {sym/nmos.sym} 1400 100 0 0 {name=M5 model=sg13_lv_nmos w=12u l=2u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u spiceprefix=X}
C {lab_pin.sym} 1420 70 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 1380 100 0 0 {name=l34 lab=cmfb}
C {lab_pin.sym} 1420 130 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1420 100 0 0 {name=l36 lab=vss}
C {sym/nmos.sym} 1600 100 0 0 {name=M6 model=sg13_lv_nmos w=12u l=2u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 1580 100 0 0 {name=l38 lab=cmfb}
C {lab_pin.sym} 1620 130 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1620 100 0 0 {name=l40 lab=vss}
T {CMFB loads, 30 %, same L as the replica} 1360 150 0 0 0.15 0.15 {}
T {capacitance on the CMFB divider} 1360 165 0 0 0.15 0.15 {}
T {replica half at 1/10, 2u fingers throughout, sets vbias} 1760 -180 0 0 0.25 0.25 {}
C {sym/pmos.sym} 1800 -100 0 0 {name=Mtr model=sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l41 lab=tailr}
C {lab_pin.sym} 1780 -100 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 1820 -70 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1820 -100 0 0 {name=l44 lab=vdd}
C {sym/pmos.sym} 2000 -100 0 0 {name=Mpr model=sg13_lv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l45 lab=vbias}
C {lab_pin.sym} 1980 -100 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 2020 -70 0 0 {name=l47 lab=tailr}
C {lab_pin.sym} 2020 -100 0 0 {name=l48 lab=tailr}
C {sym/nmos.sym} 2000 100 0 0 {name=Mnr model=sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l49 lab=vbias}
C {lab_pin.sym} 1980 100 0 0 {name=l50 lab=vbias}
C {lab_pin.sym} 2020 130 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2020 100 0 0 {name=l52 lab=vss}
T {Mpr gate on vss, not vcm: from vcm the replica} 1760 150 0 0 0.15 0.15 {}
T {closed a positive loop that latched vcm in reset} 1760 165 0 0 0.15 0.15 {}
T {common-mode reference vcm = vdd/4, 5 uA} 180 220 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=Rv1 w=0.5u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 200 330 0 0 {name=l54 lab=vr1}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=Rv2 w=0.5u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l55 lab=vr1}
C {lab_pin.sym} 300 330 0 0 {name=l56 lab=vr2}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=Rv3 w=0.5u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l57 lab=vr2}
C {lab_pin.sym} 400 330 0 0 {name=l58 lab=vcm}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=Rv4 w=0.5u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 270 0 0 {name=l59 lab=vcm}
C {lab_pin.sym} 500 330 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=Cv model=cap_cmim w=8.1u l=8.1u m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l61 lab=vcm}
C {lab_pin.sym} 600 330 0 0 {name=l62 lab=vss}
T {100 fF decoupling} 570 350 0 0 0.15 0.15 {}
C {sym/pmos.sym} 800 300 0 0 {name=Mrp model=sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l63 lab=rst}
C {lab_pin.sym} 780 300 0 0 {name=l64 lab=rst_n}
C {lab_pin.sym} 820 330 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l66 lab=vdd}
C {sym/nmos.sym} 800 420 0 0 {name=Mrn model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 820 390 0 0 {name=l67 lab=rst}
C {lab_pin.sym} 780 420 0 0 {name=l68 lab=rst_n}
C {lab_pin.sym} 820 450 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 820 420 0 0 {name=l70 lab=vss}
T {reset inverter} 760 220 0 0 0.25 0.25 {}
T {p half} 200 620 0 0 0.25 0.25 {}
C {sym/nmos.sym} 200 700 0 0 {name=S1p model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l71 lab=inp}
C {lab_pin.sym} 180 700 0 0 {name=l72 lab=phi1}
C {lab_pin.sym} 220 730 0 0 {name=l73 lab=ap}
C {lab_pin.sym} 220 700 0 0 {name=l74 lab=vss}
C {sym/nmos.sym} 350 700 0 0 {name=S2p model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 370 670 0 0 {name=l75 lab=inn}
C {lab_pin.sym} 330 700 0 0 {name=l76 lab=phi2}
C {lab_pin.sym} 370 730 0 0 {name=l77 lab=ap}
C {lab_pin.sym} 370 700 0 0 {name=l78 lab=vss}
T {input switches open after the} 160 750 0 0 0.15 0.15 {}
T {summing-node switches} 160 765 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 700 0 0 {name=C1p0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 500 670 0 0 {name=l79 lab=xp}
C {lab_pin.sym} 500 730 0 0 {name=l80 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 580 700 0 0 {name=C1p1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 580 670 0 0 {name=l81 lab=xp}
C {lab_pin.sym} 580 730 0 0 {name=l82 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 660 700 0 0 {name=C1p2 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 660 670 0 0 {name=l83 lab=xp}
C {lab_pin.sym} 660 730 0 0 {name=l84 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 740 700 0 0 {name=C1p3 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 740 670 0 0 {name=l85 lab=xp}
C {lab_pin.sym} 740 730 0 0 {name=l86 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 820 700 0 0 {name=C1p4 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l87 lab=xp}
C {lab_pin.sym} 820 730 0 0 {name=l88 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 900 700 0 0 {name=C1p5 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=l89 lab=xp}
C {lab_pin.sym} 900 730 0 0 {name=l90 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 980 700 0 0 {name=C1p6 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 980 670 0 0 {name=l91 lab=xp}
C {lab_pin.sym} 980 730 0 0 {name=l92 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 1060 700 0 0 {name=C1p7 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1060 670 0 0 {name=l93 lab=xp}
C {lab_pin.sym} 1060 730 0 0 {name=l94 lab=ap}
T {C1, eight units} 500 750 0 0 0.15 0.15 {}
C {sym/nmos.sym} 200 900 0 0 {name=S3p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l95 lab=vcm}
C {lab_pin.sym} 180 900 0 0 {name=l96 lab=phi1}
C {lab_pin.sym} 220 930 0 0 {name=l97 lab=bp}
C {lab_pin.sym} 220 900 0 0 {name=l98 lab=vss}
C {sym/nmos.sym} 350 900 0 0 {name=S4p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 370 870 0 0 {name=l99 lab=outp}
C {lab_pin.sym} 330 900 0 0 {name=l100 lab=phi2}
C {lab_pin.sym} 370 930 0 0 {name=l101 lab=bp}
C {lab_pin.sym} 370 900 0 0 {name=l102 lab=vss}
C {sym/pmos.sym} 500 900 0 0 {name=S5p model=sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l103 lab=outp}
C {lab_pin.sym} 480 900 0 0 {name=l104 lab=phi2_b}
C {lab_pin.sym} 520 930 0 0 {name=l105 lab=bp}
C {lab_pin.sym} 520 900 0 0 {name=l106 lab=vdd}
T {full-swing feedback switch} 310 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 650 900 0 0 {name=C2p model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 650 870 0 0 {name=l107 lab=xp}
C {lab_pin.sym} 650 930 0 0 {name=l108 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 750 900 0 0 {name=Chp0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 750 870 0 0 {name=l109 lab=hp}
C {lab_pin.sym} 750 930 0 0 {name=l110 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 830 900 0 0 {name=Chp1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 830 870 0 0 {name=l111 lab=hp}
C {lab_pin.sym} 830 930 0 0 {name=l112 lab=outp}
T {Chold, two units} 730 950 0 0 0.15 0.15 {}
C {sym/nmos.sym} 1000 900 0 0 {name=S6p model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l113 lab=hp}
C {lab_pin.sym} 980 900 0 0 {name=l114 lab=phi1a}
C {lab_pin.sym} 1020 930 0 0 {name=l115 lab=xp}
C {lab_pin.sym} 1020 900 0 0 {name=l116 lab=vss}
T {summing-node switch, 1u for} 940 950 0 0 0.15 0.15 {}
T {a pole above 1 GHz} 940 965 0 0 0.15 0.15 {}
C {sym/nmos.sym} 1150 900 0 0 {name=S7p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1170 870 0 0 {name=l117 lab=vcm}
C {lab_pin.sym} 1130 900 0 0 {name=l118 lab=phi2a}
C {lab_pin.sym} 1170 930 0 0 {name=l119 lab=hp}
C {lab_pin.sym} 1170 900 0 0 {name=l120 lab=vss}
T {Chold precharge sets the} 1100 950 0 0 0.15 0.15 {}
T {summing-node common mode} 1100 965 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1100 0 0 {name=Ccp0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l121 lab=cmfb}
C {lab_pin.sym} 200 1130 0 0 {name=l122 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 120 1100 0 0 {name=Ccp1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 120 1070 0 0 {name=l123 lab=cmfb}
C {lab_pin.sym} 120 1130 0 0 {name=l124 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 300 1100 0 0 {name=Csp model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1070 0 0 {name=l125 lab=sp_b}
C {lab_pin.sym} 300 1130 0 0 {name=l126 lab=sp_t}
C {sym/nmos.sym} 450 1100 0 0 {name=S8p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 470 1070 0 0 {name=l127 lab=vcm}
C {lab_pin.sym} 430 1100 0 0 {name=l128 lab=phi1}
C {lab_pin.sym} 470 1130 0 0 {name=l129 lab=sp_t}
C {lab_pin.sym} 470 1100 0 0 {name=l130 lab=vss}
C {sym/nmos.sym} 600 1100 0 0 {name=S9p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l131 lab=vbias}
C {lab_pin.sym} 580 1100 0 0 {name=l132 lab=phi1}
C {lab_pin.sym} 620 1130 0 0 {name=l133 lab=sp_b}
C {lab_pin.sym} 620 1100 0 0 {name=l134 lab=vss}
C {sym/nmos.sym} 750 1100 0 0 {name=S10p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 770 1070 0 0 {name=l135 lab=outp}
C {lab_pin.sym} 730 1100 0 0 {name=l136 lab=phi2}
C {lab_pin.sym} 770 1130 0 0 {name=l137 lab=sp_t}
C {lab_pin.sym} 770 1100 0 0 {name=l138 lab=vss}
C {sym/nmos.sym} 900 1100 0 0 {name=S11p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l139 lab=cmfb}
C {lab_pin.sym} 880 1100 0 0 {name=l140 lab=phi2}
C {lab_pin.sym} 920 1130 0 0 {name=l141 lab=sp_b}
C {lab_pin.sym} 920 1100 0 0 {name=l142 lab=vss}
T {SC CMFB, Cs refreshed in phi1} 160 1150 0 0 0.15 0.15 {}
C {sym/nmos.sym} 1050 1100 0 0 {name=R1p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1070 1070 0 0 {name=l143 lab=vcm}
C {lab_pin.sym} 1030 1100 0 0 {name=l144 lab=rst}
C {lab_pin.sym} 1070 1130 0 0 {name=l145 lab=xp}
C {lab_pin.sym} 1070 1100 0 0 {name=l146 lab=vss}
C {sym/nmos.sym} 1200 1100 0 0 {name=R2p model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l147 lab=vcm}
C {lab_pin.sym} 1180 1100 0 0 {name=l148 lab=rst}
C {lab_pin.sym} 1220 1130 0 0 {name=l149 lab=outp}
C {lab_pin.sym} 1220 1100 0 0 {name=l150 lab=vss}
C {sym/nmos.sym} 1350 1100 0 0 {name=R3p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1370 1070 0 0 {name=l151 lab=vcm}
C {lab_pin.sym} 1330 1100 0 0 {name=l152 lab=rst}
C {lab_pin.sym} 1370 1130 0 0 {name=l153 lab=hp}
C {lab_pin.sym} 1370 1100 0 0 {name=l154 lab=vss}
T {reset presets} 1040 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 700 0 0 {name=Cpxp model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1500 670 0 0 {name=l155 lab=xp}
C {lab_pin.sym} 1500 730 0 0 {name=l156 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 700 0 0 {name=Cpap model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1580 670 0 0 {name=l157 lab=ap}
C {lab_pin.sym} 1580 730 0 0 {name=l158 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 900 0 0 {name=Cpop model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l159 lab=outp}
C {lab_pin.sym} 1500 930 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 900 0 0 {name=Cphp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1580 870 0 0 {name=l161 lab=hp}
C {lab_pin.sym} 1580 930 0 0 {name=l162 lab=vss}
T {wire estimates: summing node 4f,} 1460 750 0 0 0.15 0.15 {}
T {C1 bottom plate and feed 6f,} 1460 765 0 0 0.15 0.15 {}
T {output to latch and CMFB 6f} 1460 780 0 0 0.15 0.15 {}
T {n half} 200 1320 0 0 0.25 0.25 {}
C {sym/nmos.sym} 200 1400 0 0 {name=S1n model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l163 lab=inn}
C {lab_pin.sym} 180 1400 0 0 {name=l164 lab=phi1}
C {lab_pin.sym} 220 1430 0 0 {name=l165 lab=an}
C {lab_pin.sym} 220 1400 0 0 {name=l166 lab=vss}
C {sym/nmos.sym} 350 1400 0 0 {name=S2n model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 370 1370 0 0 {name=l167 lab=inp}
C {lab_pin.sym} 330 1400 0 0 {name=l168 lab=phi2}
C {lab_pin.sym} 370 1430 0 0 {name=l169 lab=an}
C {lab_pin.sym} 370 1400 0 0 {name=l170 lab=vss}
T {input switches open after the} 160 1450 0 0 0.15 0.15 {}
T {summing-node switches} 160 1465 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 1400 0 0 {name=C1n0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1370 0 0 {name=l171 lab=xn}
C {lab_pin.sym} 500 1430 0 0 {name=l172 lab=an}
C {sg13g2_pr/cap_cmim.sym} 580 1400 0 0 {name=C1n1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 580 1370 0 0 {name=l173 lab=xn}
C {lab_pin.sym} 580 1430 0 0 {name=l174 lab=an}
C {sg13g2_pr/cap_cmim.sym} 660 1400 0 0 {name=C1n2 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 660 1370 0 0 {name=l175 lab=xn}
C {lab_pin.sym} 660 1430 0 0 {name=l176 lab=an}
C {sg13g2_pr/cap_cmim.sym} 740 1400 0 0 {name=C1n3 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=l177 lab=xn}
C {lab_pin.sym} 740 1430 0 0 {name=l178 lab=an}
C {sg13g2_pr/cap_cmim.sym} 820 1400 0 0 {name=C1n4 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l179 lab=xn}
C {lab_pin.sym} 820 1430 0 0 {name=l180 lab=an}
C {sg13g2_pr/cap_cmim.sym} 900 1400 0 0 {name=C1n5 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l181 lab=xn}
C {lab_pin.sym} 900 1430 0 0 {name=l182 lab=an}
C {sg13g2_pr/cap_cmim.sym} 980 1400 0 0 {name=C1n6 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=l183 lab=xn}
C {lab_pin.sym} 980 1430 0 0 {name=l184 lab=an}
C {sg13g2_pr/cap_cmim.sym} 1060 1400 0 0 {name=C1n7 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 0 {name=l185 lab=xn}
C {lab_pin.sym} 1060 1430 0 0 {name=l186 lab=an}
T {C1, eight units} 500 1450 0 0 0.15 0.15 {}
C {sym/nmos.sym} 200 1600 0 0 {name=S3n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l187 lab=vcm}
C {lab_pin.sym} 180 1600 0 0 {name=l188 lab=phi1}
C {lab_pin.sym} 220 1630 0 0 {name=l189 lab=bn}
C {lab_pin.sym} 220 1600 0 0 {name=l190 lab=vss}
C {sym/nmos.sym} 350 1600 0 0 {name=S4n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 370 1570 0 0 {name=l191 lab=outn}
C {lab_pin.sym} 330 1600 0 0 {name=l192 lab=phi2}
C {lab_pin.sym} 370 1630 0 0 {name=l193 lab=bn}
C {lab_pin.sym} 370 1600 0 0 {name=l194 lab=vss}
C {sym/pmos.sym} 500 1600 0 0 {name=S5n model=sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 520 1570 0 0 {name=l195 lab=outn}
C {lab_pin.sym} 480 1600 0 0 {name=l196 lab=phi2_b}
C {lab_pin.sym} 520 1630 0 0 {name=l197 lab=bn}
C {lab_pin.sym} 520 1600 0 0 {name=l198 lab=vdd}
T {full-swing feedback switch} 310 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 650 1600 0 0 {name=C2n model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 650 1570 0 0 {name=l199 lab=xn}
C {lab_pin.sym} 650 1630 0 0 {name=l200 lab=bn}
C {sg13g2_pr/cap_cmim.sym} 750 1600 0 0 {name=Chn0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 750 1570 0 0 {name=l201 lab=hn}
C {lab_pin.sym} 750 1630 0 0 {name=l202 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 830 1600 0 0 {name=Chn1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 830 1570 0 0 {name=l203 lab=hn}
C {lab_pin.sym} 830 1630 0 0 {name=l204 lab=outn}
T {Chold, two units} 730 1650 0 0 0.15 0.15 {}
C {sym/nmos.sym} 1000 1600 0 0 {name=S6n model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l205 lab=hn}
C {lab_pin.sym} 980 1600 0 0 {name=l206 lab=phi1a}
C {lab_pin.sym} 1020 1630 0 0 {name=l207 lab=xn}
C {lab_pin.sym} 1020 1600 0 0 {name=l208 lab=vss}
T {summing-node switch, 1u for} 940 1650 0 0 0.15 0.15 {}
T {a pole above 1 GHz} 940 1665 0 0 0.15 0.15 {}
C {sym/nmos.sym} 1150 1600 0 0 {name=S7n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1170 1570 0 0 {name=l209 lab=vcm}
C {lab_pin.sym} 1130 1600 0 0 {name=l210 lab=phi2a}
C {lab_pin.sym} 1170 1630 0 0 {name=l211 lab=hn}
C {lab_pin.sym} 1170 1600 0 0 {name=l212 lab=vss}
T {Chold precharge sets the} 1100 1650 0 0 0.15 0.15 {}
T {summing-node common mode} 1100 1665 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1800 0 0 {name=Ccn0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1770 0 0 {name=l213 lab=cmfb}
C {lab_pin.sym} 200 1830 0 0 {name=l214 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 120 1800 0 0 {name=Ccn1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 120 1770 0 0 {name=l215 lab=cmfb}
C {lab_pin.sym} 120 1830 0 0 {name=l216 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=Csn model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l217 lab=sn_b}
C {lab_pin.sym} 300 1830 0 0 {name=l218 lab=sn_t}
C {sym/nmos.sym} 450 1800 0 0 {name=S8n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 470 1770 0 0 {name=l219 lab=vcm}
C {lab_pin.sym} 430 1800 0 0 {name=l220 lab=phi1}
C {lab_pin.sym} 470 1830 0 0 {name=l221 lab=sn_t}
C {lab_pin.sym} 470 1800 0 0 {name=l222 lab=vss}
C {sym/nmos.sym} 600 1800 0 0 {name=S9n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l223 lab=vbias}
C {lab_pin.sym} 580 1800 0 0 {name=l224 lab=phi1}
C {lab_pin.sym} 620 1830 0 0 {name=l225 lab=sn_b}
C {lab_pin.sym} 620 1800 0 0 {name=l226 lab=vss}
C {sym/nmos.sym} 750 1800 0 0 {name=S10n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 770 1770 0 0 {name=l227 lab=outn}
C {lab_pin.sym} 730 1800 0 0 {name=l228 lab=phi2}
C {lab_pin.sym} 770 1830 0 0 {name=l229 lab=sn_t}
C {lab_pin.sym} 770 1800 0 0 {name=l230 lab=vss}
C {sym/nmos.sym} 900 1800 0 0 {name=S11n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l231 lab=cmfb}
C {lab_pin.sym} 880 1800 0 0 {name=l232 lab=phi2}
C {lab_pin.sym} 920 1830 0 0 {name=l233 lab=sn_b}
C {lab_pin.sym} 920 1800 0 0 {name=l234 lab=vss}
T {SC CMFB, Cs refreshed in phi1} 160 1850 0 0 0.15 0.15 {}
C {sym/nmos.sym} 1050 1800 0 0 {name=R1n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1070 1770 0 0 {name=l235 lab=vcm}
C {lab_pin.sym} 1030 1800 0 0 {name=l236 lab=rst}
C {lab_pin.sym} 1070 1830 0 0 {name=l237 lab=xn}
C {lab_pin.sym} 1070 1800 0 0 {name=l238 lab=vss}
C {sym/nmos.sym} 1200 1800 0 0 {name=R2n model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l239 lab=vcm}
C {lab_pin.sym} 1180 1800 0 0 {name=l240 lab=rst}
C {lab_pin.sym} 1220 1830 0 0 {name=l241 lab=outn}
C {lab_pin.sym} 1220 1800 0 0 {name=l242 lab=vss}
C {sym/nmos.sym} 1350 1800 0 0 {name=R3n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1370 1770 0 0 {name=l243 lab=vcm}
C {lab_pin.sym} 1330 1800 0 0 {name=l244 lab=rst}
C {lab_pin.sym} 1370 1830 0 0 {name=l245 lab=hn}
C {lab_pin.sym} 1370 1800 0 0 {name=l246 lab=vss}
T {reset presets} 1040 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1400 0 0 {name=Cpxn model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l247 lab=xn}
C {lab_pin.sym} 1500 1430 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 1400 0 0 {name=Cpan model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=l249 lab=an}
C {lab_pin.sym} 1580 1430 0 0 {name=l250 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1600 0 0 {name=Cpon model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l251 lab=outn}
C {lab_pin.sym} 1500 1630 0 0 {name=l252 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 1600 0 0 {name=Cphn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 0 {name=l253 lab=hn}
C {lab_pin.sym} 1580 1630 0 0 {name=l254 lab=vss}
T {wire estimates: summing node 4f,} 1460 1450 0 0 0.15 0.15 {}
T {C1 bottom plate and feed 6f,} 1460 1465 0 0 0.15 0.15 {}
T {output to latch and CMFB 6f} 1460 1480 0 0 0.15 0.15 {}
C {sym/nmos.sym} 1900 300 0 0 {name=R4 model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l255 lab=vbias}
C {lab_pin.sym} 1880 300 0 0 {name=l256 lab=rst}
C {lab_pin.sym} 1920 330 0 0 {name=l257 lab=cmfb}
C {lab_pin.sym} 1920 300 0 0 {name=l258 lab=vss}
T {presets Cc to vcm - vbias} 1840 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2050 300 0 0 {name=Cpt model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2050 270 0 0 {name=l259 lab=tail}
C {lab_pin.sym} 2050 330 0 0 {name=l260 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2150 300 0 0 {name=Cpc model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2150 270 0 0 {name=l261 lab=cmfb}
C {lab_pin.sym} 2150 330 0 0 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2250 300 0 0 {name=Cpv model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2250 270 0 0 {name=l263 lab=vcm}
C {lab_pin.sym} 2250 330 0 0 {name=l264 lab=vss}
