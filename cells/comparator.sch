v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=CLK}
C {opin.sym} -250 -310 0 0 {name=p4 lab=Q}
C {opin.sym} -250 -280 0 0 {name=p5 lab=QB}
C {opin.sym} -250 -250 0 0 {name=p6 lab=DOUT}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VSS}
T {STRONGARM LATCH} -60 -110 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {short L: fast turn-on} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=DRAINP}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VSS}
T {L=0.5u: low Vt at VDD/2, 1 um2} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=DRAINN}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VSS}
T {L=0.5u: low Vt at VDD/2, 1 um2} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=SETB}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=RESETB}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=DRAINP}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VSS}
T {regeneration} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=RESETB}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=SETB}
C {lab_pin.sym} 980 30 0 1 {name=l19 lab=DRAINN}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=VSS}
T {regeneration} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=RESETB}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=SETB}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VDD}
T {regeneration} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=SETB}
C {lab_pin.sym} 1460 30 0 1 {name=l27 lab=RESETB}
C {lab_pin.sym} 1460 0 0 1 {name=l28 lab=VDD}
T {regeneration} 1400 50 0 0 0.2 0.2 {}
T {PRECHARGE} -60 190 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=SETB}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=VDD}
T {small: 488 ns to reset} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 300 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 220 300 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 260 330 0 1 {name=l35 lab=RESETB}
C {lab_pin.sym} 260 300 0 1 {name=l36 lab=VDD}
T {small: 488 ns to reset} 200 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 300 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 460 300 0 0 {name=l38 lab=CLK}
C {lab_pin.sym} 500 330 0 1 {name=l39 lab=DRAINP}
C {lab_pin.sym} 500 300 0 1 {name=l40 lab=VDD}
T {clears the last decision} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 700 300 0 0 {name=l42 lab=CLK}
C {lab_pin.sym} 740 330 0 1 {name=l43 lab=DRAINN}
C {lab_pin.sym} 740 300 0 1 {name=l44 lab=VDD}
T {clears the last decision} 680 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 300 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 270 0 1 {name=l45 lab=SETB}
C {lab_pin.sym} 960 330 0 1 {name=l46 lab=VSS}
T {wire estimate} 920 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l47 lab=RESETB}
C {lab_pin.sym} 1200 330 0 1 {name=l48 lab=VSS}
T {wire estimate} 1160 350 0 0 0.2 0.2 {}
T {LATCH INPUT INVERTERS} -60 490 0 0 0.5 0.5 {}
T {Inverters isolate the SR latch. Its input capacitance follows the stored bit and would add hysteresis.} -60 690 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=SETB}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=SET}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
T {equal loads} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 600 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 1 {name=l53 lab=SET}
C {lab_pin.sym} 220 600 0 0 {name=l54 lab=SETB}
C {lab_pin.sym} 260 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 260 600 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 460 600 0 0 {name=l58 lab=RESETB}
C {lab_pin.sym} 500 630 0 1 {name=l59 lab=RESET}
C {lab_pin.sym} 500 600 0 1 {name=l60 lab=VDD}
T {equal loads} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l61 lab=RESET}
C {lab_pin.sym} 700 600 0 0 {name=l62 lab=RESETB}
C {lab_pin.sym} 740 630 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 740 600 0 1 {name=l64 lab=VSS}
T {SR LATCH} -60 790 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=RESET}
C {lab_pin.sym} 20 930 0 1 {name=l67 lab=STACKQ}
C {lab_pin.sym} 20 900 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 900 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 870 0 1 {name=l69 lab=STACKQ}
C {lab_pin.sym} 220 900 0 0 {name=l70 lab=QB}
C {lab_pin.sym} 260 930 0 1 {name=l71 lab=Q}
C {lab_pin.sym} 260 900 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 900 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 870 0 1 {name=l73 lab=Q}
C {lab_pin.sym} 460 900 0 0 {name=l74 lab=RESET}
C {lab_pin.sym} 500 930 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 500 900 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l77 lab=Q}
C {lab_pin.sym} 700 900 0 0 {name=l78 lab=QB}
C {lab_pin.sym} 740 930 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 740 900 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 900 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 870 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 940 900 0 0 {name=l82 lab=SET}
C {lab_pin.sym} 980 930 0 1 {name=l83 lab=STACKQB}
C {lab_pin.sym} 980 900 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l85 lab=STACKQB}
C {lab_pin.sym} 1180 900 0 0 {name=l86 lab=Q}
C {lab_pin.sym} 1220 930 0 1 {name=l87 lab=QB}
C {lab_pin.sym} 1220 900 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 900 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 870 0 1 {name=l89 lab=QB}
C {lab_pin.sym} 1420 900 0 0 {name=l90 lab=SET}
C {lab_pin.sym} 1460 930 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1460 900 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 900 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l93 lab=QB}
C {lab_pin.sym} 1660 900 0 0 {name=l94 lab=Q}
C {lab_pin.sym} 1700 930 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1700 900 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1920 900 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 870 0 1 {name=l97 lab=Q}
C {lab_pin.sym} 1920 930 0 1 {name=l98 lab=VSS}
T {wire estimate} 1880 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2160 900 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2160 870 0 1 {name=l99 lab=QB}
C {lab_pin.sym} 2160 930 0 1 {name=l100 lab=VSS}
T {wire estimate} 2120 950 0 0 0.2 0.2 {}
T {OUTPUT BUFFER} -60 1090 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l102 lab=QB}
C {lab_pin.sym} 20 1230 0 1 {name=l103 lab=DOUT}
C {lab_pin.sym} 20 1200 0 1 {name=l104 lab=VDD}
T {buffer input and 20 fF} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1200 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 1 {name=l105 lab=DOUT}
C {lab_pin.sym} 220 1200 0 0 {name=l106 lab=QB}
C {lab_pin.sym} 260 1230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 260 1200 0 1 {name=l108 lab=VSS}
