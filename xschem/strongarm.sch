v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm.sch    PMOS-input StrongARM latch and NOR SR latch
typed out by scripts/schematics/strongarm.py, edit the script and not this file} 60 -580 0 0 0.4 0.4 {}
C {iopin.sym} 60 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} 60 -400 0 0 {name=p2 lab=vss}
C {ipin.sym} 60 -380 0 0 {name=p3 lab=lclk}
C {ipin.sym} 60 -360 0 0 {name=p4 lab=inp}
C {ipin.sym} 60 -340 0 0 {name=p5 lab=inn}
C {opin.sym} 60 -320 0 0 {name=p6 lab=cmp_q}
T {strobe inverter} 300 -120 0 0 0.3 0.3 {}
C {sym/pmos.sym} 400 0 0 0 {name=MCKP model=sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 lab=lclk_b}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=lclk}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=vdd}
C {sym/nmos.sym} 400 150 0 0 {name=MCKN model=sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l5 lab=lclk_b}
C {lab_pin.sym} 380 150 0 0 {name=l6 lab=lclk}
C {lab_pin.sym} 420 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l8 lab=vss}
T {tail gate two stages after the resets, so the resets are off before the tail conducts} 300 250 0 0 0.3 0.3 {}
C {sym/pmos.sym} 400 350 0 0 {name=MCKP2 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l9 lab=lclk_d}
C {lab_pin.sym} 380 350 0 0 {name=l10 lab=lclk_b}
C {lab_pin.sym} 420 380 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 420 350 0 1 {name=l12 lab=vdd}
C {sym/nmos.sym} 400 450 0 0 {name=MCKN2 model=sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l13 lab=lclk_d}
C {lab_pin.sym} 380 450 0 0 {name=l14 lab=lclk_b}
C {lab_pin.sym} 420 480 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 450 0 1 {name=l16 lab=vss}
C {sym/pmos.sym} 400 600 0 0 {name=MCKP3 model=sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l17 lab=tail_g}
C {lab_pin.sym} 380 600 0 0 {name=l18 lab=lclk_d}
C {lab_pin.sym} 420 630 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l20 lab=vdd}
C {sym/nmos.sym} 400 700 0 0 {name=MCKN3 model=sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l21 lab=tail_g}
C {lab_pin.sym} 380 700 0 0 {name=l22 lab=lclk_d}
C {lab_pin.sym} 420 730 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 700 0 1 {name=l24 lab=vss}
T {tail} 700 -160 0 0 0.3 0.3 {}
T {Weak on purpose. It keeps the input overdrive low, so gm/I and the integration gain stay high.} 700 -120 0 0 0.2 0.2 {}
T {A 2/0.13 tail gave 4 mV offset sigma.} 700 -90 0 0 0.2 0.2 {}
C {sym/pmos.sym} 800 0 0 0 {name=MT model=sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=tail_g}
C {lab_pin.sym} 820 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l28 lab=vdd}
T {input pair, 6 um2 each, wide and short for gm/I} 700 220 0 0 0.3 0.3 {}
C {sym/pmos.sym} 700 300 0 0 {name=MIP model=sg13_lv_pmos w=24u l=0.25u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l29 lab=dn1}
C {lab_pin.sym} 680 300 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 720 330 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 720 300 0 1 {name=l32 lab=vdd}
C {sym/pmos.sym} 1000 300 0 0 {name=MIN model=sg13_lv_pmos w=24u l=0.25u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l33 lab=dn2}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=vdd}
T {cross-coupled pairs, L 0.3 for their share of the offset} 700 420 0 0 0.3 0.3 {}
C {sym/pmos.sym} 700 500 0 0 {name=MCP1 model=sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 680 500 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 720 530 0 1 {name=l39 lab=dn1}
C {lab_pin.sym} 720 500 0 1 {name=l40 lab=vdd}
C {sym/pmos.sym} 1000 500 0 0 {name=MCP2 model=sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 980 500 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 1020 530 0 1 {name=l43 lab=dn2}
C {lab_pin.sym} 1020 500 0 1 {name=l44 lab=vdd}
C {sym/nmos.sym} 700 700 0 0 {name=MCN1 model=sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 680 700 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 720 730 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 700 0 1 {name=l48 lab=vss}
C {sym/nmos.sym} 1000 700 0 0 {name=MCN2 model=sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 980 700 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 1020 730 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 700 0 1 {name=l52 lab=vss}
T {reset to ground while lclk is low} 1300 220 0 0 0.3 0.3 {}
C {sym/nmos.sym} 1300 300 0 0 {name=MR1 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l53 lab=dn1}
C {lab_pin.sym} 1280 300 0 0 {name=l54 lab=lclk_b}
C {lab_pin.sym} 1320 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l56 lab=vss}
C {sym/nmos.sym} 1550 300 0 0 {name=MR2 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1570 270 0 1 {name=l57 lab=dn2}
C {lab_pin.sym} 1530 300 0 0 {name=l58 lab=lclk_b}
C {lab_pin.sym} 1570 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1570 300 0 1 {name=l60 lab=vss}
C {sym/nmos.sym} 1300 500 0 0 {name=MR3 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 1280 500 0 0 {name=l62 lab=lclk_b}
C {lab_pin.sym} 1320 530 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 500 0 1 {name=l64 lab=vss}
C {sym/nmos.sym} 1550 500 0 0 {name=MR4 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 1570 470 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 1530 500 0 0 {name=l66 lab=lclk_b}
C {lab_pin.sym} 1570 530 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1570 500 0 1 {name=l68 lab=vss}
T {output buffers, equal loads on outp and outn} 1900 -420 0 0 0.3 0.3 {}
C {sym/pmos.sym} 2000 -300 0 0 {name=MBP1 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l69 lab=outn_b}
C {lab_pin.sym} 1980 -300 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 2020 -270 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2020 -300 0 1 {name=l72 lab=vdd}
C {sym/nmos.sym} 2000 -200 0 0 {name=MBN1 model=sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l73 lab=outn_b}
C {lab_pin.sym} 1980 -200 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 2020 -170 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2020 -200 0 1 {name=l76 lab=vss}
C {sym/pmos.sym} 2250 -300 0 0 {name=MBP2 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 2270 -330 0 1 {name=l77 lab=reset}
C {lab_pin.sym} 2230 -300 0 0 {name=l78 lab=outn_b}
C {lab_pin.sym} 2270 -270 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2270 -300 0 1 {name=l80 lab=vdd}
C {sym/nmos.sym} 2250 -200 0 0 {name=MBN2 model=sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 2270 -230 0 1 {name=l81 lab=reset}
C {lab_pin.sym} 2230 -200 0 0 {name=l82 lab=outn_b}
C {lab_pin.sym} 2270 -170 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2270 -200 0 1 {name=l84 lab=vss}
C {sym/pmos.sym} 2500 -300 0 0 {name=MBP3 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 1 {name=l85 lab=outp_b}
C {lab_pin.sym} 2480 -300 0 0 {name=l86 lab=outp}
C {lab_pin.sym} 2520 -270 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2520 -300 0 1 {name=l88 lab=vdd}
C {sym/nmos.sym} 2500 -200 0 0 {name=MBN3 model=sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l89 lab=outp_b}
C {lab_pin.sym} 2480 -200 0 0 {name=l90 lab=outp}
C {lab_pin.sym} 2520 -170 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2520 -200 0 1 {name=l92 lab=vss}
C {sym/pmos.sym} 2750 -300 0 0 {name=MBP4 model=sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u spiceprefix=X}
C {lab_pin.sym} 2770 -330 0 1 {name=l93 lab=set}
C {lab_pin.sym} 2730 -300 0 0 {name=l94 lab=outp_b}
C {lab_pin.sym} 2770 -270 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2770 -300 0 1 {name=l96 lab=vdd}
C {sym/nmos.sym} 2750 -200 0 0 {name=MBN4 model=sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u spiceprefix=X}
C {lab_pin.sym} 2770 -230 0 1 {name=l97 lab=set}
C {lab_pin.sym} 2730 -200 0 0 {name=l98 lab=outp_b}
C {lab_pin.sym} 2770 -170 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2770 -200 0 1 {name=l100 lab=vss}
T {NOR SR latch, both inputs low holds} 1900 -120 0 0 0.3 0.3 {}
C {sym/pmos.sym} 2000 0 0 0 {name=MSP1 model=sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l101 lab=sq1}
C {lab_pin.sym} 1980 0 0 0 {name=l102 lab=reset}
C {lab_pin.sym} 2020 30 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l104 lab=vdd}
C {sym/pmos.sym} 2000 150 0 0 {name=MSP2 model=sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=l105 lab=q}
C {lab_pin.sym} 1980 150 0 0 {name=l106 lab=qb}
C {lab_pin.sym} 2020 180 0 1 {name=l107 lab=sq1}
C {lab_pin.sym} 2020 150 0 1 {name=l108 lab=vdd}
C {sym/nmos.sym} 2000 300 0 0 {name=MSN1 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l109 lab=q}
C {lab_pin.sym} 1980 300 0 0 {name=l110 lab=reset}
C {lab_pin.sym} 2020 330 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l112 lab=vss}
C {sym/nmos.sym} 2250 300 0 0 {name=MSN2 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 2270 270 0 1 {name=l113 lab=q}
C {lab_pin.sym} 2230 300 0 0 {name=l114 lab=qb}
C {lab_pin.sym} 2270 330 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2270 300 0 1 {name=l116 lab=vss}
C {sym/pmos.sym} 2500 0 0 0 {name=MSP3 model=sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l117 lab=sq2}
C {lab_pin.sym} 2480 0 0 0 {name=l118 lab=set}
C {lab_pin.sym} 2520 30 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2520 0 0 1 {name=l120 lab=vdd}
C {sym/pmos.sym} 2500 150 0 0 {name=MSP4 model=sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 2520 120 0 1 {name=l121 lab=qb}
C {lab_pin.sym} 2480 150 0 0 {name=l122 lab=q}
C {lab_pin.sym} 2520 180 0 1 {name=l123 lab=sq2}
C {lab_pin.sym} 2520 150 0 1 {name=l124 lab=vdd}
C {sym/nmos.sym} 2500 300 0 0 {name=MSN3 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 2520 270 0 1 {name=l125 lab=qb}
C {lab_pin.sym} 2480 300 0 0 {name=l126 lab=set}
C {lab_pin.sym} 2520 330 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2520 300 0 1 {name=l128 lab=vss}
C {sym/nmos.sym} 2750 300 0 0 {name=MSN4 model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 2770 270 0 1 {name=l129 lab=qb}
C {lab_pin.sym} 2730 300 0 0 {name=l130 lab=q}
C {lab_pin.sym} 2770 330 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2770 300 0 1 {name=l132 lab=vss}
T {output buffer} 2000 420 0 0 0.3 0.3 {}
C {sym/pmos.sym} 2000 500 0 0 {name=MOP model=sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l133 lab=cmp_q}
C {lab_pin.sym} 1980 500 0 0 {name=l134 lab=qb}
C {lab_pin.sym} 2020 530 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2020 500 0 1 {name=l136 lab=vdd}
C {sym/nmos.sym} 2000 650 0 0 {name=MON model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 2020 620 0 1 {name=l137 lab=cmp_q}
C {lab_pin.sym} 1980 650 0 0 {name=l138 lab=qb}
C {lab_pin.sym} 2020 680 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2020 650 0 1 {name=l140 lab=vss}
T {wire load estimates, about 2 fF per 10 um of local routing} 700 880 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 700 1000 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 970 0 1 {name=l141 lab=tail}
C {lab_pin.sym} 700 1030 0 1 {name=l142 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 850 1000 0 0 {name=CW2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 850 970 0 1 {name=l143 lab=dn1}
C {lab_pin.sym} 850 1030 0 1 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=CW3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l145 lab=dn2}
C {lab_pin.sym} 1000 1030 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1150 1000 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1150 970 0 1 {name=l147 lab=outn}
C {lab_pin.sym} 1150 1030 0 1 {name=l148 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1000 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 970 0 1 {name=l149 lab=outp}
C {lab_pin.sym} 1300 1030 0 1 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 1000 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1450 970 0 1 {name=l151 lab=lclk_b}
C {lab_pin.sym} 1450 1030 0 1 {name=l152 lab=vss}
