v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp.sch    capacitive-reset CDS preamplifier
typed out by scripts/schematics/preamp.py, edit the script and not this file} -380 -340 0 0 0.4 0.4 {}
C {iopin.sym} -380 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -380 -140 0 0 {name=p3 lab=ibias}
C {ipin.sym} -380 -120 0 0 {name=p4 lab=rst_n}
C {ipin.sym} -380 -100 0 0 {name=p5 lab=inp}
C {ipin.sym} -380 -80 0 0 {name=p6 lab=inn}
C {opin.sym} -380 -60 0 0 {name=p7 lab=outp}
C {opin.sym} -380 -40 0 0 {name=p8 lab=outn}
C {ipin.sym} -380 -20 0 0 {name=p9 lab=phi1}
C {ipin.sym} -380 0 0 0 {name=p10 lab=phi1_b}
C {ipin.sym} -380 20 0 0 {name=p11 lab=phi1a}
C {ipin.sym} -380 40 0 0 {name=p12 lab=phi1a_b}
C {ipin.sym} -380 60 0 0 {name=p13 lab=phi2}
C {ipin.sym} -380 80 0 0 {name=p14 lab=phi2_b}
C {ipin.sym} -380 100 0 0 {name=p15 lab=phi2a}
C {ipin.sym} -380 120 0 0 {name=p16 lab=phi2a_b}
C {iopin.sym} -380 140 0 0 {name=p17 lab=hold_outp}
C {iopin.sym} -380 160 0 0 {name=p18 lab=hold_outn}
C {iopin.sym} -380 180 0 0 {name=p19 lab=cmfb}
C {iopin.sym} -380 200 0 0 {name=p20 lab=cc_cmfb}
C {iopin.sym} -380 220 0 0 {name=p21 lab=rst_cmfb}
T {bias, every device in 2u fingers at 1 uA (NMOS) or 2 uA (PMOS) a finger} 200 -180 0 0 0.25 0.25 {}
C {sym/nmos.sym} 200 -100 0 0 {name=Mbn model=sg13_lv_nmos w=20u l=2u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=vss}
T {ibias diode, 10 uA} 140 -50 0 0 0.15 0.15 {}
C {sym/nmos.sym} 400 -100 0 0 {name=Mbm model=sg13_lv_nmos w=3.4u l=2u ng=2 as=1.156p ad=0.646p ps=8.16u pd=4.16u spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l8 lab=vss}
C {sym/pmos.sym} 600 -100 0 0 {name=Mbp model=sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 580 -100 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 620 -70 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l12 lab=vdd}
T {2 uA into the tail diode} 340 -50 0 0 0.15 0.15 {}
C {sym/pmos.sym} 800 -100 0 0 {name=Mcb model=sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l13 lab=vcasc}
C {lab_pin.sym} 780 -100 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 820 -70 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 820 -100 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/rppd.sym} 900 -100 0 0 {name=Rc1 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -130 0 1 {name=l17 lab=vcasc}
C {lab_pin.sym} 900 -70 0 1 {name=l18 lab=vc1}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=Rc2 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -130 0 1 {name=l19 lab=vc1}
C {lab_pin.sym} 1000 -70 0 1 {name=l20 lab=nc}
C {sym/nmos.sym} 1200 -100 0 0 {name=Mcd model=sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l21 lab=nc}
C {lab_pin.sym} 1180 -100 0 0 {name=l22 lab=nc}
C {lab_pin.sym} 1220 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l24 lab=vss}
T {cascode gate = Vgs + 2 uA x 100k, so the} 760 -50 0 0 0.15 0.15 {}
T {bottom loads keep about 0.2 V} 760 -35 0 0 0.15 0.15 {}
T {summing-node reference xref = vdd - 0.3 V - Vsg} 200 70 0 0 0.25 0.25 {}
C {sym/nmos.sym} 200 150 0 0 {name=Mnx model=sg13_lv_nmos w=6u l=2u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l25 lab=xref}
C {lab_pin.sym} 180 150 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 220 180 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 150 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 300 150 0 0 {name=Rx1 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 120 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 300 180 0 1 {name=l30 lab=vx1}
C {sg13g2_pr/rppd.sym} 400 150 0 0 {name=Rx2 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 120 0 1 {name=l31 lab=vx1}
C {lab_pin.sym} 400 180 0 1 {name=l32 lab=tx}
C {sym/pmos.sym} 650 150 0 0 {name=Mpx model=sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u spiceprefix=X}
C {lab_pin.sym} 670 120 0 1 {name=l33 lab=xref}
C {lab_pin.sym} 630 150 0 0 {name=l34 lab=xref}
C {lab_pin.sym} 670 180 0 1 {name=l35 lab=tx}
C {lab_pin.sym} 670 150 0 1 {name=l36 lab=tx}
T {Mpx runs at the pair current density, so the} 160 200 0 0 0.15 0.15 {}
T {tail keeps the drop across Rx at every corner} 160 215 0 0 0.15 0.15 {}
T {output reference oref = 5/12 vdd, 16 uA} 200 320 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=Ro1 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 200 430 0 1 {name=l38 lab=vo1}
C {sg13g2_pr/rppd.sym} 300 400 0 0 {name=Ro2 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 1 {name=l39 lab=vo1}
C {lab_pin.sym} 300 430 0 1 {name=l40 lab=vo2}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=Ro3 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 1 {name=l41 lab=vo2}
C {lab_pin.sym} 400 430 0 1 {name=l42 lab=vo3}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=Ro4 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 1 {name=l43 lab=vo3}
C {lab_pin.sym} 500 430 0 1 {name=l44 lab=vo4}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=Ro5 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 1 {name=l45 lab=vo4}
C {lab_pin.sym} 600 430 0 1 {name=l46 lab=vo5}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=Ro6 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 1 {name=l47 lab=vo5}
C {lab_pin.sym} 700 430 0 1 {name=l48 lab=vo6}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=Ro7 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 1 {name=l49 lab=vo6}
C {lab_pin.sym} 800 430 0 1 {name=l50 lab=oref}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=Ro8 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 1 {name=l51 lab=oref}
C {lab_pin.sym} 900 430 0 1 {name=l52 lab=vo8}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=Ro9 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 1 {name=l53 lab=vo8}
C {lab_pin.sym} 1000 430 0 1 {name=l54 lab=vo9}
C {sg13g2_pr/rppd.sym} 1100 400 0 0 {name=Ro10 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 370 0 1 {name=l55 lab=vo9}
C {lab_pin.sym} 1100 430 0 1 {name=l56 lab=vo10}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=Ro11 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 1 {name=l57 lab=vo10}
C {lab_pin.sym} 1200 430 0 1 {name=l58 lab=vo11}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=Ro12 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 1 {name=l59 lab=vo11}
C {lab_pin.sym} 1300 430 0 1 {name=l60 lab=vss}
T {drives capacitors only, but recharges the Cs and C2 plates every cycle} 160 450 0 0 0.15 0.15 {}
T {and must settle before the first reset ends: 18 kOhm source} 160 465 0 0 0.15 0.15 {}
T {replica half at 1/12, sets vbias} 1600 -180 0 0 0.25 0.25 {}
C {sym/pmos.sym} 1600 -100 0 0 {name=Mtr model=sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l61 lab=tailr}
C {lab_pin.sym} 1580 -100 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 1620 -70 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1620 -100 0 1 {name=l64 lab=vdd}
C {sym/pmos.sym} 1800 -100 0 0 {name=Mpr model=sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l65 lab=vbias}
C {lab_pin.sym} 1780 -100 0 0 {name=l66 lab=xref}
C {lab_pin.sym} 1820 -70 0 1 {name=l67 lab=tailr}
C {lab_pin.sym} 1820 -100 0 1 {name=l68 lab=tailr}
C {sym/nmos.sym} 1800 50 0 0 {name=Mcr model=sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 1820 20 0 1 {name=l69 lab=vbias}
C {lab_pin.sym} 1780 50 0 0 {name=l70 lab=vcasc}
C {lab_pin.sym} 1820 80 0 1 {name=l71 lab=nr}
C {lab_pin.sym} 1820 50 0 1 {name=l72 lab=vss}
C {sym/nmos.sym} 1800 200 0 0 {name=Mnr model=sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l73 lab=nr}
C {lab_pin.sym} 1780 200 0 0 {name=l74 lab=vbias}
C {lab_pin.sym} 1820 230 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1820 200 0 1 {name=l76 lab=vss}
T {cascoded diode, so Mnr sits at the} 1860 200 0 0 0.15 0.15 {}
T {drain voltage of the OTA loads} 1860 215 0 0 0.15 0.15 {}
T {OTA} 2200 -180 0 0 0.25 0.25 {}
C {sym/pmos.sym} 2200 -100 0 0 {name=Mtail model=sg13_lv_pmos w=48u l=1u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 2180 -100 0 0 {name=l78 lab=pbias}
C {lab_pin.sym} 2220 -70 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2220 -100 0 1 {name=l80 lab=vdd}
T {48 uA, L = 1u for a low vdsat} 2160 -50 0 0 0.15 0.15 {}
C {sym/pmos.sym} 2400 -100 0 0 {name=M1 model=sg13_lv_pmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 2380 -100 0 0 {name=l82 lab=xp}
C {lab_pin.sym} 2420 -70 0 1 {name=l83 lab=tail}
C {lab_pin.sym} 2420 -100 0 1 {name=l84 lab=tail}
C {sym/pmos.sym} 2600 -100 0 0 {name=M2 model=sg13_lv_pmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 2580 -100 0 0 {name=l86 lab=xn}
C {lab_pin.sym} 2620 -70 0 1 {name=l87 lab=tail}
C {lab_pin.sym} 2620 -100 0 1 {name=l88 lab=tail}
T {pair in its own well, weak inversion} 2360 -50 0 0 0.15 0.15 {}
C {sym/nmos.sym} 2400 50 0 0 {name=M7 model=sg13_lv_nmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u spiceprefix=X}
C {lab_pin.sym} 2420 20 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 2380 50 0 0 {name=l90 lab=vcasc}
C {lab_pin.sym} 2420 80 0 1 {name=l91 lab=sp}
C {lab_pin.sym} 2420 50 0 1 {name=l92 lab=vss}
C {sym/nmos.sym} 2600 50 0 0 {name=M8 model=sg13_lv_nmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u spiceprefix=X}
C {lab_pin.sym} 2620 20 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 2580 50 0 0 {name=l94 lab=vcasc}
C {lab_pin.sym} 2620 80 0 1 {name=l95 lab=sn}
C {lab_pin.sym} 2620 50 0 1 {name=l96 lab=vss}
T {cascodes lift the load output resistance} 2360 100 0 0 0.15 0.15 {}
T {far above that of the pair} 2360 115 0 0 0.15 0.15 {}
C {sym/nmos.sym} 2400 200 0 0 {name=M3 model=sg13_lv_nmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l97 lab=sp}
C {lab_pin.sym} 2380 200 0 0 {name=l98 lab=vbias}
C {lab_pin.sym} 2420 230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2420 200 0 1 {name=l100 lab=vss}
C {sym/nmos.sym} 2600 200 0 0 {name=M4 model=sg13_lv_nmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l101 lab=sn}
C {lab_pin.sym} 2580 200 0 0 {name=l102 lab=vbias}
C {lab_pin.sym} 2620 230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2620 200 0 1 {name=l104 lab=vss}
C {sym/nmos.sym} 2800 200 0 0 {name=M5 model=sg13_lv_nmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l105 lab=sp}
C {lab_pin.sym} 2780 200 0 0 {name=l106 lab=cmfb}
C {lab_pin.sym} 2820 230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2820 200 0 1 {name=l108 lab=vss}
C {sym/nmos.sym} 3000 200 0 0 {name=M6 model=sg13_lv_nmos w=12u l=1u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l109 lab=sn}
C {lab_pin.sym} 2980 200 0 0 {name=l110 lab=cmfb}
C {lab_pin.sym} 3020 230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 3020 200 0 1 {name=l112 lab=vss}
T {fixed and CMFB loads share the current equally} 2360 250 0 0 0.15 0.15 {}
C {sym/pmos.sym} 3200 -100 0 0 {name=Mrp model=sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 3220 -130 0 1 {name=l113 lab=rst}
C {lab_pin.sym} 3180 -100 0 0 {name=l114 lab=rst_n}
C {lab_pin.sym} 3220 -70 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 3220 -100 0 1 {name=l116 lab=vdd}
C {sym/nmos.sym} 3200 50 0 0 {name=Mrn model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 3220 20 0 1 {name=l117 lab=rst}
C {lab_pin.sym} 3180 50 0 0 {name=l118 lab=rst_n}
C {lab_pin.sym} 3220 80 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3220 50 0 1 {name=l120 lab=vss}
C {sym/pmos.sym} 3300 -100 0 0 {name=Mrp2 model=sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 3320 -130 0 1 {name=l121 lab=rst_d_n}
C {lab_pin.sym} 3280 -100 0 0 {name=l122 lab=rst}
C {lab_pin.sym} 3320 -70 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 3320 -100 0 1 {name=l124 lab=vdd}
C {sym/nmos.sym} 3300 50 0 0 {name=Mrn2 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 3320 20 0 1 {name=l125 lab=rst_d_n}
C {lab_pin.sym} 3280 50 0 0 {name=l126 lab=rst}
C {lab_pin.sym} 3320 80 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3320 50 0 1 {name=l128 lab=vss}
T {reset inverters, the second one late so the} 3160 -180 0 0 0.15 0.15 {}
T {diode opens before Cc returns to the output} 3160 -165 0 0 0.15 0.15 {}
C {sym/nmos.sym} 3500 -100 0 0 {name=R5n model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 3520 -130 0 1 {name=l129 lab=outp}
C {lab_pin.sym} 3480 -100 0 0 {name=l130 lab=rst}
C {lab_pin.sym} 3520 -70 0 1 {name=l131 lab=outn}
C {lab_pin.sym} 3520 -100 0 1 {name=l132 lab=vss}
C {sym/pmos.sym} 3500 50 0 0 {name=R5p model=sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 3520 20 0 1 {name=l133 lab=outp}
C {lab_pin.sym} 3480 50 0 0 {name=l134 lab=rst_n}
C {lab_pin.sym} 3520 80 0 1 {name=l135 lab=outn}
C {lab_pin.sym} 3520 50 0 1 {name=l136 lab=vdd}
C {sym/nmos.sym} 3650 -100 0 0 {name=R4 model=sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 3670 -130 0 1 {name=l137 lab=outp}
C {lab_pin.sym} 3630 -100 0 0 {name=l138 lab=rst}
C {lab_pin.sym} 3670 -70 0 1 {name=l139 lab=rst_cmfb}
C {lab_pin.sym} 3670 -100 0 1 {name=l140 lab=vss}
T {in reset the outputs are shorted onto the CMFB gate, so the} 3440 100 0 0 0.15 0.15 {}
T {OTA balances itself and no current reaches a reference} 3440 115 0 0 0.15 0.15 {}
T {rst_cmfb is tied to cmfb outside, a loop break for the bench} 3440 145 0 0 0.15 0.15 {}
T {p half} 200 820 0 0 0.25 0.25 {}
C {sym/nmos.sym} 200 900 0 0 {name=S1p model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l141 lab=inp}
C {lab_pin.sym} 180 900 0 0 {name=l142 lab=phi1}
C {lab_pin.sym} 220 930 0 1 {name=l143 lab=ap}
C {lab_pin.sym} 220 900 0 1 {name=l144 lab=vss}
C {sym/nmos.sym} 350 900 0 0 {name=S2p model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 370 870 0 1 {name=l145 lab=inn}
C {lab_pin.sym} 330 900 0 0 {name=l146 lab=phi2}
C {lab_pin.sym} 370 930 0 1 {name=l147 lab=ap}
C {lab_pin.sym} 370 900 0 1 {name=l148 lab=vss}
T {input switches open after the summing-node switches} 160 950 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 900 0 0 {name=C1p0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 500 870 0 1 {name=l149 lab=xp}
C {lab_pin.sym} 500 930 0 1 {name=l150 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 580 900 0 0 {name=C1p1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 580 870 0 1 {name=l151 lab=xp}
C {lab_pin.sym} 580 930 0 1 {name=l152 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 660 900 0 0 {name=C1p2 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 660 870 0 1 {name=l153 lab=xp}
C {lab_pin.sym} 660 930 0 1 {name=l154 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 740 900 0 0 {name=C1p3 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l155 lab=xp}
C {lab_pin.sym} 740 930 0 1 {name=l156 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 820 900 0 0 {name=C1p4 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l157 lab=xp}
C {lab_pin.sym} 820 930 0 1 {name=l158 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=C1p5 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l159 lab=xp}
C {lab_pin.sym} 900 930 0 1 {name=l160 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 980 900 0 0 {name=C1p6 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 980 870 0 1 {name=l161 lab=xp}
C {lab_pin.sym} 980 930 0 1 {name=l162 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 1060 900 0 0 {name=C1p7 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1060 870 0 1 {name=l163 lab=xp}
C {lab_pin.sym} 1060 930 0 1 {name=l164 lab=ap}
C {sym/nmos.sym} 200 1100 0 0 {name=S3p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 220 1070 0 1 {name=l165 lab=oref}
C {lab_pin.sym} 180 1100 0 0 {name=l166 lab=phi1}
C {lab_pin.sym} 220 1130 0 1 {name=l167 lab=bp}
C {lab_pin.sym} 220 1100 0 1 {name=l168 lab=vss}
C {sym/nmos.sym} 350 1100 0 0 {name=S4p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 370 1070 0 1 {name=l169 lab=outp}
C {lab_pin.sym} 330 1100 0 0 {name=l170 lab=phi2}
C {lab_pin.sym} 370 1130 0 1 {name=l171 lab=bp}
C {lab_pin.sym} 370 1100 0 1 {name=l172 lab=vss}
C {sym/pmos.sym} 500 1100 0 0 {name=S5p model=sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l173 lab=outp}
C {lab_pin.sym} 480 1100 0 0 {name=l174 lab=phi2_b}
C {lab_pin.sym} 520 1130 0 1 {name=l175 lab=bp}
C {lab_pin.sym} 520 1100 0 1 {name=l176 lab=vdd}
T {full-swing feedback switch} 310 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 650 1100 0 0 {name=C2p model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 650 1070 0 1 {name=l177 lab=xp}
C {lab_pin.sym} 650 1130 0 1 {name=l178 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 750 1100 0 0 {name=Chp0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 750 1070 0 1 {name=l179 lab=hp}
C {lab_pin.sym} 750 1130 0 1 {name=l180 lab=hold_outp}
C {sg13g2_pr/cap_cmim.sym} 830 1100 0 0 {name=Chp1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 830 1070 0 1 {name=l181 lab=hp}
C {lab_pin.sym} 830 1130 0 1 {name=l182 lab=hold_outp}
T {output plates tied to the output outside} 710 1150 0 0 0.15 0.15 {}
C {sym/nmos.sym} 1000 1100 0 0 {name=S6p model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=l183 lab=hp}
C {lab_pin.sym} 980 1100 0 0 {name=l184 lab=phi1a}
C {lab_pin.sym} 1020 1130 0 1 {name=l185 lab=xp}
C {lab_pin.sym} 1020 1100 0 1 {name=l186 lab=vss}
T {1u for a pole above 1 GHz} 940 1150 0 0 0.15 0.15 {}
C {sym/nmos.sym} 1150 1100 0 0 {name=S7p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1170 1070 0 1 {name=l187 lab=xref}
C {lab_pin.sym} 1130 1100 0 0 {name=l188 lab=phi2a}
C {lab_pin.sym} 1170 1130 0 1 {name=l189 lab=hp}
C {lab_pin.sym} 1170 1100 0 1 {name=l190 lab=vss}
T {precharge sets the summing-node level} 1100 1150 0 0 0.15 0.15 {}
T {switched-capacitor CMFB, Cs = 2 Cc so a refresh removes 2/3 of the error} 160 1230 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1300 0 0 {name=Ccp0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 1 {name=l191 lab=cc_cmfb}
C {lab_pin.sym} 200 1330 0 1 {name=l192 lab=cp}
C {sym/nmos.sym} -100 1300 0 0 {name=R6np model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} -80 1270 0 1 {name=l193 lab=outp}
C {lab_pin.sym} -120 1300 0 0 {name=l194 lab=rst_d_n}
C {lab_pin.sym} -80 1330 0 1 {name=l195 lab=cp}
C {lab_pin.sym} -80 1300 0 1 {name=l196 lab=vss}
C {sym/pmos.sym} -100 1450 0 0 {name=R6pp model=sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} -80 1420 0 1 {name=l197 lab=outp}
C {lab_pin.sym} -120 1450 0 0 {name=l198 lab=rst}
C {lab_pin.sym} -80 1480 0 1 {name=l199 lab=cp}
C {lab_pin.sym} -80 1450 0 1 {name=l200 lab=vdd}
C {sym/nmos.sym} 50 1300 0 0 {name=R2p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 70 1270 0 1 {name=l201 lab=oref}
C {lab_pin.sym} 30 1300 0 0 {name=l202 lab=rst}
C {lab_pin.sym} 70 1330 0 1 {name=l203 lab=cp}
C {lab_pin.sym} 70 1300 0 1 {name=l204 lab=vss}
T {Cc leaves the output in reset and} -140 1500 0 0 0.15 0.15 {}
T {is preset to oref - cmfb} -140 1515 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 1300 0 0 {name=Csp0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1270 0 1 {name=l205 lab=sp_b}
C {lab_pin.sym} 300 1330 0 1 {name=l206 lab=sp_t}
C {sg13g2_pr/cap_cmim.sym} 380 1300 0 0 {name=Csp1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 380 1270 0 1 {name=l207 lab=sp_b}
C {lab_pin.sym} 380 1330 0 1 {name=l208 lab=sp_t}
C {sym/nmos.sym} 500 1300 0 0 {name=S8p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l209 lab=oref}
C {lab_pin.sym} 480 1300 0 0 {name=l210 lab=phi1}
C {lab_pin.sym} 520 1330 0 1 {name=l211 lab=sp_t}
C {lab_pin.sym} 520 1300 0 1 {name=l212 lab=vss}
C {sym/nmos.sym} 650 1300 0 0 {name=S9p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 670 1270 0 1 {name=l213 lab=vbias}
C {lab_pin.sym} 630 1300 0 0 {name=l214 lab=phi1}
C {lab_pin.sym} 670 1330 0 1 {name=l215 lab=sp_b}
C {lab_pin.sym} 670 1300 0 1 {name=l216 lab=vss}
C {sym/nmos.sym} 800 1300 0 0 {name=S10p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l217 lab=cp}
C {lab_pin.sym} 780 1300 0 0 {name=l218 lab=phi2}
C {lab_pin.sym} 820 1330 0 1 {name=l219 lab=sp_t}
C {lab_pin.sym} 820 1300 0 1 {name=l220 lab=vss}
C {sym/nmos.sym} 950 1300 0 0 {name=S11p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 970 1270 0 1 {name=l221 lab=cmfb}
C {lab_pin.sym} 930 1300 0 0 {name=l222 lab=phi2}
C {lab_pin.sym} 970 1330 0 1 {name=l223 lab=sp_b}
C {lab_pin.sym} 970 1300 0 1 {name=l224 lab=vss}
C {sym/nmos.sym} 1100 1300 0 0 {name=R1p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 1 {name=l225 lab=xref}
C {lab_pin.sym} 1080 1300 0 0 {name=l226 lab=rst}
C {lab_pin.sym} 1120 1330 0 1 {name=l227 lab=xp}
C {lab_pin.sym} 1120 1300 0 1 {name=l228 lab=vss}
C {sym/nmos.sym} 1250 1300 0 0 {name=R3p model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1270 1270 0 1 {name=l229 lab=xref}
C {lab_pin.sym} 1230 1300 0 0 {name=l230 lab=rst}
C {lab_pin.sym} 1270 1330 0 1 {name=l231 lab=hp}
C {lab_pin.sym} 1270 1300 0 1 {name=l232 lab=vss}
T {reset presets the hold island} 1060 1350 0 0 0.15 0.15 {}
T {n half} 200 1520 0 0 0.25 0.25 {}
C {sym/nmos.sym} 200 1600 0 0 {name=S1n model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l233 lab=inn}
C {lab_pin.sym} 180 1600 0 0 {name=l234 lab=phi1}
C {lab_pin.sym} 220 1630 0 1 {name=l235 lab=an}
C {lab_pin.sym} 220 1600 0 1 {name=l236 lab=vss}
C {sym/nmos.sym} 350 1600 0 0 {name=S2n model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 370 1570 0 1 {name=l237 lab=inp}
C {lab_pin.sym} 330 1600 0 0 {name=l238 lab=phi2}
C {lab_pin.sym} 370 1630 0 1 {name=l239 lab=an}
C {lab_pin.sym} 370 1600 0 1 {name=l240 lab=vss}
T {input switches open after the summing-node switches} 160 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 1600 0 0 {name=C1n0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1570 0 1 {name=l241 lab=xn}
C {lab_pin.sym} 500 1630 0 1 {name=l242 lab=an}
C {sg13g2_pr/cap_cmim.sym} 580 1600 0 0 {name=C1n1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 580 1570 0 1 {name=l243 lab=xn}
C {lab_pin.sym} 580 1630 0 1 {name=l244 lab=an}
C {sg13g2_pr/cap_cmim.sym} 660 1600 0 0 {name=C1n2 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 660 1570 0 1 {name=l245 lab=xn}
C {lab_pin.sym} 660 1630 0 1 {name=l246 lab=an}
C {sg13g2_pr/cap_cmim.sym} 740 1600 0 0 {name=C1n3 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 740 1570 0 1 {name=l247 lab=xn}
C {lab_pin.sym} 740 1630 0 1 {name=l248 lab=an}
C {sg13g2_pr/cap_cmim.sym} 820 1600 0 0 {name=C1n4 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l249 lab=xn}
C {lab_pin.sym} 820 1630 0 1 {name=l250 lab=an}
C {sg13g2_pr/cap_cmim.sym} 900 1600 0 0 {name=C1n5 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1570 0 1 {name=l251 lab=xn}
C {lab_pin.sym} 900 1630 0 1 {name=l252 lab=an}
C {sg13g2_pr/cap_cmim.sym} 980 1600 0 0 {name=C1n6 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l253 lab=xn}
C {lab_pin.sym} 980 1630 0 1 {name=l254 lab=an}
C {sg13g2_pr/cap_cmim.sym} 1060 1600 0 0 {name=C1n7 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l255 lab=xn}
C {lab_pin.sym} 1060 1630 0 1 {name=l256 lab=an}
C {sym/nmos.sym} 200 1800 0 0 {name=S3n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l257 lab=oref}
C {lab_pin.sym} 180 1800 0 0 {name=l258 lab=phi1}
C {lab_pin.sym} 220 1830 0 1 {name=l259 lab=bn}
C {lab_pin.sym} 220 1800 0 1 {name=l260 lab=vss}
C {sym/nmos.sym} 350 1800 0 0 {name=S4n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 370 1770 0 1 {name=l261 lab=outn}
C {lab_pin.sym} 330 1800 0 0 {name=l262 lab=phi2}
C {lab_pin.sym} 370 1830 0 1 {name=l263 lab=bn}
C {lab_pin.sym} 370 1800 0 1 {name=l264 lab=vss}
C {sym/pmos.sym} 500 1800 0 0 {name=S5n model=sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l265 lab=outn}
C {lab_pin.sym} 480 1800 0 0 {name=l266 lab=phi2_b}
C {lab_pin.sym} 520 1830 0 1 {name=l267 lab=bn}
C {lab_pin.sym} 520 1800 0 1 {name=l268 lab=vdd}
T {full-swing feedback switch} 310 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 650 1800 0 0 {name=C2n model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 650 1770 0 1 {name=l269 lab=xn}
C {lab_pin.sym} 650 1830 0 1 {name=l270 lab=bn}
C {sg13g2_pr/cap_cmim.sym} 750 1800 0 0 {name=Chn0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 750 1770 0 1 {name=l271 lab=hn}
C {lab_pin.sym} 750 1830 0 1 {name=l272 lab=hold_outn}
C {sg13g2_pr/cap_cmim.sym} 830 1800 0 0 {name=Chn1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 830 1770 0 1 {name=l273 lab=hn}
C {lab_pin.sym} 830 1830 0 1 {name=l274 lab=hold_outn}
T {output plates tied to the output outside} 710 1850 0 0 0.15 0.15 {}
C {sym/nmos.sym} 1000 1800 0 0 {name=S6n model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l275 lab=hn}
C {lab_pin.sym} 980 1800 0 0 {name=l276 lab=phi1a}
C {lab_pin.sym} 1020 1830 0 1 {name=l277 lab=xn}
C {lab_pin.sym} 1020 1800 0 1 {name=l278 lab=vss}
T {1u for a pole above 1 GHz} 940 1850 0 0 0.15 0.15 {}
C {sym/nmos.sym} 1150 1800 0 0 {name=S7n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1170 1770 0 1 {name=l279 lab=xref}
C {lab_pin.sym} 1130 1800 0 0 {name=l280 lab=phi2a}
C {lab_pin.sym} 1170 1830 0 1 {name=l281 lab=hn}
C {lab_pin.sym} 1170 1800 0 1 {name=l282 lab=vss}
T {precharge sets the summing-node level} 1100 1850 0 0 0.15 0.15 {}
T {switched-capacitor CMFB, Cs = 2 Cc so a refresh removes 2/3 of the error} 160 1930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 2000 0 0 {name=Ccn0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1970 0 1 {name=l283 lab=cc_cmfb}
C {lab_pin.sym} 200 2030 0 1 {name=l284 lab=cn}
C {sym/nmos.sym} -100 2000 0 0 {name=R6nn model=sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} -80 1970 0 1 {name=l285 lab=outn}
C {lab_pin.sym} -120 2000 0 0 {name=l286 lab=rst_d_n}
C {lab_pin.sym} -80 2030 0 1 {name=l287 lab=cn}
C {lab_pin.sym} -80 2000 0 1 {name=l288 lab=vss}
C {sym/pmos.sym} -100 2150 0 0 {name=R6pn model=sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} -80 2120 0 1 {name=l289 lab=outn}
C {lab_pin.sym} -120 2150 0 0 {name=l290 lab=rst}
C {lab_pin.sym} -80 2180 0 1 {name=l291 lab=cn}
C {lab_pin.sym} -80 2150 0 1 {name=l292 lab=vdd}
C {sym/nmos.sym} 50 2000 0 0 {name=R2n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 70 1970 0 1 {name=l293 lab=oref}
C {lab_pin.sym} 30 2000 0 0 {name=l294 lab=rst}
C {lab_pin.sym} 70 2030 0 1 {name=l295 lab=cn}
C {lab_pin.sym} 70 2000 0 1 {name=l296 lab=vss}
T {Cc leaves the output in reset and} -140 2200 0 0 0.15 0.15 {}
T {is preset to oref - cmfb} -140 2215 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 2000 0 0 {name=Csn0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1970 0 1 {name=l297 lab=sn_b}
C {lab_pin.sym} 300 2030 0 1 {name=l298 lab=sn_t}
C {sg13g2_pr/cap_cmim.sym} 380 2000 0 0 {name=Csn1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 380 1970 0 1 {name=l299 lab=sn_b}
C {lab_pin.sym} 380 2030 0 1 {name=l300 lab=sn_t}
C {sym/nmos.sym} 500 2000 0 0 {name=S8n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l301 lab=oref}
C {lab_pin.sym} 480 2000 0 0 {name=l302 lab=phi1}
C {lab_pin.sym} 520 2030 0 1 {name=l303 lab=sn_t}
C {lab_pin.sym} 520 2000 0 1 {name=l304 lab=vss}
C {sym/nmos.sym} 650 2000 0 0 {name=S9n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 670 1970 0 1 {name=l305 lab=vbias}
C {lab_pin.sym} 630 2000 0 0 {name=l306 lab=phi1}
C {lab_pin.sym} 670 2030 0 1 {name=l307 lab=sn_b}
C {lab_pin.sym} 670 2000 0 1 {name=l308 lab=vss}
C {sym/nmos.sym} 800 2000 0 0 {name=S10n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 820 1970 0 1 {name=l309 lab=cn}
C {lab_pin.sym} 780 2000 0 0 {name=l310 lab=phi2}
C {lab_pin.sym} 820 2030 0 1 {name=l311 lab=sn_t}
C {lab_pin.sym} 820 2000 0 1 {name=l312 lab=vss}
C {sym/nmos.sym} 950 2000 0 0 {name=S11n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 970 1970 0 1 {name=l313 lab=cmfb}
C {lab_pin.sym} 930 2000 0 0 {name=l314 lab=phi2}
C {lab_pin.sym} 970 2030 0 1 {name=l315 lab=sn_b}
C {lab_pin.sym} 970 2000 0 1 {name=l316 lab=vss}
C {sym/nmos.sym} 1100 2000 0 0 {name=R1n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1120 1970 0 1 {name=l317 lab=xref}
C {lab_pin.sym} 1080 2000 0 0 {name=l318 lab=rst}
C {lab_pin.sym} 1120 2030 0 1 {name=l319 lab=xn}
C {lab_pin.sym} 1120 2000 0 1 {name=l320 lab=vss}
C {sym/nmos.sym} 1250 2000 0 0 {name=R3n model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1270 1970 0 1 {name=l321 lab=xref}
C {lab_pin.sym} 1230 2000 0 0 {name=l322 lab=rst}
C {lab_pin.sym} 1270 2030 0 1 {name=l323 lab=hn}
C {lab_pin.sym} 1270 2000 0 1 {name=l324 lab=vss}
T {reset presets the hold island} 1060 2050 0 0 0.15 0.15 {}
T {dummies of the C1, C2 and hold array, both plates on vss} 160 2220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 200 2300 0 0 {name=Cd0 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2270 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 200 2330 0 1 {name=l326 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 2300 0 0 {name=Cd1 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 280 2270 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 280 2330 0 1 {name=l328 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2300 0 0 {name=Cd2 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 360 2270 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 360 2330 0 1 {name=l330 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 2300 0 0 {name=Cd3 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 440 2270 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 440 2330 0 1 {name=l332 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 2300 0 0 {name=Cd4 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2270 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 520 2330 0 1 {name=l334 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2300 0 0 {name=Cd5 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2270 0 1 {name=l335 lab=vss}
C {lab_pin.sym} 600 2330 0 1 {name=l336 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 2300 0 0 {name=Cd6 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 680 2270 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 680 2330 0 1 {name=l338 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 2300 0 0 {name=Cd7 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 760 2270 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 760 2330 0 1 {name=l340 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 2300 0 0 {name=Cd8 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 840 2270 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 840 2330 0 1 {name=l342 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 2300 0 0 {name=Cd9 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 920 2270 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 920 2330 0 1 {name=l344 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 2300 0 0 {name=Cd10 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2270 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 1000 2330 0 1 {name=l346 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 2400 0 0 {name=Cd11 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2370 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 200 2430 0 1 {name=l348 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 2400 0 0 {name=Cd12 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 280 2370 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 280 2430 0 1 {name=l350 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2400 0 0 {name=Cd13 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 360 2370 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 360 2430 0 1 {name=l352 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 2400 0 0 {name=Cd14 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 440 2370 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 440 2430 0 1 {name=l354 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 2400 0 0 {name=Cd15 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 520 2430 0 1 {name=l356 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2400 0 0 {name=Cd16 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 600 2370 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 600 2430 0 1 {name=l358 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 2400 0 0 {name=Cd17 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 680 2370 0 1 {name=l359 lab=vss}
C {lab_pin.sym} 680 2430 0 1 {name=l360 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 2400 0 0 {name=Cd18 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 760 2370 0 1 {name=l361 lab=vss}
C {lab_pin.sym} 760 2430 0 1 {name=l362 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 2400 0 0 {name=Cd19 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 840 2370 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 840 2430 0 1 {name=l364 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 2400 0 0 {name=Cd20 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l365 lab=vss}
C {lab_pin.sym} 920 2430 0 1 {name=l366 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 2400 0 0 {name=Cd21 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2370 0 1 {name=l367 lab=vss}
C {lab_pin.sym} 1000 2430 0 1 {name=l368 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 2500 0 0 {name=Cd22 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 200 2470 0 1 {name=l369 lab=vss}
C {lab_pin.sym} 200 2530 0 1 {name=l370 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 280 2500 0 0 {name=Cd23 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 280 2470 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 280 2530 0 1 {name=l372 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 360 2500 0 0 {name=Cd24 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 360 2470 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 360 2530 0 1 {name=l374 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 2500 0 0 {name=Cd25 model=cap_cmim w=4.03u l=4.03u m=1 spiceprefix=X}
C {lab_pin.sym} 440 2470 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 440 2530 0 1 {name=l376 lab=vss}
