v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ref_ladder.sch    rppd reference ladder, tap switches and bleeder
typed out by scripts/schematics/ref_ladder.py, edit the script and not this file} 60 -180 0 0 0.4 0.4 {}
C {iopin.sym} 60 -20 0 0 {name=p1 lab=vdd}
C {iopin.sym} 60 0 0 0 {name=p2 lab=vss}
C {iopin.sym} 60 20 0 0 {name=p3 lab=ref_top}
C {iopin.sym} 60 40 0 0 {name=p4 lab=fuse}
C {ipin.sym} 60 60 0 0 {name=p5 lab=tap_low}
C {ipin.sym} 60 80 0 0 {name=p6 lab=tap_norm}
C {ipin.sym} 60 100 0 0 {name=p7 lab=tap_high}
C {iopin.sym} 60 120 0 0 {name=p8 lab=sel}
T {ladder, 6 units of 1 k, R_ref = 4 units} 300 -20 0 0 0.3 0.3 {}
T {unit 3u x 11.29u, 33.9 um2} 300 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=RDUMMYTOP w=3u l=11.29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 300 130 0 1 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=RUNIT6 w=3u l=11.29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 1 {name=l3 lab=ref_top}
C {lab_pin.sym} 400 130 0 1 {name=l4 lab=ladder5}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=RUNIT5 w=3u l=11.29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 70 0 1 {name=l5 lab=ladder5}
C {lab_pin.sym} 500 130 0 1 {name=l6 lab=ladder4}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RUNIT4 w=3u l=11.29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 1 {name=l7 lab=ladder4}
C {lab_pin.sym} 600 130 0 1 {name=l8 lab=ladder3}
C {sg13g2_pr/rppd.sym} 700 100 0 0 {name=RUNIT3 w=3u l=11.29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 70 0 1 {name=l9 lab=ladder3}
C {lab_pin.sym} 700 130 0 1 {name=l10 lab=ladder2}
C {sg13g2_pr/rppd.sym} 800 100 0 0 {name=RUNIT2 w=3u l=11.29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 70 0 1 {name=l11 lab=ladder2}
C {lab_pin.sym} 800 130 0 1 {name=l12 lab=ladder1}
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=RUNIT1 w=3u l=11.29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 70 0 1 {name=l13 lab=ladder1}
C {lab_pin.sym} 900 130 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RDUMMYBOTTOM w=3u l=11.29u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1000 130 0 1 {name=l16 lab=vss}
T {high tap at 6 units, normal at 4, low at 3} 300 160 0 0 0.2 0.2 {}
T {tap switches} 300 240 0 0 0.3 0.3 {}
T {Long channel to keep the 125 C leakage of the two open switches off the taps.} 300 260 0 0 0.2 0.2 {}
C {sym/nmos.sym} 400 380 0 0 {name=MTAPLOW model=sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 420 350 0 1 {name=l17 lab=ladder3}
C {lab_pin.sym} 380 380 0 0 {name=l18 lab=tap_low}
C {lab_pin.sym} 420 410 0 1 {name=l19 lab=sel}
C {lab_pin.sym} 420 380 0 1 {name=l20 lab=vss}
C {sym/nmos.sym} 600 380 0 0 {name=MTAPNORM model=sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 620 350 0 1 {name=l21 lab=ladder4}
C {lab_pin.sym} 580 380 0 0 {name=l22 lab=tap_norm}
C {lab_pin.sym} 620 410 0 1 {name=l23 lab=sel}
C {lab_pin.sym} 620 380 0 1 {name=l24 lab=vss}
C {sym/nmos.sym} 800 380 0 0 {name=MTAPHIGH model=sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u spiceprefix=X}
C {lab_pin.sym} 820 350 0 1 {name=l25 lab=ref_top}
C {lab_pin.sym} 780 380 0 0 {name=l26 lab=tap_high}
C {lab_pin.sym} 820 410 0 1 {name=l27 lab=sel}
C {lab_pin.sym} 820 380 0 1 {name=l28 lab=vss}
T {bleeder, 4 R_ref} 300 480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 580 0 0 {name=RBLEED w=2u l=123.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 550 0 1 {name=l29 lab=fuse}
C {lab_pin.sym} 400 610 0 1 {name=l30 lab=sel}
T {wiring} 300 680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 400 780 0 0 {name=CWSEL model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 750 0 1 {name=l31 lab=sel}
C {lab_pin.sym} 400 810 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 780 0 0 {name=CWTOP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 750 0 1 {name=l33 lab=ref_top}
C {lab_pin.sym} 500 810 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 780 0 0 {name=CWNORM model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 750 0 1 {name=l35 lab=ladder4}
C {lab_pin.sym} 600 810 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 780 0 0 {name=CWLOW model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 750 0 1 {name=l37 lab=ladder3}
C {lab_pin.sym} 700 810 0 1 {name=l38 lab=vss}
T {sel joins three switches and the bleeder, about 80 um} 380 840 0 0 0.2 0.2 {}
