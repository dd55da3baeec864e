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
T {Nodeset on the enable loop: without it the DC solution fails at ss, -40 C. It only seeds the first guess.} -400 -520 0 0 0.25 0.25 {}
C {code_shown.sym} -400 -480 0 0 {name=s1 only_toplevel=false value=".nodeset v(OFF1)=1 v(OFF2)=0"}
T {CLOCK AND DATA INPUTS} -60 -110 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CLKB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {L=0.5u: less crowbar on 2 ns edge} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=M2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=CLKB}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=CLKD}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=CLKD}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=CLKB}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=D}
C {lab_pin.sym} 980 30 0 1 {name=l19 lab=DB}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=DB}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=D}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VSS}
T {PHASE 1 ENABLE AND EARLY DRIVERS} -60 190 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=CLKD}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=ENABLE1B}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDD}
T {fans out to 4 gates} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 300 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 220 300 0 0 {name=l30 lab=OFF2}
C {lab_pin.sym} 260 330 0 1 {name=l31 lab=ENABLE1B}
C {lab_pin.sym} 260 300 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l33 lab=ENABLE1B}
C {lab_pin.sym} 460 300 0 0 {name=l34 lab=CLKD}
C {lab_pin.sym} 500 330 0 1 {name=l35 lab=STACK1A}
C {lab_pin.sym} 500 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l37 lab=STACK1A}
C {lab_pin.sym} 700 300 0 0 {name=l38 lab=OFF2}
C {lab_pin.sym} 740 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 740 300 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 300 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 940 300 0 0 {name=l42 lab=ENABLE1B}
C {lab_pin.sym} 980 330 0 1 {name=l43 lab=EARLY1}
C {lab_pin.sym} 980 300 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=EARLY1}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=ENABLE1B}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 300 0 0 {name=M13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1420 300 0 0 {name=l50 lab=ENABLE1B}
C {lab_pin.sym} 1460 330 0 1 {name=l51 lab=P1E}
C {lab_pin.sym} 1460 300 0 1 {name=l52 lab=VDD}
T {100 fF in 1 ns} 1400 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l53 lab=P1E}
C {lab_pin.sym} 1660 300 0 0 {name=l54 lab=ENABLE1B}
C {lab_pin.sym} 1700 330 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1700 300 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 300 0 0 {name=M15 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 270 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1900 300 0 0 {name=l58 lab=EARLY1}
C {lab_pin.sym} 1940 330 0 1 {name=l59 lab=P1EB}
C {lab_pin.sym} 1940 300 0 1 {name=l60 lab=VDD}
T {100 fF in 1 ns} 1880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 300 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 270 0 1 {name=l61 lab=P1EB}
C {lab_pin.sym} 2140 300 0 0 {name=l62 lab=EARLY1}
C {lab_pin.sym} 2180 330 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2180 300 0 1 {name=l64 lab=VSS}
T {PHASE 1 LEAD DELAY} -60 490 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R1 w=0.5e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l65 lab=EARLY1}
C {lab_pin.sym} 0 630 0 1 {name=l66 lab=LEADRC1}
T {31k x 37 fF: 1.3-2.5 ns lead} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 600 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 570 0 1 {name=l67 lab=LEADRC1}
C {lab_pin.sym} 240 630 0 1 {name=l68 lab=VSS}
T {37 fF} 200 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 600 0 0 {name=M17 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 460 600 0 0 {name=l70 lab=LEADRC1}
C {lab_pin.sym} 500 630 0 1 {name=l71 lab=DELAYED1B}
C {lab_pin.sym} 500 600 0 1 {name=l72 lab=VDD}
T {long L: less crowbar on RC edge} 440 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=M18 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 1 {name=l73 lab=DELAYED1B}
C {lab_pin.sym} 700 600 0 0 {name=l74 lab=LEADRC1}
C {lab_pin.sym} 740 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 740 600 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 600 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 940 600 0 0 {name=l78 lab=ENABLE1B}
C {lab_pin.sym} 980 630 0 1 {name=l79 lab=LATE1}
C {lab_pin.sym} 980 600 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=DELAYED1B}
C {lab_pin.sym} 1220 630 0 1 {name=l83 lab=LATE1}
C {lab_pin.sym} 1220 600 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 600 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l85 lab=LATE1}
C {lab_pin.sym} 1420 600 0 0 {name=l86 lab=ENABLE1B}
C {lab_pin.sym} 1460 630 0 1 {name=l87 lab=STACK1B}
C {lab_pin.sym} 1460 600 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 600 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 570 0 1 {name=l89 lab=STACK1B}
C {lab_pin.sym} 1660 600 0 0 {name=l90 lab=DELAYED1B}
C {lab_pin.sym} 1700 630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1700 600 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 600 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 570 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1900 600 0 0 {name=l94 lab=LATE1}
C {lab_pin.sym} 1940 630 0 1 {name=l95 lab=LATE1B}
C {lab_pin.sym} 1940 600 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 600 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 570 0 1 {name=l97 lab=LATE1B}
C {lab_pin.sym} 2140 600 0 0 {name=l98 lab=LATE1}
C {lab_pin.sym} 2180 630 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2180 600 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 2380 600 0 0 {name=l102 lab=LATE1B}
C {lab_pin.sym} 2420 630 0 1 {name=l103 lab=LATE1BUF}
C {lab_pin.sym} 2420 600 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 600 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 570 0 1 {name=l105 lab=LATE1BUF}
C {lab_pin.sym} 2620 600 0 0 {name=l106 lab=LATE1B}
C {lab_pin.sym} 2660 630 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2660 600 0 1 {name=l108 lab=VSS}
T {PHASE 1 GAP DELAY} -60 790 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l110 lab=P1B}
C {lab_pin.sym} 20 930 0 1 {name=l111 lab=GAPIN1}
C {lab_pin.sym} 20 900 0 1 {name=l112 lab=VDD}
T {P1B is the last to turn off} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 900 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 870 0 1 {name=l113 lab=GAPIN1}
C {lab_pin.sym} 220 900 0 0 {name=l114 lab=P1B}
C {lab_pin.sym} 260 930 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 260 900 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/rppd.sym} 480 900 0 0 {name=R2 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 870 0 1 {name=l117 lab=GAPIN1}
C {lab_pin.sym} 480 930 0 1 {name=l118 lab=GAPRC1}
T {52k x 54 fF: gap over 2 ns at ff} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 900 0 0 {name=C2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l119 lab=GAPRC1}
C {lab_pin.sym} 720 930 0 1 {name=l120 lab=VSS}
T {54 fF} 680 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 900 0 0 {name=M29 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 870 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 940 900 0 0 {name=l122 lab=GAPRC1}
C {lab_pin.sym} 980 930 0 1 {name=l123 lab=OFF1}
C {lab_pin.sym} 980 900 0 1 {name=l124 lab=VDD}
T {long L: less crowbar on RC edge} 920 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M30 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l125 lab=OFF1}
C {lab_pin.sym} 1180 900 0 0 {name=l126 lab=GAPRC1}
C {lab_pin.sym} 1220 930 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l128 lab=VSS}
T {PHASE 2 ENABLE AND EARLY DRIVERS} -60 1090 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l130 lab=CLKB}
C {lab_pin.sym} 20 1230 0 1 {name=l131 lab=ENABLE2B}
C {lab_pin.sym} 20 1200 0 1 {name=l132 lab=VDD}
T {fans out to 4 gates} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1200 0 0 {name=M32 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 220 1200 0 0 {name=l134 lab=OFF1}
C {lab_pin.sym} 260 1230 0 1 {name=l135 lab=ENABLE2B}
C {lab_pin.sym} 260 1200 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1200 0 0 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l137 lab=ENABLE2B}
C {lab_pin.sym} 460 1200 0 0 {name=l138 lab=CLKB}
C {lab_pin.sym} 500 1230 0 1 {name=l139 lab=STACK2A}
C {lab_pin.sym} 500 1200 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l141 lab=STACK2A}
C {lab_pin.sym} 700 1200 0 0 {name=l142 lab=OFF1}
C {lab_pin.sym} 740 1230 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 740 1200 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 940 1200 0 0 {name=l146 lab=ENABLE2B}
C {lab_pin.sym} 980 1230 0 1 {name=l147 lab=EARLY2}
C {lab_pin.sym} 980 1200 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l149 lab=EARLY2}
C {lab_pin.sym} 1180 1200 0 0 {name=l150 lab=ENABLE2B}
C {lab_pin.sym} 1220 1230 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=M37 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1420 1200 0 0 {name=l154 lab=ENABLE2B}
C {lab_pin.sym} 1460 1230 0 1 {name=l155 lab=P2E}
C {lab_pin.sym} 1460 1200 0 1 {name=l156 lab=VDD}
T {100 fF in 1 ns} 1400 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=M38 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l157 lab=P2E}
C {lab_pin.sym} 1660 1200 0 0 {name=l158 lab=ENABLE2B}
C {lab_pin.sym} 1700 1230 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1700 1200 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1200 0 0 {name=M39 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1170 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1900 1200 0 0 {name=l162 lab=EARLY2}
C {lab_pin.sym} 1940 1230 0 1 {name=l163 lab=P2EB}
C {lab_pin.sym} 1940 1200 0 1 {name=l164 lab=VDD}
T {100 fF in 1 ns} 1880 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1200 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1170 0 1 {name=l165 lab=P2EB}
C {lab_pin.sym} 2140 1200 0 0 {name=l166 lab=EARLY2}
C {lab_pin.sym} 2180 1230 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2180 1200 0 1 {name=l168 lab=VSS}
T {PHASE 2 LEAD DELAY} -60 1390 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R3 w=0.5e-6 l=60e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l169 lab=EARLY2}
C {lab_pin.sym} 0 1530 0 1 {name=l170 lab=LEADRC2}
T {31k x 37 fF: 1.3-2.5 ns lead} -40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 1500 0 0 {name=C3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1470 0 1 {name=l171 lab=LEADRC2}
C {lab_pin.sym} 240 1530 0 1 {name=l172 lab=VSS}
T {37 fF} 200 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1500 0 0 {name=M41 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1470 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 460 1500 0 0 {name=l174 lab=LEADRC2}
C {lab_pin.sym} 500 1530 0 1 {name=l175 lab=DELAYED2B}
C {lab_pin.sym} 500 1500 0 1 {name=l176 lab=VDD}
T {long L: less crowbar on RC edge} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1500 0 0 {name=M42 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1470 0 1 {name=l177 lab=DELAYED2B}
C {lab_pin.sym} 700 1500 0 0 {name=l178 lab=LEADRC2}
C {lab_pin.sym} 740 1530 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 740 1500 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1500 0 0 {name=M43 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1470 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 940 1500 0 0 {name=l182 lab=ENABLE2B}
C {lab_pin.sym} 980 1530 0 1 {name=l183 lab=LATE2}
C {lab_pin.sym} 980 1500 0 1 {name=l184 lab=VDD}
T {2x: drives 3 gates} 920 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M44 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1180 1500 0 0 {name=l186 lab=DELAYED2B}
C {lab_pin.sym} 1220 1530 0 1 {name=l187 lab=LATE2}
C {lab_pin.sym} 1220 1500 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1500 0 0 {name=M45 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 1 {name=l189 lab=LATE2}
C {lab_pin.sym} 1420 1500 0 0 {name=l190 lab=ENABLE2B}
C {lab_pin.sym} 1460 1530 0 1 {name=l191 lab=STACK2B}
C {lab_pin.sym} 1460 1500 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1500 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1470 0 1 {name=l193 lab=STACK2B}
C {lab_pin.sym} 1660 1500 0 0 {name=l194 lab=DELAYED2B}
C {lab_pin.sym} 1700 1530 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1700 1500 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1500 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1470 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1900 1500 0 0 {name=l198 lab=LATE2}
C {lab_pin.sym} 1940 1530 0 1 {name=l199 lab=LATE2B}
C {lab_pin.sym} 1940 1500 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1500 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1470 0 1 {name=l201 lab=LATE2B}
C {lab_pin.sym} 2140 1500 0 0 {name=l202 lab=LATE2}
C {lab_pin.sym} 2180 1530 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 2180 1500 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=M49 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 2380 1500 0 0 {name=l206 lab=LATE2B}
C {lab_pin.sym} 2420 1530 0 1 {name=l207 lab=LATE2BUF}
C {lab_pin.sym} 2420 1500 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 1500 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1470 0 1 {name=l209 lab=LATE2BUF}
C {lab_pin.sym} 2620 1500 0 0 {name=l210 lab=LATE2B}
C {lab_pin.sym} 2660 1530 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 2660 1500 0 1 {name=l212 lab=VSS}
T {PHASE 2 GAP DELAY} -60 1690 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M51 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l214 lab=P2PB}
C {lab_pin.sym} 20 1830 0 1 {name=l215 lab=GAPIN2}
C {lab_pin.sym} 20 1800 0 1 {name=l216 lab=VDD}
T {P2PB, P2NB turn off last} -40 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1800 0 0 {name=M52 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1770 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 220 1800 0 0 {name=l218 lab=P2NB}
C {lab_pin.sym} 260 1830 0 1 {name=l219 lab=GAPIN2}
C {lab_pin.sym} 260 1800 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1800 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1770 0 1 {name=l221 lab=GAPIN2}
C {lab_pin.sym} 460 1800 0 0 {name=l222 lab=P2PB}
C {lab_pin.sym} 500 1830 0 1 {name=l223 lab=STACK2C}
C {lab_pin.sym} 500 1800 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1800 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1770 0 1 {name=l225 lab=STACK2C}
C {lab_pin.sym} 700 1800 0 0 {name=l226 lab=P2NB}
C {lab_pin.sym} 740 1830 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 740 1800 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/rppd.sym} 960 1800 0 0 {name=R4 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1770 0 1 {name=l229 lab=GAPIN2}
C {lab_pin.sym} 960 1830 0 1 {name=l230 lab=GAPRC2}
T {52k x 54 fF: gap over 2 ns at ff} 920 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=C4 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l231 lab=GAPRC2}
C {lab_pin.sym} 1200 1830 0 1 {name=l232 lab=VSS}
T {54 fF} 1160 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1800 0 0 {name=M55 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 1420 1800 0 0 {name=l234 lab=GAPRC2}
C {lab_pin.sym} 1460 1830 0 1 {name=l235 lab=OFF2}
C {lab_pin.sym} 1460 1800 0 1 {name=l236 lab=VDD}
T {long L: less crowbar on RC edge} 1400 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1800 0 0 {name=M56 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1770 0 1 {name=l237 lab=OFF2}
C {lab_pin.sym} 1660 1800 0 0 {name=l238 lab=GAPRC2}
C {lab_pin.sym} 1700 1830 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1700 1800 0 1 {name=l240 lab=VSS}
T {PHASE 1 LATE DRIVERS} -60 1990 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M57 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} -20 2100 0 0 {name=l242 lab=LATE1B}
C {lab_pin.sym} 20 2130 0 1 {name=l243 lab=P1}
C {lab_pin.sym} 20 2100 0 1 {name=l244 lab=VDD}
T {100 fF in 1 ns} -40 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2100 0 0 {name=M58 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2070 0 1 {name=l245 lab=P1}
C {lab_pin.sym} 220 2100 0 0 {name=l246 lab=LATE1B}
C {lab_pin.sym} 260 2130 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 260 2100 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2100 0 0 {name=M59 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2070 0 1 {name=l249 lab=VDD}
C {lab_pin.sym} 460 2100 0 0 {name=l250 lab=LATE1BUF}
C {lab_pin.sym} 500 2130 0 1 {name=l251 lab=P1B}
C {lab_pin.sym} 500 2100 0 1 {name=l252 lab=VDD}
T {100 fF in 1 ns} 440 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2100 0 0 {name=M60 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2070 0 1 {name=l253 lab=P1B}
C {lab_pin.sym} 700 2100 0 0 {name=l254 lab=LATE1BUF}
C {lab_pin.sym} 740 2130 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 740 2100 0 1 {name=l256 lab=VSS}
T {PHASE 2 LATE DRIVERS AND DATA CLOCK} -60 2290 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M61 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l258 lab=LATE2B}
C {lab_pin.sym} 20 2430 0 1 {name=l259 lab=P2}
C {lab_pin.sym} 20 2400 0 1 {name=l260 lab=VDD}
T {20 fF} -40 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2400 0 0 {name=M62 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2370 0 1 {name=l261 lab=P2}
C {lab_pin.sym} 220 2400 0 0 {name=l262 lab=LATE2B}
C {lab_pin.sym} 260 2430 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 260 2400 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2400 0 0 {name=M63 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2370 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 460 2400 0 0 {name=l266 lab=LATE2BUF}
C {lab_pin.sym} 500 2430 0 1 {name=l267 lab=P2B}
C {lab_pin.sym} 500 2400 0 1 {name=l268 lab=VDD}
T {20 fF} 440 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2400 0 0 {name=M64 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2370 0 1 {name=l269 lab=P2B}
C {lab_pin.sym} 700 2400 0 0 {name=l270 lab=LATE2BUF}
C {lab_pin.sym} 740 2430 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 740 2400 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2400 0 0 {name=M65 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 940 2400 0 0 {name=l274 lab=LATE2B}
C {lab_pin.sym} 980 2430 0 1 {name=l275 lab=DCLK}
C {lab_pin.sym} 980 2400 0 1 {name=l276 lab=VDD}
T {buffer input and wire} 920 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l277 lab=DCLK}
C {lab_pin.sym} 1180 2400 0 0 {name=l278 lab=LATE2B}
C {lab_pin.sym} 1220 2430 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1220 2400 0 1 {name=l280 lab=VSS}
T {DECISION GATING} -60 2590 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=M67 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} -20 2700 0 0 {name=l282 lab=LATE2}
C {lab_pin.sym} 20 2730 0 1 {name=l283 lab=SELECTPB}
C {lab_pin.sym} 20 2700 0 1 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2700 0 0 {name=M68 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2670 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 220 2700 0 0 {name=l286 lab=D}
C {lab_pin.sym} 260 2730 0 1 {name=l287 lab=SELECTPB}
C {lab_pin.sym} 260 2700 0 1 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2700 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2670 0 1 {name=l289 lab=SELECTPB}
C {lab_pin.sym} 460 2700 0 0 {name=l290 lab=LATE2}
C {lab_pin.sym} 500 2730 0 1 {name=l291 lab=STACK2D}
C {lab_pin.sym} 500 2700 0 1 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2700 0 0 {name=M70 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2670 0 1 {name=l293 lab=STACK2D}
C {lab_pin.sym} 700 2700 0 0 {name=l294 lab=D}
C {lab_pin.sym} 740 2730 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 740 2700 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2700 0 0 {name=M71 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2670 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 940 2700 0 0 {name=l298 lab=LATE2}
C {lab_pin.sym} 980 2730 0 1 {name=l299 lab=SELECTNB}
C {lab_pin.sym} 980 2700 0 1 {name=l300 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=M72 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 1180 2700 0 0 {name=l302 lab=DB}
C {lab_pin.sym} 1220 2730 0 1 {name=l303 lab=SELECTNB}
C {lab_pin.sym} 1220 2700 0 1 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2700 0 0 {name=M73 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2670 0 1 {name=l305 lab=SELECTNB}
C {lab_pin.sym} 1420 2700 0 0 {name=l306 lab=LATE2}
C {lab_pin.sym} 1460 2730 0 1 {name=l307 lab=STACK2E}
C {lab_pin.sym} 1460 2700 0 1 {name=l308 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2700 0 0 {name=M74 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2670 0 1 {name=l309 lab=STACK2E}
C {lab_pin.sym} 1660 2700 0 0 {name=l310 lab=DB}
C {lab_pin.sym} 1700 2730 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 1700 2700 0 1 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2700 0 0 {name=M75 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2670 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 1900 2700 0 0 {name=l314 lab=SELECTPB}
C {lab_pin.sym} 1940 2730 0 1 {name=l315 lab=SELECTP}
C {lab_pin.sym} 1940 2700 0 1 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2700 0 0 {name=M76 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 2670 0 1 {name=l317 lab=SELECTP}
C {lab_pin.sym} 2140 2700 0 0 {name=l318 lab=SELECTPB}
C {lab_pin.sym} 2180 2730 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 2180 2700 0 1 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2700 0 0 {name=M77 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2670 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 2380 2700 0 0 {name=l322 lab=SELECTNB}
C {lab_pin.sym} 2420 2730 0 1 {name=l323 lab=SELECTN}
C {lab_pin.sym} 2420 2700 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 2700 0 0 {name=M78 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 2670 0 1 {name=l325 lab=SELECTN}
C {lab_pin.sym} 2620 2700 0 0 {name=l326 lab=SELECTNB}
C {lab_pin.sym} 2660 2730 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 2660 2700 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 2700 0 0 {name=M79 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2900 2670 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 2860 2700 0 0 {name=l330 lab=SELECTPB}
C {lab_pin.sym} 2900 2730 0 1 {name=l331 lab=P2P}
C {lab_pin.sym} 2900 2700 0 1 {name=l332 lab=VDD}
T {100 fF in 1 ns} 2840 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 2700 0 0 {name=M80 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 2670 0 1 {name=l333 lab=P2P}
C {lab_pin.sym} 3100 2700 0 0 {name=l334 lab=SELECTPB}
C {lab_pin.sym} 3140 2730 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 3140 2700 0 1 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 2700 0 0 {name=M81 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 2670 0 1 {name=l337 lab=VDD}
C {lab_pin.sym} 3340 2700 0 0 {name=l338 lab=SELECTP}
C {lab_pin.sym} 3380 2730 0 1 {name=l339 lab=P2PB}
C {lab_pin.sym} 3380 2700 0 1 {name=l340 lab=VDD}
T {100 fF in 1 ns} 3320 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 2700 0 0 {name=M82 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2670 0 1 {name=l341 lab=P2PB}
C {lab_pin.sym} 3580 2700 0 0 {name=l342 lab=SELECTP}
C {lab_pin.sym} 3620 2730 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 3620 2700 0 1 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 2700 0 0 {name=M83 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3860 2670 0 1 {name=l345 lab=VDD}
C {lab_pin.sym} 3820 2700 0 0 {name=l346 lab=SELECTNB}
C {lab_pin.sym} 3860 2730 0 1 {name=l347 lab=P2N}
C {lab_pin.sym} 3860 2700 0 1 {name=l348 lab=VDD}
T {100 fF in 1 ns} 3800 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 2700 0 0 {name=M84 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4100 2670 0 1 {name=l349 lab=P2N}
C {lab_pin.sym} 4060 2700 0 0 {name=l350 lab=SELECTNB}
C {lab_pin.sym} 4100 2730 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 4100 2700 0 1 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4320 2700 0 0 {name=M85 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 2670 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 4300 2700 0 0 {name=l354 lab=SELECTN}
C {lab_pin.sym} 4340 2730 0 1 {name=l355 lab=P2NB}
C {lab_pin.sym} 4340 2700 0 1 {name=l356 lab=VDD}
T {100 fF in 1 ns} 4280 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 2700 0 0 {name=M86 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 2670 0 1 {name=l357 lab=P2NB}
C {lab_pin.sym} 4540 2700 0 0 {name=l358 lab=SELECTN}
C {lab_pin.sym} 4580 2730 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 4580 2700 0 1 {name=l360 lab=VSS}
