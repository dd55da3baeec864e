v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=D}
C {opin.sym} -250 -340 0 0 {name=p3 lab=P1}
C {opin.sym} -250 -310 0 0 {name=p4 lab=P1B}
C {opin.sym} -250 -280 0 0 {name=p5 lab=P1E}
C {opin.sym} -250 -250 0 0 {name=p6 lab=P1EB}
C {opin.sym} -250 -220 0 0 {name=p7 lab=P2}
C {opin.sym} -250 -190 0 0 {name=p8 lab=P2B}
C {opin.sym} -250 -160 0 0 {name=p9 lab=P2E}
C {opin.sym} -250 -130 0 0 {name=p10 lab=P2EB}
C {opin.sym} -250 -100 0 0 {name=p11 lab=P2P}
C {opin.sym} -250 -70 0 0 {name=p12 lab=P2PB}
C {opin.sym} -250 -40 0 0 {name=p13 lab=P2N}
C {opin.sym} -250 -10 0 0 {name=p14 lab=P2NB}
C {opin.sym} -250 20 0 0 {name=p15 lab=DCLK}
C {iopin.sym} -400 50 0 0 {name=p16 lab=VDD}
C {iopin.sym} -400 80 0 0 {name=p17 lab=VSS}
T {CLOCK AND DECISION INPUTS} -60 -110 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CLKB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {sources ENABLE2} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=CLKB}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VSS}
T {half: equal edges} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=D}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=DB}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VDD}
T {two gates} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=DB}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=D}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VSS}
T {minimum} 680 50 0 0 0.2 0.2 {}
T {PHASE 1 ENABLE AND DELAY} -60 290 0 0 0.5 0.5 {}
T {Each enable passes its clock through a long PMOS gated by the other late phase instead of a series stack, so no node sits between two off devices and the DC solution converges at ss, -40 C without a nodeset.} -60 200 0 0 0.25 0.25 {}
T {The lead comes from two skewed inverters into MOS capacitors tied to the rails, so it does not move with the line loads and no switching gate couples into a delay node. Only their turn-off edges are slow, so the late lines turn on with the early ones.} -60 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M5 l=3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=CLK}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=P2}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=ENABLE1}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=VDD}
T {L=3u: gap of 2.4 ns at ff, -40 C} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 400 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l21 lab=ENABLE1}
C {lab_pin.sym} 220 400 0 0 {name=l22 lab=CLKB}
C {lab_pin.sym} 260 430 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 260 400 0 1 {name=l24 lab=VSS}
T {minimum} 200 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l25 lab=ENABLE1}
C {lab_pin.sym} 460 400 0 0 {name=l26 lab=P2}
C {lab_pin.sym} 500 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 500 400 0 1 {name=l28 lab=VSS}
T {holds off in phase 2} 440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 700 400 0 0 {name=l30 lab=ENABLE1}
C {lab_pin.sym} 740 430 0 1 {name=l31 lab=DELAY1B}
C {lab_pin.sym} 740 400 0 1 {name=l32 lab=VDD}
T {weak: slow rise into the capacitor} 680 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M9 l=0.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l33 lab=DELAY1B}
C {lab_pin.sym} 940 400 0 0 {name=l34 lab=ENABLE1}
C {lab_pin.sym} 980 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 980 400 0 1 {name=l36 lab=VSS}
T {L=0.8u: its gate loads the enable for the gap} 920 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=DELAY1B}
C {lab_pin.sym} 1220 430 0 1 {name=l39 lab=DELAY1}
C {lab_pin.sym} 1220 400 0 1 {name=l40 lab=VDD}
T {fast rise into the capacitor} 1160 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 400 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l41 lab=DELAY1}
C {lab_pin.sym} 1420 400 0 0 {name=l42 lab=DELAY1B}
C {lab_pin.sym} 1460 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1460 400 0 1 {name=l44 lab=VSS}
T {minimum: slow fall from the capacitor} 1400 450 0 0 0.2 0.2 {}
T {PHASE 1 DRIVERS} -60 590 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -20 700 0 0 {name=l46 lab=ENABLE1}
C {lab_pin.sym} 20 730 0 1 {name=l47 lab=P1EB}
C {lab_pin.sym} 20 700 0 1 {name=l48 lab=VDD}
T {115 fF in about 1 ns} -40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 700 0 0 {name=M13 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 670 0 1 {name=l49 lab=P1EB}
C {lab_pin.sym} 220 700 0 0 {name=l50 lab=ENABLE1}
C {lab_pin.sym} 260 730 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 260 700 0 1 {name=l52 lab=VSS}
T {half: equal edges} 200 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 700 0 0 {name=M14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 670 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 460 700 0 0 {name=l54 lab=P1EB}
C {lab_pin.sym} 500 730 0 1 {name=l55 lab=P1E}
C {lab_pin.sym} 500 700 0 1 {name=l56 lab=VDD}
T {115 fF line} 440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 700 0 0 {name=M15 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 670 0 1 {name=l57 lab=P1E}
C {lab_pin.sym} 700 700 0 0 {name=l58 lab=P1EB}
C {lab_pin.sym} 740 730 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 740 700 0 1 {name=l60 lab=VSS}
T {half: equal edges} 680 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 700 0 0 {name=M16 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 670 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 940 700 0 0 {name=l62 lab=DELAY1}
C {lab_pin.sym} 980 730 0 1 {name=l63 lab=P1B}
C {lab_pin.sym} 980 700 0 1 {name=l64 lab=VDD}
T {115 fF line} 920 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M17 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l65 lab=P1B}
C {lab_pin.sym} 1180 700 0 0 {name=l66 lab=DELAY1}
C {lab_pin.sym} 1220 730 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 700 0 1 {name=l68 lab=VSS}
T {half: equal edges} 1160 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 700 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 670 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1420 700 0 0 {name=l70 lab=P1B}
C {lab_pin.sym} 1460 730 0 1 {name=l71 lab=P1}
C {lab_pin.sym} 1460 700 0 1 {name=l72 lab=VDD}
T {115 fF line} 1400 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 700 0 0 {name=M19 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 670 0 1 {name=l73 lab=P1}
C {lab_pin.sym} 1660 700 0 0 {name=l74 lab=P1B}
C {lab_pin.sym} 1700 730 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1700 700 0 1 {name=l76 lab=VSS}
T {half: equal edges} 1640 750 0 0 0.2 0.2 {}
T {PHASE 2 ENABLE AND DELAY} -60 890 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M20 l=3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l77 lab=CLKB}
C {lab_pin.sym} -20 1000 0 0 {name=l78 lab=P1}
C {lab_pin.sym} 20 1030 0 1 {name=l79 lab=ENABLE2}
C {lab_pin.sym} 20 1000 0 1 {name=l80 lab=VDD}
T {L=3u: gap of 2.4 ns at ff, -40 C} -40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1000 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 970 0 1 {name=l81 lab=ENABLE2}
C {lab_pin.sym} 220 1000 0 0 {name=l82 lab=CLK}
C {lab_pin.sym} 260 1030 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 260 1000 0 1 {name=l84 lab=VSS}
T {minimum} 200 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l85 lab=ENABLE2}
C {lab_pin.sym} 460 1000 0 0 {name=l86 lab=P1}
C {lab_pin.sym} 500 1030 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 500 1000 0 1 {name=l88 lab=VSS}
T {holds off in phase 1} 440 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1000 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 970 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 700 1000 0 0 {name=l90 lab=ENABLE2}
C {lab_pin.sym} 740 1030 0 1 {name=l91 lab=DELAY2B}
C {lab_pin.sym} 740 1000 0 1 {name=l92 lab=VDD}
T {weak: slow rise into the capacitor} 680 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1000 0 0 {name=M24 l=0.8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 970 0 1 {name=l93 lab=DELAY2B}
C {lab_pin.sym} 940 1000 0 0 {name=l94 lab=ENABLE2}
C {lab_pin.sym} 980 1030 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 980 1000 0 1 {name=l96 lab=VSS}
T {L=0.8u: its gate loads the enable for the gap} 920 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M25 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l98 lab=DELAY2B}
C {lab_pin.sym} 1220 1030 0 1 {name=l99 lab=DELAY2}
C {lab_pin.sym} 1220 1000 0 1 {name=l100 lab=VDD}
T {fast rise into the capacitor} 1160 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 1 {name=l101 lab=DELAY2}
C {lab_pin.sym} 1420 1000 0 0 {name=l102 lab=DELAY2B}
C {lab_pin.sym} 1460 1030 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1460 1000 0 1 {name=l104 lab=VSS}
T {minimum: slow fall from the capacitor} 1400 1050 0 0 0.2 0.2 {}
T {PHASE 2 EARLY DRIVERS} -60 1190 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M27 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l106 lab=ENABLE2}
C {lab_pin.sym} 20 1330 0 1 {name=l107 lab=P2EB}
C {lab_pin.sym} 20 1300 0 1 {name=l108 lab=VDD}
T {115 fF in about 1 ns} -40 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1300 0 0 {name=M28 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1270 0 1 {name=l109 lab=P2EB}
C {lab_pin.sym} 220 1300 0 0 {name=l110 lab=ENABLE2}
C {lab_pin.sym} 260 1330 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 260 1300 0 1 {name=l112 lab=VSS}
T {half: equal edges} 200 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1300 0 0 {name=M29 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1270 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 460 1300 0 0 {name=l114 lab=P2EB}
C {lab_pin.sym} 500 1330 0 1 {name=l115 lab=P2E}
C {lab_pin.sym} 500 1300 0 1 {name=l116 lab=VDD}
T {115 fF line} 440 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=M30 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 1 {name=l117 lab=P2E}
C {lab_pin.sym} 700 1300 0 0 {name=l118 lab=P2EB}
C {lab_pin.sym} 740 1330 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 740 1300 0 1 {name=l120 lab=VSS}
T {half: equal edges} 680 1350 0 0 0.2 0.2 {}
T {DECISION GATING} -60 1590 0 0 0.5 0.5 {}
T {The selected complement line is pulled low through P2B by the pass device that D or DB holds on, and the other one is held high, so both gated lines are always driven.} -60 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -20 1700 0 0 {name=l122 lab=DELAY2}
C {lab_pin.sym} 20 1730 0 1 {name=l123 lab=P2B}
C {lab_pin.sym} 20 1700 0 1 {name=l124 lab=VDD}
T {weak: P2B alone is 20 fF} -40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1700 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1670 0 1 {name=l125 lab=P2B}
C {lab_pin.sym} 220 1700 0 0 {name=l126 lab=DELAY2}
C {lab_pin.sym} 260 1730 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 260 1700 0 1 {name=l128 lab=VSS}
T {also pulls the gated line} 200 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1700 0 0 {name=M33 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1670 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 460 1700 0 0 {name=l130 lab=DELAY2}
C {lab_pin.sym} 500 1730 0 1 {name=l131 lab=P2PB}
C {lab_pin.sym} 500 1700 0 1 {name=l132 lab=VDD}
T {turn-off edge} 440 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1700 0 0 {name=M34 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1670 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 700 1700 0 0 {name=l134 lab=D}
C {lab_pin.sym} 740 1730 0 1 {name=l135 lab=P2PB}
C {lab_pin.sym} 740 1700 0 1 {name=l136 lab=VDD}
T {holds off while D is low} 680 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1700 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1670 0 1 {name=l137 lab=P2PB}
C {lab_pin.sym} 940 1700 0 0 {name=l138 lab=D}
C {lab_pin.sym} 980 1730 0 1 {name=l139 lab=P2B}
C {lab_pin.sym} 980 1700 0 1 {name=l140 lab=VSS}
T {turn-on edge in about 1 ns} 920 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1700 0 0 {name=M36 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1180 1700 0 0 {name=l142 lab=DELAY2}
C {lab_pin.sym} 1220 1730 0 1 {name=l143 lab=P2NB}
C {lab_pin.sym} 1220 1700 0 1 {name=l144 lab=VDD}
T {turn-off edge} 1160 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1700 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1670 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 1420 1700 0 0 {name=l146 lab=DB}
C {lab_pin.sym} 1460 1730 0 1 {name=l147 lab=P2NB}
C {lab_pin.sym} 1460 1700 0 1 {name=l148 lab=VDD}
T {holds off while D is high} 1400 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1700 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1670 0 1 {name=l149 lab=P2NB}
C {lab_pin.sym} 1660 1700 0 0 {name=l150 lab=DB}
C {lab_pin.sym} 1700 1730 0 1 {name=l151 lab=P2B}
C {lab_pin.sym} 1700 1700 0 1 {name=l152 lab=VSS}
T {turn-on edge in about 1 ns} 1640 1750 0 0 0.2 0.2 {}
T {LATE PHASE 2 AND DATA CLOCK} -60 1890 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M39 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l154 lab=P2PB}
C {lab_pin.sym} 20 2030 0 1 {name=l155 lab=P2P}
C {lab_pin.sym} 20 2000 0 1 {name=l156 lab=VDD}
T {115 fF in about 1 ns} -40 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2000 0 0 {name=M40 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1970 0 1 {name=l157 lab=P2P}
C {lab_pin.sym} 220 2000 0 0 {name=l158 lab=P2PB}
C {lab_pin.sym} 260 2030 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 260 2000 0 1 {name=l160 lab=VSS}
T {half: equal edges} 200 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2000 0 0 {name=M41 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1970 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 460 2000 0 0 {name=l162 lab=P2NB}
C {lab_pin.sym} 500 2030 0 1 {name=l163 lab=P2N}
C {lab_pin.sym} 500 2000 0 1 {name=l164 lab=VDD}
T {115 fF line} 440 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2000 0 0 {name=M42 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1970 0 1 {name=l165 lab=P2N}
C {lab_pin.sym} 700 2000 0 0 {name=l166 lab=P2NB}
C {lab_pin.sym} 740 2030 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 740 2000 0 1 {name=l168 lab=VSS}
T {half: equal edges} 680 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2000 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1970 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 940 2000 0 0 {name=l170 lab=P2B}
C {lab_pin.sym} 980 2030 0 1 {name=l171 lab=P2}
C {lab_pin.sym} 980 2000 0 1 {name=l172 lab=VDD}
T {20 fF and two gates} 920 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=M44 l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l173 lab=P2}
C {lab_pin.sym} 1180 2000 0 0 {name=l174 lab=P2B}
C {lab_pin.sym} 1220 2030 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=l176 lab=VSS}
T {L=0.6u: falls with P2P, P2N} 1160 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2000 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1970 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1420 2000 0 0 {name=l178 lab=P2B}
C {lab_pin.sym} 1460 2030 0 1 {name=l179 lab=DCLK}
C {lab_pin.sym} 1460 2000 0 1 {name=l180 lab=VDD}
T {buffer input and wire} 1400 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2000 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1970 0 1 {name=l181 lab=DCLK}
C {lab_pin.sym} 1660 2000 0 0 {name=l182 lab=P2B}
C {lab_pin.sym} 1700 2030 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1700 2000 0 1 {name=l184 lab=VSS}
T {minimum} 1640 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=M47 l=2.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 370 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 1660 400 0 0 {name=l302 lab=DELAY1B}
C {lab_pin.sym} 1700 430 0 1 {name=l303 lab=VDD}
C {lab_pin.sym} 1700 400 0 1 {name=l304 lab=VDD}
T {about 50 fF while low: the edge spans several steps} 1640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 400 0 0 {name=M48 l=2.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 370 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 1900 400 0 0 {name=l306 lab=DELAY1}
C {lab_pin.sym} 1940 430 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 1940 400 0 1 {name=l308 lab=VSS}
T {about 50 fF while high} 1880 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1000 0 0 {name=M49 l=2.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 970 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 1660 1000 0 0 {name=l310 lab=DELAY2B}
C {lab_pin.sym} 1700 1030 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 1700 1000 0 1 {name=l312 lab=VDD}
T {about 50 fF while low: the edge spans several steps} 1640 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1000 0 0 {name=M50 l=2.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 970 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 1900 1000 0 0 {name=l314 lab=DELAY2}
C {lab_pin.sym} 1940 1030 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 1940 1000 0 1 {name=l316 lab=VSS}
T {about 50 fF while high} 1880 1050 0 0 0.2 0.2 {}
