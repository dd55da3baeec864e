v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -520 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -480 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=VCMO}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=IB}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=VSS}
T {BIAS} 140 -610 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=MREF l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -500 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 -470 0 1 {name=l3 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 -500 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {IB diode, 1 uA; L=2u for mirror accuracy} 140 -455 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -270 0 0 {name=MTAIL l=2u w=22u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -300 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -270 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 -240 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 -270 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {11 fingers: 2.75 uA tail for gm and slew} 140 -225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=MLEGN l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -40 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 -10 0 1 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 -40 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {1 finger: 0.25 uA into the VBN diode} 140 5 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 190 0 0 {name=MLEGC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 160 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 190 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 220 0 1 {name=l15 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 220 190 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {half finger: about 0.13 uA for VBNC} 140 235 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -40 0 0 {name=MDN l=8u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -70 0 1 {name=l17 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 -40 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 -10 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -40 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {sink unit cell, same density as the sinks} 460 5 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 190 0 0 {name=MDNC l=8u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 160 0 1 {name=l21 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 500 190 0 0 {name=l22 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 540 220 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 190 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {W/L 0.056: sink and cascode share the swing at 125 C} 460 235 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 420 0 0 {name=MLEGP l=8u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 390 0 1 {name=l25 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 500 420 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 450 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 420 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {half unit: about 0.13 uA for VBPC} 460 465 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 650 0 0 {name=MDPC l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 620 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 650 0 0 {name=l30 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 540 680 0 1 {name=l31 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 540 650 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {W/L 1/8: top sources near 0.11 V Vds} 460 695 0 0 0.18 0.18 {}
T {FOLDED CASCODE} 780 -610 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -500 0 0 {name=MINP l=1u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -530 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 -500 0 0 {name=l34 sig_type=std_logic lab=INP}
C {lab_pin.sym} 860 -470 0 1 {name=l35 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 860 -500 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {48 um2 for flicker; weak inversion for gm} 780 -455 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -500 0 0 {name=MINN l=1u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -530 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1140 -500 0 0 {name=l38 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1180 -470 0 1 {name=l39 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1180 -500 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {48 um2 for flicker; weak inversion for gm} 1100 -455 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -270 0 0 {name=MTOPP l=1u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -300 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -270 0 0 {name=l42 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 860 -240 0 1 {name=l43 sig_type=std_logic lab=topp}
C {lab_pin.sym} 860 -270 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {1.375 uA; W/L 48 keeps it saturated at swing} 780 -225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -270 0 0 {name=MTOPN l=1u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -270 0 0 {name=l46 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1180 -240 0 1 {name=l47 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1180 -270 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {1.375 uA; W/L 48 keeps it saturated at swing} 1100 -225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -40 0 0 {name=MCASPP l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -70 0 1 {name=l49 sig_type=std_logic lab=topp}
C {lab_pin.sym} 820 -40 0 0 {name=l50 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 860 -10 0 1 {name=l51 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 860 -40 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {W/L 64: deep weak inversion for the swing} 780 5 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -40 0 0 {name=MCASPN l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -70 0 1 {name=l53 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1140 -40 0 0 {name=l54 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1180 -10 0 1 {name=l55 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1180 -40 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {W/L 64: deep weak inversion for the swing} 1100 5 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 190 0 0 {name=MCASNP l=3u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 160 0 1 {name=l57 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 820 190 0 0 {name=l58 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 860 220 0 1 {name=l59 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 860 190 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {W/L 24, L=3u: gain at swing; longer lowers the fold pole} 780 235 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 190 0 0 {name=MCASNN l=3u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 160 0 1 {name=l61 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1140 190 0 0 {name=l62 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1180 220 0 1 {name=l63 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1180 190 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {W/L 24, L=3u: gain at swing; longer lowers the fold pole} 1100 235 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 420 0 0 {name=MSINKP l=8u w=33u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 390 0 1 {name=l65 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 820 420 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 450 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 420 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {11 units: 2.75 uA; L=8u for output resistance} 780 465 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 420 0 0 {name=MSINKN l=8u w=33u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 390 0 1 {name=l69 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1140 420 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1180 450 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 420 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {11 units: 2.75 uA; L=8u for output resistance} 1100 465 0 0 0.18 0.18 {}
T {HALF-CIRCUIT REPLICA} 1420 -610 0 0 0.4 0.4 {}
T {Scaled 2:11, it sets the top current so that the CMFB only trims mismatch.} 1420 -580 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -500 0 0 {name=MRTAIL l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -530 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -500 0 0 {name=l74 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1500 -470 0 1 {name=l75 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 1500 -500 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {2 fingers of the tail} 1420 -455 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -270 0 0 {name=MRINP l=1u w=8.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -300 0 1 {name=l77 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 1460 -270 0 0 {name=l78 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1500 -240 0 1 {name=l79 sig_type=std_logic lab=replica_fold}
C {lab_pin.sym} 1500 -270 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {input pair density, driven by both inputs} 1420 -225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -270 0 0 {name=MRINN l=1u w=8.7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -300 0 1 {name=l81 sig_type=std_logic lab=replica_tail}
C {lab_pin.sym} 1780 -270 0 0 {name=l82 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1820 -240 0 1 {name=l83 sig_type=std_logic lab=replica_fold}
C {lab_pin.sym} 1820 -270 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {input pair density, driven by both inputs} 1740 -225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -40 0 0 {name=MRSINK l=8u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -70 0 1 {name=l85 sig_type=std_logic lab=replica_fold}
C {lab_pin.sym} 1460 -40 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1500 -10 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 -40 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {4 units: 2/11 of a sink at the same Vds} 1420 5 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 190 0 0 {name=MRCAS l=3u w=26.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 160 0 1 {name=l89 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1460 190 0 0 {name=l90 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1500 220 0 1 {name=l91 sig_type=std_logic lab=replica_fold}
C {lab_pin.sym} 1500 190 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {cascode density, so the fold voltage matches} 1420 235 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -40 0 0 {name=MDTOP l=1u w=17.44u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -40 0 0 {name=l94 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1820 -10 0 1 {name=l95 sig_type=std_logic lab=replica_top}
C {lab_pin.sym} 1820 -40 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {top density at 0.5 uA} 1740 5 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 190 0 0 {name=MDTOPC l=1u w=23.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 160 0 1 {name=l97 sig_type=std_logic lab=replica_top}
C {lab_pin.sym} 1780 190 0 0 {name=l98 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1820 220 0 1 {name=l99 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1820 190 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {cascode so the diode sees the top Vds} 1740 235 0 0 0.18 0.18 {}
T {COMMON-MODE FEEDBACK} 2060 -610 0 0 0.4 0.4 {}
T {Degenerated pairs keep CM control over most of the 0.34 V swing a side. The stability bench breaks the CM loop at the sense resistors.} 2060 -580 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2120 -500 0 0 {name=RSENSEP w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -530 0 1 {name=l101 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 2120 -470 0 1 {name=l102 sig_type=std_logic lab=sensep}
T {5 kOhm: CM loop break point} 2060 -455 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2440 -500 0 0 {name=RSENSEN w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 -530 0 1 {name=l103 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2440 -470 0 1 {name=l104 sig_type=std_logic lab=sensen}
T {5 kOhm: CM loop break point} 2380 -455 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -500 0 0 {name=MDMIR l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -530 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2740 -500 0 0 {name=l106 sig_type=std_logic lab=cm_mirror}
C {lab_pin.sym} 2780 -470 0 1 {name=l107 sig_type=std_logic lab=cm_mirror}
C {lab_pin.sym} 2780 -500 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {returns the sense-side current to cmfb} 2700 -455 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -500 0 0 {name=MMIR l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 -530 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 -500 0 0 {name=l110 sig_type=std_logic lab=cm_mirror}
C {lab_pin.sym} 3100 -470 0 1 {name=l111 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 3100 -500 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {returns the sense-side current to cmfb} 3020 -455 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -270 0 0 {name=MCMPS l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -300 0 1 {name=l113 sig_type=std_logic lab=cm_mirror}
C {lab_pin.sym} 2100 -270 0 0 {name=l114 sig_type=std_logic lab=sensep}
C {lab_pin.sym} 2140 -240 0 1 {name=l115 sig_type=std_logic lab=cmp_sense}
C {lab_pin.sym} 2140 -270 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {L=6u at 0.1 uA: wide input range} 2060 -225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -270 0 0 {name=MCMPR l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -300 0 1 {name=l117 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2420 -270 0 0 {name=l118 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 2460 -240 0 1 {name=l119 sig_type=std_logic lab=cmp_ref}
C {lab_pin.sym} 2460 -270 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {L=6u at 0.1 uA: wide input range} 2380 -225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -40 0 0 {name=MCMPD l=60u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -70 0 1 {name=l121 sig_type=std_logic lab=cmp_sense}
C {lab_pin.sym} 2100 -40 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 -10 0 1 {name=l123 sig_type=std_logic lab=cmp_ref}
C {lab_pin.sym} 2140 -40 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {about 2 MOhm, gate at VDD: range near 0.3 V} 2060 5 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 190 0 0 {name=MCMPT1 l=8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 160 0 1 {name=l125 sig_type=std_logic lab=cmp_sense}
C {lab_pin.sym} 2100 190 0 0 {name=l126 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2140 220 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 190 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {0.1 uA from VBN} 2060 235 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 190 0 0 {name=MCMPT2 l=8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 160 0 1 {name=l129 sig_type=std_logic lab=cmp_ref}
C {lab_pin.sym} 2420 190 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2460 220 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 190 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {0.1 uA from VBN} 2380 235 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -270 0 0 {name=MCMNS l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -300 0 1 {name=l133 sig_type=std_logic lab=cm_mirror}
C {lab_pin.sym} 2740 -270 0 0 {name=l134 sig_type=std_logic lab=sensen}
C {lab_pin.sym} 2780 -240 0 1 {name=l135 sig_type=std_logic lab=cmn_sense}
C {lab_pin.sym} 2780 -270 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {L=6u at 0.1 uA: wide input range} 2700 -225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -270 0 0 {name=MCMNR l=6u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 -300 0 1 {name=l137 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 3060 -270 0 0 {name=l138 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 3100 -240 0 1 {name=l139 sig_type=std_logic lab=cmn_ref}
C {lab_pin.sym} 3100 -270 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {L=6u at 0.1 uA: wide input range} 3020 -225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -40 0 0 {name=MCMND l=60u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -70 0 1 {name=l141 sig_type=std_logic lab=cmn_sense}
C {lab_pin.sym} 2740 -40 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -10 0 1 {name=l143 sig_type=std_logic lab=cmn_ref}
C {lab_pin.sym} 2780 -40 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {about 2 MOhm, gate at VDD: range near 0.3 V} 2700 5 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 190 0 0 {name=MCMNT1 l=8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 160 0 1 {name=l145 sig_type=std_logic lab=cmn_sense}
C {lab_pin.sym} 2740 190 0 0 {name=l146 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2780 220 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 190 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {0.1 uA from VBN} 2700 235 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 190 0 0 {name=MCMNT2 l=8u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 160 0 1 {name=l149 sig_type=std_logic lab=cmn_ref}
C {lab_pin.sym} 3060 190 0 0 {name=l150 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3100 220 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3100 190 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {0.1 uA from VBN} 3020 235 0 0 0.18 0.18 {}
