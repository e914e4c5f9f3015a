v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_legs.sch    fuse and reference clamps with their replica
typed out by scripts/schematics/sense_legs.py, edit the script and not this file} 60 -180 0 0 0.4 0.4 {}
C {iopin.sym} 60 -20 0 0 {name=p1 lab=vdd}
C {iopin.sym} 60 0 0 0 {name=p2 lab=vss}
C {ipin.sym} 60 20 0 0 {name=p3 lab=leg_en}
C {iopin.sym} 60 40 0 0 {name=p4 lab=iread}
C {iopin.sym} 60 60 0 0 {name=p5 lab=iref}
C {iopin.sym} 60 80 0 0 {name=p6 lab=iclamp}
C {iopin.sym} 60 100 0 0 {name=p7 lab=fuse}
C {iopin.sym} 60 120 0 0 {name=p8 lab=ref_top}
C {opin.sym} 60 140 0 0 {name=p9 lab=drive}
C {ipin.sym} 60 160 0 0 {name=p10 lab=sense}
T {clamps and replica, matched} 300 -20 0 0 0.3 0.3 {}
T {W/L 80/1, inversion coefficient 0.2 at 20 uA, ff 125 C} 300 0 0 0 0.2 0.2 {}
C {sym/nmos.sym} 400 120 0 0 {name=MFUSE model=sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l1 lab=iread}
C {lab_pin.sym} 380 120 0 0 {name=l2 lab=clamp_gate}
C {lab_pin.sym} 420 150 0 1 {name=l3 lab=fuse}
C {lab_pin.sym} 420 120 0 1 {name=l4 lab=vss}
C {sym/nmos.sym} 600 120 0 0 {name=MREF model=sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u spiceprefix=X}
C {lab_pin.sym} 620 90 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 580 120 0 0 {name=l6 lab=clamp_gate}
C {lab_pin.sym} 620 150 0 1 {name=l7 lab=ref_top}
C {lab_pin.sym} 620 120 0 1 {name=l8 lab=vss}
C {sym/nmos.sym} 800 120 0 0 {name=MREPLICA model=sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l9 lab=iclamp}
C {lab_pin.sym} 780 120 0 0 {name=l10 lab=iclamp}
C {lab_pin.sym} 820 150 0 1 {name=l11 lab=knee}
C {lab_pin.sym} 820 120 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 800 260 0 0 {name=RX w=3u l=78.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 230 0 1 {name=l13 lab=knee}
C {lab_pin.sym} 800 290 0 1 {name=l14 lab=vss}
T {R_x 6.8 k, knee 1.7 V_T} 830 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 260 0 0 {name=CREPLICA model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 230 0 1 {name=l15 lab=iclamp}
C {lab_pin.sym} 1000 290 0 1 {name=l16 lab=vss}
T {holds the replica gate against kickback} 1030 250 0 0 0.2 0.2 {}
T {gate buffer} 300 380 0 0 0.3 0.3 {}
C {sym/nmos.sym} 400 520 0 0 {name=MPLUS model=sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u spiceprefix=X}
C {lab_pin.sym} 420 490 0 1 {name=l17 lab=first}
C {lab_pin.sym} 380 520 0 0 {name=l18 lab=iclamp}
C {lab_pin.sym} 420 550 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 420 520 0 1 {name=l20 lab=vss}
C {sym/nmos.sym} 600 520 0 0 {name=MMINUS model=sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l21 lab=mirror}
C {lab_pin.sym} 580 520 0 0 {name=l22 lab=sense}
C {lab_pin.sym} 620 550 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 620 520 0 1 {name=l24 lab=vss}
T {Feedback input sense is tied to drive one level up, so a bench can break the loop.} 300 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 640 0 0 {name=RTAIL w=1u l=131.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 610 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 500 670 0 1 {name=l26 lab=vss}
T {Pair at the replica current density on a tail resistor: the tail sits at the} 300 410 0 0 0.2 0.2 {}
T {knee, so the tail current is V_K / R_tail without a bias input.} 300 430 0 0 0.2 0.2 {}
C {sym/pmos.sym} 400 400 0 0 {name=MLOAD1 model=sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l27 lab=first}
C {lab_pin.sym} 380 400 0 0 {name=l28 lab=mirror}
C {lab_pin.sym} 420 430 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 420 400 0 1 {name=l30 lab=vdd}
C {sym/pmos.sym} 600 400 0 0 {name=MLOAD2 model=sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l31 lab=mirror}
C {lab_pin.sym} 580 400 0 0 {name=l32 lab=mirror}
C {lab_pin.sym} 620 430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 400 0 1 {name=l34 lab=vdd}
T {output stage, about 17 uA at tt} 880 380 0 0 0.2 0.2 {}
C {sym/pmos.sym} 900 480 0 0 {name=MOUT model=sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l35 lab=drive}
C {lab_pin.sym} 880 480 0 0 {name=l36 lab=first}
C {lab_pin.sym} 920 510 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 920 480 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/rppd.sym} 920 620 0 0 {name=RLOAD w=1u l=84.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 590 0 1 {name=l39 lab=drive}
C {lab_pin.sym} 920 650 0 1 {name=l40 lab=vss}
T {Miller 0.38 pF, 12 k nulling resistor: its zero takes the gate line pole} 1080 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 480 0 0 {name=CMILLER model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 450 0 1 {name=l41 lab=first}
C {lab_pin.sym} 1100 510 0 1 {name=l42 lab=zero}
C {sg13g2_pr/rppd.sym} 1100 600 0 0 {name=RZERO w=1u l=47u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 570 0 1 {name=l43 lab=zero}
C {lab_pin.sym} 1100 630 0 1 {name=l44 lab=drive}
T {leg enable} 300 760 0 0 0.3 0.3 {}
C {sym/pmos.sym} 400 880 0 0 {name=MINVP model=sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u spiceprefix=X}
C {lab_pin.sym} 420 850 0 1 {name=l45 lab=leg_off}
C {lab_pin.sym} 380 880 0 0 {name=l46 lab=leg_en}
C {lab_pin.sym} 420 910 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 420 880 0 1 {name=l48 lab=vdd}
C {sym/nmos.sym} 400 1000 0 0 {name=MINVN model=sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l49 lab=leg_off}
C {lab_pin.sym} 380 1000 0 0 {name=l50 lab=leg_en}
C {lab_pin.sym} 420 1030 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l52 lab=vss}
T {Transmission gate, so the gates see the buffer at every corner.} 580 780 0 0 0.2 0.2 {}
C {sym/nmos.sym} 600 880 0 0 {name=MPASSN model=sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l53 lab=drive}
C {lab_pin.sym} 580 880 0 0 {name=l54 lab=leg_en}
C {lab_pin.sym} 620 910 0 1 {name=l55 lab=clamp_gate}
C {lab_pin.sym} 620 880 0 1 {name=l56 lab=vss}
C {sym/pmos.sym} 600 1000 0 0 {name=MPASSP model=sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l57 lab=drive}
C {lab_pin.sym} 580 1000 0 0 {name=l58 lab=leg_off}
C {lab_pin.sym} 620 1030 0 1 {name=l59 lab=clamp_gate}
C {lab_pin.sym} 620 1000 0 1 {name=l60 lab=vdd}
T {grounds the clamp gates} 780 780 0 0 0.2 0.2 {}
C {sym/nmos.sym} 800 880 0 0 {name=MGROUND model=sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 820 850 0 1 {name=l61 lab=clamp_gate}
C {lab_pin.sym} 780 880 0 0 {name=l62 lab=leg_off}
C {lab_pin.sym} 820 910 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 820 880 0 1 {name=l64 lab=vss}
T {wiring} 300 1100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=CWGATE model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l65 lab=clamp_gate}
C {lab_pin.sym} 400 1230 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1200 0 0 {name=CWDRIVE model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l67 lab=drive}
C {lab_pin.sym} 500 1230 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CWFIRST model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l69 lab=first}
C {lab_pin.sym} 600 1230 0 1 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 1200 0 0 {name=CWREPLICA model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 1170 0 1 {name=l71 lab=iclamp}
C {lab_pin.sym} 700 1230 0 1 {name=l72 lab=vss}
T {gate line runs across both clamps, about 150 um} 380 1260 0 0 0.2 0.2 {}
