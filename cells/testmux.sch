v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=VCM}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=TEST}
C {opin.sym} -250 -280 0 0 {name=p5 lab=OUTP}
C {opin.sym} -250 -250 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
T {TEST INVERTER} -60 -110 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TEST}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TESTB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=TESTB}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=TEST}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VSS}
T {SIGNAL PATH} -60 190 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=TESTB}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=INP}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
T {L=0.4u: low Vt, 8k at ss, -40 C} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 300 0 0 {name=M4 l=0.4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l13 lab=INP}
C {lab_pin.sym} 220 300 0 0 {name=l14 lab=TEST}
C {lab_pin.sym} 260 330 0 1 {name=l15 lab=OUTP}
C {lab_pin.sym} 260 300 0 1 {name=l16 lab=VDD}
T {2x nmos W: flat Ron} 200 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=M5 l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l17 lab=OUTN}
C {lab_pin.sym} 460 300 0 0 {name=l18 lab=TESTB}
C {lab_pin.sym} 500 330 0 1 {name=l19 lab=INN}
C {lab_pin.sym} 500 300 0 1 {name=l20 lab=VSS}
T {L=0.4u: low Vt, 8k at ss, -40 C} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 0 {name=M6 l=0.4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l21 lab=INN}
C {lab_pin.sym} 700 300 0 0 {name=l22 lab=TEST}
C {lab_pin.sym} 740 330 0 1 {name=l23 lab=OUTN}
C {lab_pin.sym} 740 300 0 1 {name=l24 lab=VDD}
T {2x nmos W: flat Ron} 680 350 0 0 0.2 0.2 {}
T {COMMON MODE PATH} -60 490 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M7 l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=TEST}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=VCM}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=VSS}
T {as signal path} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 600 0 0 {name=M8 l=0.4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 1 {name=l29 lab=VCM}
C {lab_pin.sym} 220 600 0 0 {name=l30 lab=TESTB}
C {lab_pin.sym} 260 630 0 1 {name=l31 lab=OUTP}
C {lab_pin.sym} 260 600 0 1 {name=l32 lab=VDD}
T {as signal path} 200 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 600 0 0 {name=M9 l=0.4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l33 lab=OUTN}
C {lab_pin.sym} 460 600 0 0 {name=l34 lab=TEST}
C {lab_pin.sym} 500 630 0 1 {name=l35 lab=VCM}
C {lab_pin.sym} 500 600 0 1 {name=l36 lab=VSS}
T {as signal path} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=M10 l=0.4u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l37 lab=VCM}
C {lab_pin.sym} 700 600 0 0 {name=l38 lab=TESTB}
C {lab_pin.sym} 740 630 0 1 {name=l39 lab=OUTN}
C {lab_pin.sym} 740 600 0 1 {name=l40 lab=VDD}
T {as signal path} 680 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 600 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 570 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} 960 630 0 1 {name=l42 lab=VSS}
T {wire estimate} 920 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l43 lab=OUTN}
C {lab_pin.sym} 1200 630 0 1 {name=l44 lab=VSS}
T {wire estimate} 1160 650 0 0 0.2 0.2 {}
