v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=VINP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=VINN}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=VCMI}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=SUMP}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=SUMN}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=OUTP}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=OUTN}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=P1}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=P1B}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=P1E}
C {ipin.sym} -400 -40 0 0 {name=p13 lab=P2E}
C {ipin.sym} -400 -10 0 0 {name=p14 lab=P2P}
C {ipin.sym} -400 20 0 0 {name=p15 lab=P2PB}
C {ipin.sym} -400 50 0 0 {name=p16 lab=P2N}
C {ipin.sym} -400 80 0 0 {name=p17 lab=P2NB}
C {iopin.sym} -400 110 0 0 {name=p18 lab=VDD}
C {iopin.sym} -400 140 0 0 {name=p19 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSNP l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VINP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=P1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=BPP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {W=2u L=0.3u: 8k worst at ss cold} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MSPP l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=VINP}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=P1B}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=BPP}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VDD}
T {Wp=2Wn: weaker PMOS mid-rail} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MRNP1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=VREFP}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=P2P}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=BPP}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
T {same TG as sampling} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MRPP1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=VREFP}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=P2PB}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=BPP}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MRNP2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=VREFN}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=P2N}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=BPP}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MRPP2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=VREFN}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=P2NB}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 lab=BPP}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MTP1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=TPP}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=P1E}
C {lab_pin.sym} 1580 30 0 1 {name=l27 lab=VCMI}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=VSS}
T {NMOS only: node sits near 0.3 V} 1520 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 0 0 0 {name=MTP2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=TPP}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=P2E}
C {lab_pin.sym} 1840 30 0 1 {name=l31 lab=SUMP}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CSP1 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l33 lab=TPP}
C {lab_pin.sym} 0 230 0 0 {name=l34 lab=BPP}
T {375f unit: kT/C for 76 dB at 125 C} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=CSP2 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l35 lab=TPP}
C {lab_pin.sym} 260 230 0 0 {name=l36 lab=BPP}
C {sg13g2_pr/cap_cmim.sym} 520 200 0 0 {name=CIP1 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l37 lab=SUMP}
C {lab_pin.sym} 520 230 0 0 {name=l38 lab=OUTP}
T {Ci = 2 Cs: gain 0.5} 480 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 200 0 0 {name=CIP2 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l39 lab=SUMP}
C {lab_pin.sym} 780 230 0 0 {name=l40 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=CIP3 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l41 lab=SUMP}
C {lab_pin.sym} 1040 230 0 0 {name=l42 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 1300 200 0 0 {name=CIP4 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 0 {name=l43 lab=SUMP}
C {lab_pin.sym} 1300 230 0 0 {name=l44 lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MSNN l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l55 lab=VINN}
C {lab_pin.sym} 760 400 0 0 {name=l56 lab=P1}
C {lab_pin.sym} 800 430 0 1 {name=l57 lab=BPN}
C {lab_pin.sym} 800 400 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 400 0 0 {name=MSPN l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l59 lab=VINN}
C {lab_pin.sym} 1020 400 0 0 {name=l60 lab=P1B}
C {lab_pin.sym} 1060 370 0 1 {name=l61 lab=BPN}
C {lab_pin.sym} 1060 400 0 1 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MRNN1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l63 lab=VREFN}
C {lab_pin.sym} 1280 400 0 0 {name=l64 lab=P2P}
C {lab_pin.sym} 1320 430 0 1 {name=l65 lab=BPN}
C {lab_pin.sym} 1320 400 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 400 0 0 {name=MRPN1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 430 0 1 {name=l67 lab=VREFN}
C {lab_pin.sym} 1540 400 0 0 {name=l68 lab=P2PB}
C {lab_pin.sym} 1580 370 0 1 {name=l69 lab=BPN}
C {lab_pin.sym} 1580 400 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 400 0 0 {name=MRNN2 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 370 0 1 {name=l71 lab=VREFP}
C {lab_pin.sym} 1800 400 0 0 {name=l72 lab=P2N}
C {lab_pin.sym} 1840 430 0 1 {name=l73 lab=BPN}
C {lab_pin.sym} 1840 400 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MRPN2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=VREFP}
C {lab_pin.sym} -20 600 0 0 {name=l76 lab=P2NB}
C {lab_pin.sym} 20 570 0 1 {name=l77 lab=BPN}
C {lab_pin.sym} 20 600 0 1 {name=l78 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=MTN1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l79 lab=TPN}
C {lab_pin.sym} 240 600 0 0 {name=l80 lab=P1E}
C {lab_pin.sym} 280 630 0 1 {name=l81 lab=VCMI}
C {lab_pin.sym} 280 600 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=MTN2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l83 lab=TPN}
C {lab_pin.sym} 500 600 0 0 {name=l84 lab=P2E}
C {lab_pin.sym} 540 630 0 1 {name=l85 lab=SUMN}
C {lab_pin.sym} 540 600 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 780 600 0 0 {name=CSN1 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 780 570 0 0 {name=l87 lab=TPN}
C {lab_pin.sym} 780 630 0 0 {name=l88 lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 1040 600 0 0 {name=CSN2 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 570 0 0 {name=l89 lab=TPN}
C {lab_pin.sym} 1040 630 0 0 {name=l90 lab=BPN}
C {sg13g2_pr/cap_cmim.sym} 1300 600 0 0 {name=CIN1 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l91 lab=SUMN}
C {lab_pin.sym} 1300 630 0 0 {name=l92 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1560 600 0 0 {name=CIN2 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l93 lab=SUMN}
C {lab_pin.sym} 1560 630 0 0 {name=l94 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1820 600 0 0 {name=CIN3 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l95 lab=SUMN}
C {lab_pin.sym} 1820 630 0 0 {name=l96 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CIN4 model=cap_cmim w=15.76u l=15.76u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l97 lab=SUMN}
C {lab_pin.sym} 0 830 0 0 {name=l98 lab=OUTN}
