v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clockgen.sch    nonoverlapping phases and latch strobe
typed out by scripts/schematics/clockgen.py, edit the script and not this file} 140 -380 0 0 0.4 0.4 {}
C {iopin.sym} 140 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} 140 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} 140 -180 0 0 {name=p3 lab=clk}
C {ipin.sym} 140 -160 0 0 {name=p4 lab=cds_en}
C {opin.sym} 140 -140 0 0 {name=p5 lab=phi1}
C {opin.sym} 140 -120 0 0 {name=p6 lab=phi1_b}
C {opin.sym} 140 -100 0 0 {name=p7 lab=phi1a}
C {opin.sym} 140 -80 0 0 {name=p8 lab=phi1a_b}
C {opin.sym} 140 -60 0 0 {name=p9 lab=phi2}
C {opin.sym} 140 -40 0 0 {name=p10 lab=phi2_b}
C {opin.sym} 140 -20 0 0 {name=p11 lab=phi2a}
C {opin.sym} 140 0 0 0 {name=p12 lab=phi2a_b}
C {opin.sym} 140 20 0 0 {name=p13 lab=lclk}
T {clock input buffers, L 0.8 to delay the phases behind lclk} 400 -220 0 0 0.3 0.3 {}
C {sym/pmos.sym} 400 -100 0 0 {name=MPCB model=sg13_lv_pmos w=0.45u l=0.8u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l1 lab=clk_b}
C {lab_pin.sym} 380 -100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 420 -70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=l4 lab=vdd}
C {sym/nmos.sym} 400 0 0 0 {name=MNCB model=sg13_lv_nmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=clk_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {sym/pmos.sym} 650 -100 0 0 {name=MPCD model=sg13_lv_pmos w=0.45u l=0.8u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 670 -130 0 1 {name=l9 lab=clk_d}
C {lab_pin.sym} 630 -100 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 670 -70 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 670 -100 0 1 {name=l12 lab=vdd}
C {sym/nmos.sym} 650 0 0 0 {name=MNCD model=sg13_lv_nmos w=0.3u l=0.8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 670 -30 0 1 {name=l13 lab=clk_d}
C {lab_pin.sym} 630 0 0 0 {name=l14 lab=clk_b}
C {lab_pin.sym} 670 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 670 0 0 1 {name=l16 lab=vss}
T {strobe, clk and cds_en, two gates from clk so it leads phi2} 1000 -220 0 0 0.3 0.3 {}
C {sym/pmos.sym} 1000 -100 0 0 {name=MPLKA model=sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l17 lab=lclk_n}
C {lab_pin.sym} 980 -100 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 1020 -70 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1020 -100 0 1 {name=l20 lab=vdd}
C {sym/pmos.sym} 1200 -100 0 0 {name=MPLKB model=sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l21 lab=lclk_n}
C {lab_pin.sym} 1180 -100 0 0 {name=l22 lab=cds_en}
C {lab_pin.sym} 1220 -70 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 -100 0 1 {name=l24 lab=vdd}
C {sym/nmos.sym} 1000 0 0 0 {name=MNLKA model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l25 lab=lclk_n}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 1020 30 0 1 {name=l27 lab=slk}
C {lab_pin.sym} 1020 0 0 1 {name=l28 lab=vss}
C {sym/nmos.sym} 1000 100 0 0 {name=MNLKB model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l29 lab=slk}
C {lab_pin.sym} 980 100 0 0 {name=l30 lab=cds_en}
C {lab_pin.sym} 1020 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l32 lab=vss}
C {sym/pmos.sym} 1400 -100 0 0 {name=MPLK model=sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l33 lab=lclk}
C {lab_pin.sym} 1380 -100 0 0 {name=l34 lab=lclk_n}
C {lab_pin.sym} 1420 -70 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1420 -100 0 1 {name=l36 lab=vdd}
C {sym/nmos.sym} 1400 0 0 0 {name=MNLK model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l37 lab=lclk}
C {lab_pin.sym} 1380 0 0 0 {name=l38 lab=lclk_n}
C {lab_pin.sym} 1420 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l40 lab=vss}
T {phase 1 nonoverlap gate, fed back from the other phase output} 400 180 0 0 0.3 0.3 {}
C {sym/pmos.sym} 400 300 0 0 {name=MPNR1A model=sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l41 lab=snr1}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=clk_b}
C {lab_pin.sym} 420 330 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l44 lab=vdd}
C {sym/pmos.sym} 400 400 0 0 {name=MPNR1B model=sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l45 lab=n1}
C {lab_pin.sym} 380 400 0 0 {name=l46 lab=phi2}
C {lab_pin.sym} 420 430 0 1 {name=l47 lab=snr1}
C {lab_pin.sym} 420 400 0 1 {name=l48 lab=vdd}
C {sym/nmos.sym} 400 500 0 0 {name=MNNR1A model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l49 lab=n1}
C {lab_pin.sym} 380 500 0 0 {name=l50 lab=clk_b}
C {lab_pin.sym} 420 530 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 420 500 0 1 {name=l52 lab=vss}
C {sym/nmos.sym} 600 500 0 0 {name=MNNR1B model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l53 lab=n1}
C {lab_pin.sym} 580 500 0 0 {name=l54 lab=phi2}
C {lab_pin.sym} 620 530 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l56 lab=vss}
T {delay to the advanced tap, L 0.3} 900 180 0 0 0.3 0.3 {}
C {sym/pmos.sym} 900 300 0 0 {name=MPD11 model=sg13_lv_pmos w=0.45u l=0.3u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l57 lab=d11}
C {lab_pin.sym} 880 300 0 0 {name=l58 lab=n1}
C {lab_pin.sym} 920 330 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l60 lab=vdd}
C {sym/nmos.sym} 900 400 0 0 {name=MND11 model=sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l61 lab=d11}
C {lab_pin.sym} 880 400 0 0 {name=l62 lab=n1}
C {lab_pin.sym} 920 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l64 lab=vss}
C {sym/pmos.sym} 1150 300 0 0 {name=MPD12 model=sg13_lv_pmos w=0.45u l=0.3u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1170 270 0 1 {name=l65 lab=e1}
C {lab_pin.sym} 1130 300 0 0 {name=l66 lab=d11}
C {lab_pin.sym} 1170 330 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1170 300 0 1 {name=l68 lab=vdd}
C {sym/nmos.sym} 1150 400 0 0 {name=MND12 model=sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1170 370 0 1 {name=l69 lab=e1}
C {lab_pin.sym} 1130 400 0 0 {name=l70 lab=d11}
C {lab_pin.sym} 1170 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1170 400 0 1 {name=l72 lab=vss}
T {advance, L 0.6, about 0.45 ns at every corner} 1400 180 0 0 0.3 0.3 {}
C {sym/pmos.sym} 1400 300 0 0 {name=MPD13 model=sg13_lv_pmos w=0.45u l=0.6u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l73 lab=d13}
C {lab_pin.sym} 1380 300 0 0 {name=l74 lab=e1}
C {lab_pin.sym} 1420 330 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1420 300 0 1 {name=l76 lab=vdd}
C {sym/nmos.sym} 1400 400 0 0 {name=MND13 model=sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l77 lab=d13}
C {lab_pin.sym} 1380 400 0 0 {name=l78 lab=e1}
C {lab_pin.sym} 1420 430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=l80 lab=vss}
C {sym/pmos.sym} 1650 300 0 0 {name=MPD14 model=sg13_lv_pmos w=0.45u l=0.6u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1670 270 0 1 {name=l81 lab=l1}
C {lab_pin.sym} 1630 300 0 0 {name=l82 lab=d13}
C {lab_pin.sym} 1670 330 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1670 300 0 1 {name=l84 lab=vdd}
C {sym/nmos.sym} 1650 400 0 0 {name=MND14 model=sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1670 370 0 1 {name=l85 lab=l1}
C {lab_pin.sym} 1630 400 0 0 {name=l86 lab=d13}
C {lab_pin.sym} 1670 430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1670 400 0 1 {name=l88 lab=vss}
T {phase gates, the same stack in both so rising edges match} 1900 180 0 0 0.3 0.3 {}
C {sym/pmos.sym} 1900 300 0 0 {name=MPGA1A model=sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l89 lab=pa1_n}
C {lab_pin.sym} 1880 300 0 0 {name=l90 lab=e1}
C {lab_pin.sym} 1920 330 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1920 300 0 1 {name=l92 lab=vdd}
C {sym/pmos.sym} 2100 300 0 0 {name=MPGA1B model=sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l93 lab=pa1_n}
C {lab_pin.sym} 2080 300 0 0 {name=l94 lab=l1}
C {lab_pin.sym} 2120 330 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2120 300 0 1 {name=l96 lab=vdd}
C {sym/nmos.sym} 1900 400 0 0 {name=MNGA1A model=sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l97 lab=pa1_n}
C {lab_pin.sym} 1880 400 0 0 {name=l98 lab=e1}
C {lab_pin.sym} 1920 430 0 1 {name=l99 lab=sga1}
C {lab_pin.sym} 1920 400 0 1 {name=l100 lab=vss}
C {sym/nmos.sym} 1900 500 0 0 {name=MNGA1B model=sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l101 lab=sga1}
C {lab_pin.sym} 1880 500 0 0 {name=l102 lab=l1}
C {lab_pin.sym} 1920 530 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1920 500 0 1 {name=l104 lab=vss}
C {sym/pmos.sym} 1900 650 0 0 {name=MPGL1A model=sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1920 620 0 1 {name=l105 lab=pl1_n}
C {lab_pin.sym} 1880 650 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1920 680 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1920 650 0 1 {name=l108 lab=vdd}
C {sym/pmos.sym} 2100 650 0 0 {name=MPGL1B model=sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 2120 620 0 1 {name=l109 lab=pl1_n}
C {lab_pin.sym} 2080 650 0 0 {name=l110 lab=l1}
C {lab_pin.sym} 2120 680 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2120 650 0 1 {name=l112 lab=vdd}
C {sym/nmos.sym} 1900 750 0 0 {name=MNGL1A model=sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1920 720 0 1 {name=l113 lab=pl1_n}
C {lab_pin.sym} 1880 750 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1920 780 0 1 {name=l115 lab=sgl1}
C {lab_pin.sym} 1920 750 0 1 {name=l116 lab=vss}
C {sym/nmos.sym} 1900 850 0 0 {name=MNGL1B model=sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1920 820 0 1 {name=l117 lab=sgl1}
C {lab_pin.sym} 1880 850 0 0 {name=l118 lab=l1}
C {lab_pin.sym} 1920 880 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1920 850 0 1 {name=l120 lab=vss}
T {true and complement drivers, pass gate matches the inverter} 2400 180 0 0 0.3 0.3 {}
T {drivers 0.6/1.2 for 60 fF of switch gates} 2900 220 0 0 0.2 0.2 {}
C {sym/nmos.sym} 2400 300 0 0 {name=MNTPHI1A model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l121 lab=phi1a_t}
C {lab_pin.sym} 2380 300 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 2420 330 0 1 {name=l123 lab=pa1_n}
C {lab_pin.sym} 2420 300 0 1 {name=l124 lab=vss}
C {sym/pmos.sym} 2400 400 0 0 {name=MPTPHI1A model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l125 lab=phi1a_t}
C {lab_pin.sym} 2380 400 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 2420 430 0 1 {name=l127 lab=pa1_n}
C {lab_pin.sym} 2420 400 0 1 {name=l128 lab=vdd}
C {sym/pmos.sym} 2650 300 0 0 {name=MPIPHI1A model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 2670 270 0 1 {name=l129 lab=phi1a_c}
C {lab_pin.sym} 2630 300 0 0 {name=l130 lab=pa1_n}
C {lab_pin.sym} 2670 330 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 2670 300 0 1 {name=l132 lab=vdd}
C {sym/nmos.sym} 2650 400 0 0 {name=MNIPHI1A model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 2670 370 0 1 {name=l133 lab=phi1a_c}
C {lab_pin.sym} 2630 400 0 0 {name=l134 lab=pa1_n}
C {lab_pin.sym} 2670 430 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2670 400 0 1 {name=l136 lab=vss}
C {sym/pmos.sym} 2900 300 0 0 {name=MPOPHI1A model=sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 2920 270 0 1 {name=l137 lab=phi1a}
C {lab_pin.sym} 2880 300 0 0 {name=l138 lab=phi1a_t}
C {lab_pin.sym} 2920 330 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2920 300 0 1 {name=l140 lab=vdd}
C {sym/nmos.sym} 2900 400 0 0 {name=MNOPHI1A model=sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 2920 370 0 1 {name=l141 lab=phi1a}
C {lab_pin.sym} 2880 400 0 0 {name=l142 lab=phi1a_t}
C {lab_pin.sym} 2920 430 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2920 400 0 1 {name=l144 lab=vss}
C {sym/pmos.sym} 3150 300 0 0 {name=MPOPHI1AB model=sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 3170 270 0 1 {name=l145 lab=phi1a_b}
C {lab_pin.sym} 3130 300 0 0 {name=l146 lab=phi1a_c}
C {lab_pin.sym} 3170 330 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 3170 300 0 1 {name=l148 lab=vdd}
C {sym/nmos.sym} 3150 400 0 0 {name=MNOPHI1AB model=sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 3170 370 0 1 {name=l149 lab=phi1a_b}
C {lab_pin.sym} 3130 400 0 0 {name=l150 lab=phi1a_c}
C {lab_pin.sym} 3170 430 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3170 400 0 1 {name=l152 lab=vss}
C {sym/nmos.sym} 2400 650 0 0 {name=MNTPHI1 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 2420 620 0 1 {name=l153 lab=phi1_t}
C {lab_pin.sym} 2380 650 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 2420 680 0 1 {name=l155 lab=pl1_n}
C {lab_pin.sym} 2420 650 0 1 {name=l156 lab=vss}
C {sym/pmos.sym} 2400 750 0 0 {name=MPTPHI1 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 2420 720 0 1 {name=l157 lab=phi1_t}
C {lab_pin.sym} 2380 750 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2420 780 0 1 {name=l159 lab=pl1_n}
C {lab_pin.sym} 2420 750 0 1 {name=l160 lab=vdd}
C {sym/pmos.sym} 2650 650 0 0 {name=MPIPHI1 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 2670 620 0 1 {name=l161 lab=phi1_c}
C {lab_pin.sym} 2630 650 0 0 {name=l162 lab=pl1_n}
C {lab_pin.sym} 2670 680 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 2670 650 0 1 {name=l164 lab=vdd}
C {sym/nmos.sym} 2650 750 0 0 {name=MNIPHI1 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 2670 720 0 1 {name=l165 lab=phi1_c}
C {lab_pin.sym} 2630 750 0 0 {name=l166 lab=pl1_n}
C {lab_pin.sym} 2670 780 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2670 750 0 1 {name=l168 lab=vss}
C {sym/pmos.sym} 2900 650 0 0 {name=MPOPHI1 model=sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 2920 620 0 1 {name=l169 lab=phi1}
C {lab_pin.sym} 2880 650 0 0 {name=l170 lab=phi1_t}
C {lab_pin.sym} 2920 680 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 2920 650 0 1 {name=l172 lab=vdd}
C {sym/nmos.sym} 2900 750 0 0 {name=MNOPHI1 model=sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 2920 720 0 1 {name=l173 lab=phi1}
C {lab_pin.sym} 2880 750 0 0 {name=l174 lab=phi1_t}
C {lab_pin.sym} 2920 780 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2920 750 0 1 {name=l176 lab=vss}
C {sym/pmos.sym} 3150 650 0 0 {name=MPOPHI1B model=sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 3170 620 0 1 {name=l177 lab=phi1_b}
C {lab_pin.sym} 3130 650 0 0 {name=l178 lab=phi1_c}
C {lab_pin.sym} 3170 680 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 3170 650 0 1 {name=l180 lab=vdd}
C {sym/nmos.sym} 3150 750 0 0 {name=MNOPHI1B model=sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 3170 720 0 1 {name=l181 lab=phi1_b}
C {lab_pin.sym} 3130 750 0 0 {name=l182 lab=phi1_c}
C {lab_pin.sym} 3170 780 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 3170 750 0 1 {name=l184 lab=vss}
T {phase 2 nonoverlap gate, fed back from the other phase output} 400 1080 0 0 0.3 0.3 {}
C {sym/pmos.sym} 400 1200 0 0 {name=MPNR2A model=sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l185 lab=snr2}
C {lab_pin.sym} 380 1200 0 0 {name=l186 lab=clk_d}
C {lab_pin.sym} 420 1230 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l188 lab=vdd}
C {sym/pmos.sym} 400 1300 0 0 {name=MPNR2B model=sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l189 lab=n2}
C {lab_pin.sym} 380 1300 0 0 {name=l190 lab=phi1}
C {lab_pin.sym} 420 1330 0 1 {name=l191 lab=snr2}
C {lab_pin.sym} 420 1300 0 1 {name=l192 lab=vdd}
C {sym/nmos.sym} 400 1400 0 0 {name=MNNR2A model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l193 lab=n2}
C {lab_pin.sym} 380 1400 0 0 {name=l194 lab=clk_d}
C {lab_pin.sym} 420 1430 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 420 1400 0 1 {name=l196 lab=vss}
C {sym/nmos.sym} 600 1400 0 0 {name=MNNR2B model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l197 lab=n2}
C {lab_pin.sym} 580 1400 0 0 {name=l198 lab=phi1}
C {lab_pin.sym} 620 1430 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 620 1400 0 1 {name=l200 lab=vss}
T {delay to the advanced tap, L 0.3} 900 1080 0 0 0.3 0.3 {}
C {sym/pmos.sym} 900 1200 0 0 {name=MPD21 model=sg13_lv_pmos w=0.45u l=0.3u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l201 lab=d21}
C {lab_pin.sym} 880 1200 0 0 {name=l202 lab=n2}
C {lab_pin.sym} 920 1230 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 920 1200 0 1 {name=l204 lab=vdd}
C {sym/nmos.sym} 900 1300 0 0 {name=MND21 model=sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l205 lab=d21}
C {lab_pin.sym} 880 1300 0 0 {name=l206 lab=n2}
C {lab_pin.sym} 920 1330 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 920 1300 0 1 {name=l208 lab=vss}
C {sym/pmos.sym} 1150 1200 0 0 {name=MPD22 model=sg13_lv_pmos w=0.45u l=0.3u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1170 1170 0 1 {name=l209 lab=e2}
C {lab_pin.sym} 1130 1200 0 0 {name=l210 lab=d21}
C {lab_pin.sym} 1170 1230 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1170 1200 0 1 {name=l212 lab=vdd}
C {sym/nmos.sym} 1150 1300 0 0 {name=MND22 model=sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1170 1270 0 1 {name=l213 lab=e2}
C {lab_pin.sym} 1130 1300 0 0 {name=l214 lab=d21}
C {lab_pin.sym} 1170 1330 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1170 1300 0 1 {name=l216 lab=vss}
T {advance, L 0.6, about 0.45 ns at every corner} 1400 1080 0 0 0.3 0.3 {}
C {sym/pmos.sym} 1400 1200 0 0 {name=MPD23 model=sg13_lv_pmos w=0.45u l=0.6u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l217 lab=d23}
C {lab_pin.sym} 1380 1200 0 0 {name=l218 lab=e2}
C {lab_pin.sym} 1420 1230 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1420 1200 0 1 {name=l220 lab=vdd}
C {sym/nmos.sym} 1400 1300 0 0 {name=MND23 model=sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l221 lab=d23}
C {lab_pin.sym} 1380 1300 0 0 {name=l222 lab=e2}
C {lab_pin.sym} 1420 1330 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1420 1300 0 1 {name=l224 lab=vss}
C {sym/pmos.sym} 1650 1200 0 0 {name=MPD24 model=sg13_lv_pmos w=0.45u l=0.6u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u spiceprefix=X}
C {lab_pin.sym} 1670 1170 0 1 {name=l225 lab=l2}
C {lab_pin.sym} 1630 1200 0 0 {name=l226 lab=d23}
C {lab_pin.sym} 1670 1230 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1670 1200 0 1 {name=l228 lab=vdd}
C {sym/nmos.sym} 1650 1300 0 0 {name=MND24 model=sg13_lv_nmos w=0.3u l=0.6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 1670 1270 0 1 {name=l229 lab=l2}
C {lab_pin.sym} 1630 1300 0 0 {name=l230 lab=d23}
C {lab_pin.sym} 1670 1330 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1670 1300 0 1 {name=l232 lab=vss}
T {phase gates, the same stack in both so rising edges match} 1900 1080 0 0 0.3 0.3 {}
C {sym/pmos.sym} 1900 1200 0 0 {name=MPGA2A model=sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1920 1170 0 1 {name=l233 lab=pa2_n}
C {lab_pin.sym} 1880 1200 0 0 {name=l234 lab=e2}
C {lab_pin.sym} 1920 1230 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1920 1200 0 1 {name=l236 lab=vdd}
C {sym/pmos.sym} 2100 1200 0 0 {name=MPGA2B model=sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l237 lab=pa2_n}
C {lab_pin.sym} 2080 1200 0 0 {name=l238 lab=l2}
C {lab_pin.sym} 2120 1230 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 2120 1200 0 1 {name=l240 lab=vdd}
C {sym/nmos.sym} 1900 1300 0 0 {name=MNGA2A model=sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1920 1270 0 1 {name=l241 lab=pa2_n}
C {lab_pin.sym} 1880 1300 0 0 {name=l242 lab=e2}
C {lab_pin.sym} 1920 1330 0 1 {name=l243 lab=sga2}
C {lab_pin.sym} 1920 1300 0 1 {name=l244 lab=vss}
C {sym/nmos.sym} 1900 1400 0 0 {name=MNGA2B model=sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1920 1370 0 1 {name=l245 lab=sga2}
C {lab_pin.sym} 1880 1400 0 0 {name=l246 lab=l2}
C {lab_pin.sym} 1920 1430 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1920 1400 0 1 {name=l248 lab=vss}
C {sym/pmos.sym} 1900 1550 0 0 {name=MPGL2A model=sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1920 1520 0 1 {name=l249 lab=pl2_n}
C {lab_pin.sym} 1880 1550 0 0 {name=l250 lab=vdd}
C {lab_pin.sym} 1920 1580 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1920 1550 0 1 {name=l252 lab=vdd}
C {sym/pmos.sym} 2100 1550 0 0 {name=MPGL2B model=sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 2120 1520 0 1 {name=l253 lab=pl2_n}
C {lab_pin.sym} 2080 1550 0 0 {name=l254 lab=l2}
C {lab_pin.sym} 2120 1580 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 2120 1550 0 1 {name=l256 lab=vdd}
C {sym/nmos.sym} 1900 1650 0 0 {name=MNGL2A model=sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1920 1620 0 1 {name=l257 lab=pl2_n}
C {lab_pin.sym} 1880 1650 0 0 {name=l258 lab=vdd}
C {lab_pin.sym} 1920 1680 0 1 {name=l259 lab=sgl2}
C {lab_pin.sym} 1920 1650 0 1 {name=l260 lab=vss}
C {sym/nmos.sym} 1900 1750 0 0 {name=MNGL2B model=sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 1920 1720 0 1 {name=l261 lab=sgl2}
C {lab_pin.sym} 1880 1750 0 0 {name=l262 lab=l2}
C {lab_pin.sym} 1920 1780 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1920 1750 0 1 {name=l264 lab=vss}
T {true and complement drivers, pass gate matches the inverter} 2400 1080 0 0 0.3 0.3 {}
T {drivers 0.6/1.2 for 60 fF of switch gates} 2900 1120 0 0 0.2 0.2 {}
C {sym/nmos.sym} 2400 1200 0 0 {name=MNTPHI2A model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l265 lab=phi2a_t}
C {lab_pin.sym} 2380 1200 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 2420 1230 0 1 {name=l267 lab=pa2_n}
C {lab_pin.sym} 2420 1200 0 1 {name=l268 lab=vss}
C {sym/pmos.sym} 2400 1300 0 0 {name=MPTPHI2A model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l269 lab=phi2a_t}
C {lab_pin.sym} 2380 1300 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 2420 1330 0 1 {name=l271 lab=pa2_n}
C {lab_pin.sym} 2420 1300 0 1 {name=l272 lab=vdd}
C {sym/pmos.sym} 2650 1200 0 0 {name=MPIPHI2A model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 2670 1170 0 1 {name=l273 lab=phi2a_c}
C {lab_pin.sym} 2630 1200 0 0 {name=l274 lab=pa2_n}
C {lab_pin.sym} 2670 1230 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 2670 1200 0 1 {name=l276 lab=vdd}
C {sym/nmos.sym} 2650 1300 0 0 {name=MNIPHI2A model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 2670 1270 0 1 {name=l277 lab=phi2a_c}
C {lab_pin.sym} 2630 1300 0 0 {name=l278 lab=pa2_n}
C {lab_pin.sym} 2670 1330 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 2670 1300 0 1 {name=l280 lab=vss}
C {sym/pmos.sym} 2900 1200 0 0 {name=MPOPHI2A model=sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 2920 1170 0 1 {name=l281 lab=phi2a}
C {lab_pin.sym} 2880 1200 0 0 {name=l282 lab=phi2a_t}
C {lab_pin.sym} 2920 1230 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 2920 1200 0 1 {name=l284 lab=vdd}
C {sym/nmos.sym} 2900 1300 0 0 {name=MNOPHI2A model=sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 2920 1270 0 1 {name=l285 lab=phi2a}
C {lab_pin.sym} 2880 1300 0 0 {name=l286 lab=phi2a_t}
C {lab_pin.sym} 2920 1330 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 2920 1300 0 1 {name=l288 lab=vss}
C {sym/pmos.sym} 3150 1200 0 0 {name=MPOPHI2AB model=sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 3170 1170 0 1 {name=l289 lab=phi2a_b}
C {lab_pin.sym} 3130 1200 0 0 {name=l290 lab=phi2a_c}
C {lab_pin.sym} 3170 1230 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 3170 1200 0 1 {name=l292 lab=vdd}
C {sym/nmos.sym} 3150 1300 0 0 {name=MNOPHI2AB model=sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 3170 1270 0 1 {name=l293 lab=phi2a_b}
C {lab_pin.sym} 3130 1300 0 0 {name=l294 lab=phi2a_c}
C {lab_pin.sym} 3170 1330 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 3170 1300 0 1 {name=l296 lab=vss}
C {sym/nmos.sym} 2400 1550 0 0 {name=MNTPHI2 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 2420 1520 0 1 {name=l297 lab=phi2_t}
C {lab_pin.sym} 2380 1550 0 0 {name=l298 lab=vdd}
C {lab_pin.sym} 2420 1580 0 1 {name=l299 lab=pl2_n}
C {lab_pin.sym} 2420 1550 0 1 {name=l300 lab=vss}
C {sym/pmos.sym} 2400 1650 0 0 {name=MPTPHI2 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 2420 1620 0 1 {name=l301 lab=phi2_t}
C {lab_pin.sym} 2380 1650 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 2420 1680 0 1 {name=l303 lab=pl2_n}
C {lab_pin.sym} 2420 1650 0 1 {name=l304 lab=vdd}
C {sym/pmos.sym} 2650 1550 0 0 {name=MPIPHI2 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 2670 1520 0 1 {name=l305 lab=phi2_c}
C {lab_pin.sym} 2630 1550 0 0 {name=l306 lab=pl2_n}
C {lab_pin.sym} 2670 1580 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 2670 1550 0 1 {name=l308 lab=vdd}
C {sym/nmos.sym} 2650 1650 0 0 {name=MNIPHI2 model=sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u spiceprefix=X}
C {lab_pin.sym} 2670 1620 0 1 {name=l309 lab=phi2_c}
C {lab_pin.sym} 2630 1650 0 0 {name=l310 lab=pl2_n}
C {lab_pin.sym} 2670 1680 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 2670 1650 0 1 {name=l312 lab=vss}
C {sym/pmos.sym} 2900 1550 0 0 {name=MPOPHI2 model=sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 2920 1520 0 1 {name=l313 lab=phi2}
C {lab_pin.sym} 2880 1550 0 0 {name=l314 lab=phi2_t}
C {lab_pin.sym} 2920 1580 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 2920 1550 0 1 {name=l316 lab=vdd}
C {sym/nmos.sym} 2900 1650 0 0 {name=MNOPHI2 model=sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 2920 1620 0 1 {name=l317 lab=phi2}
C {lab_pin.sym} 2880 1650 0 0 {name=l318 lab=phi2_t}
C {lab_pin.sym} 2920 1680 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 2920 1650 0 1 {name=l320 lab=vss}
C {sym/pmos.sym} 3150 1550 0 0 {name=MPOPHI2B model=sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 3170 1520 0 1 {name=l321 lab=phi2_b}
C {lab_pin.sym} 3130 1550 0 0 {name=l322 lab=phi2_c}
C {lab_pin.sym} 3170 1580 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 3170 1550 0 1 {name=l324 lab=vdd}
C {sym/nmos.sym} 3150 1650 0 0 {name=MNOPHI2B model=sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 3170 1620 0 1 {name=l325 lab=phi2_b}
C {lab_pin.sym} 3130 1650 0 0 {name=l326 lab=phi2_c}
C {lab_pin.sym} 3170 1680 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 3170 1650 0 1 {name=l328 lab=vss}
T {wire load estimates, about 2 fF per 10 um of local routing} 400 2100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 400 2200 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 2170 0 1 {name=l329 lab=clk_b}
C {lab_pin.sym} 400 2230 0 1 {name=l330 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 550 2200 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 550 2170 0 1 {name=l331 lab=clk_d}
C {lab_pin.sym} 550 2230 0 1 {name=l332 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 2200 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 700 2170 0 1 {name=l333 lab=n1}
C {lab_pin.sym} 700 2230 0 1 {name=l334 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 850 2200 0 0 {name=CW4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 850 2170 0 1 {name=l335 lab=n2}
C {lab_pin.sym} 850 2230 0 1 {name=l336 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2200 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1000 2170 0 1 {name=l337 lab=e1}
C {lab_pin.sym} 1000 2230 0 1 {name=l338 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1150 2200 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1150 2170 0 1 {name=l339 lab=e2}
C {lab_pin.sym} 1150 2230 0 1 {name=l340 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 2200 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 2170 0 1 {name=l341 lab=l1}
C {lab_pin.sym} 1300 2230 0 1 {name=l342 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 2200 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1450 2170 0 1 {name=l343 lab=l2}
C {lab_pin.sym} 1450 2230 0 1 {name=l344 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2200 0 0 {name=CW9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 2170 0 1 {name=l345 lab=lclk_n}
C {lab_pin.sym} 1600 2230 0 1 {name=l346 lab=vss}
