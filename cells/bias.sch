v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -570 0 0 {name=p1 lab=IB1}
C {iopin.sym} -400 -540 0 0 {name=p2 lab=IB2}
C {opin.sym} -400 -510 0 0 {name=p3 lab=VCMI}
C {opin.sym} -400 -480 0 0 {name=p4 lab=VCMO}
C {iopin.sym} -400 -450 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p6 lab=VSS}
T {CORE} -60 -420 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l2 lab=nbias}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {L=4u: mirror match, supply rejection} -40 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l6 lab=pbias}
C {lab_pin.sym} 180 -300 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 20 -70 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} -20 -100 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=VSS}
T {unit: low inversion at 0.5 uA, 16 um2 for match} -40 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MN2A l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 220 -70 0 1 {name=l14 lab=nres}
C {lab_pin.sym} 180 -100 0 0 {name=l15 lab=nbias}
C {lab_pin.sym} 220 -100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -100 0 0 {name=MN2B l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -130 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 360 -70 0 1 {name=l18 lab=nres}
C {lab_pin.sym} 320 -100 0 0 {name=l19 lab=nbias}
C {lab_pin.sym} 360 -100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=MN2C l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -130 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 500 -70 0 1 {name=l22 lab=nres}
C {lab_pin.sym} 460 -100 0 0 {name=l23 lab=nbias}
C {lab_pin.sym} 500 -100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 0 {name=MN2D l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} 640 -70 0 1 {name=l26 lab=nres}
C {lab_pin.sym} 600 -100 0 0 {name=l27 lab=nbias}
C {lab_pin.sym} 640 -100 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MN2E l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l29 lab=pbias}
C {lab_pin.sym} 220 90 0 1 {name=l30 lab=nres}
C {lab_pin.sym} 180 60 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} 220 60 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 60 0 0 {name=MN2F l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 30 0 1 {name=l33 lab=pbias}
C {lab_pin.sym} 360 90 0 1 {name=l34 lab=nres}
C {lab_pin.sym} 320 60 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 360 60 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=MN2G l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 30 0 1 {name=l37 lab=pbias}
C {lab_pin.sym} 500 90 0 1 {name=l38 lab=nres}
C {lab_pin.sym} 460 60 0 0 {name=l39 lab=nbias}
C {lab_pin.sym} 500 60 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 0 {name=MN2H l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l41 lab=pbias}
C {lab_pin.sym} 640 90 0 1 {name=l42 lab=nres}
C {lab_pin.sym} 600 60 0 0 {name=l43 lab=nbias}
C {lab_pin.sym} 640 60 0 1 {name=l44 lab=VSS}
T {K=8: eight MN1 units, 3x3 centroid around MN1} 160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=RB w=0.5e-6 l=312e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 0 {name=l45 lab=nres}
C {lab_pin.sym} 800 -70 0 0 {name=l46 lab=VSS}
T {160k: 0.5 uA a branch} 760 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -100 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} 900 -70 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 -100 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 0 {name=l49 lab=pbias}
C {lab_pin.sym} 1000 -70 0 0 {name=l50 lab=VSS}
T {START-UP} 1140 -420 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MSP l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 -270 0 1 {name=l52 lab=nstart}
C {lab_pin.sym} 1180 -300 0 0 {name=l53 lab=VCMO}
C {lab_pin.sym} 1220 -300 0 1 {name=l54 lab=VDD}
T {gate at VCMO: about 30 nA pull-up} 1160 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=MSS l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l55 lab=nstart}
C {lab_pin.sym} 1220 -70 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1180 -100 0 0 {name=l57 lab=nbias}
C {lab_pin.sym} 1220 -100 0 1 {name=l58 lab=VSS}
T {mirrors 0.12 uA, holds nstart low} 1160 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MSK l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l59 lab=pbias}
C {lab_pin.sym} 1420 -270 0 1 {name=l60 lab=nbias}
C {lab_pin.sym} 1380 -300 0 0 {name=l61 lab=nstart}
C {lab_pin.sym} 1420 -300 0 1 {name=l62 lab=VSS}
T {kicks pbias into nbias} 1360 -255 0 0 0.2 0.2 {}
T {The pull-up gate sits at VCMO rather than VSS to keep its current near 30 nA.} 1140 40 0 0 0.2 0.2 {}
T {A fast supply ramp starts the core through coupling alone. MSK is needed when the core rests at zero.} 1140 60 0 0 0.2 0.2 {}
T {CASCODE BIAS} -60 380 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP3 l=4u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l64 lab=ncas}
C {lab_pin.sym} -20 500 0 0 {name=l65 lab=pbias}
C {lab_pin.sym} 20 500 0 1 {name=l66 lab=VDD}
T {quarter of MP1: 0.125 uA} -40 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MCT l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l67 lab=ncas}
C {lab_pin.sym} 220 530 0 1 {name=l68 lab=nstack}
C {lab_pin.sym} 180 500 0 0 {name=l69 lab=ncas}
C {lab_pin.sym} 220 500 0 1 {name=l70 lab=VSS}
T {density of MK1} 160 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MCB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l71 lab=nstack}
C {lab_pin.sym} 220 730 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 180 700 0 0 {name=l73 lab=nstack}
C {lab_pin.sym} 220 700 0 1 {name=l74 lab=VSS}
T {density of MN1} 160 745 0 0 0.2 0.2 {}
T {Sink drains sit at Vgs(MN1), so the outputs copy MN1 at its own Vds.} -60 800 0 0 0.2 0.2 {}
T {OUTPUTS} 540 380 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MK1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l75 lab=IB1}
C {lab_pin.sym} 620 530 0 1 {name=l76 lab=sink1}
C {lab_pin.sym} 580 500 0 0 {name=l77 lab=ncas}
C {lab_pin.sym} 620 500 0 1 {name=l78 lab=VSS}
T {L=2u cascode: 55 Mohm out} 560 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MO1A l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l79 lab=sink1}
C {lab_pin.sym} 620 730 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 580 700 0 0 {name=l81 lab=nbias}
C {lab_pin.sym} 620 700 0 1 {name=l82 lab=VSS}
T {with MO1B and MO1C, 2.5 MN1 units: 1.25 uA} 560 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MO1B l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l83 lab=sink1}
C {lab_pin.sym} 820 730 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 780 700 0 0 {name=l85 lab=nbias}
C {lab_pin.sym} 820 700 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MO1C l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l200 lab=sink1}
C {lab_pin.sym} 820 930 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 780 900 0 0 {name=l202 lab=nbias}
C {lab_pin.sym} 820 900 0 1 {name=l203 lab=VSS}
T {half unit: integrator 1 slews out by 400 ns at ss, -40 C} 740 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MK2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l87 lab=IB2}
C {lab_pin.sym} 1020 530 0 1 {name=l88 lab=sink2}
C {lab_pin.sym} 980 500 0 0 {name=l89 lab=ncas}
C {lab_pin.sym} 1020 500 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MO2A l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l91 lab=sink2}
C {lab_pin.sym} 1020 730 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 980 700 0 0 {name=l93 lab=nbias}
C {lab_pin.sym} 1020 700 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MO2B l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l95 lab=sink2}
C {lab_pin.sym} 1220 730 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 1180 700 0 0 {name=l97 lab=nbias}
C {lab_pin.sym} 1220 700 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 500 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 470 0 0 {name=l99 lab=IB1}
C {lab_pin.sym} 1400 530 0 0 {name=l100 lab=VSS}
T {20f: route to the OTA} 1360 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 500 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 470 0 0 {name=l101 lab=IB2}
C {lab_pin.sym} 1500 530 0 0 {name=l102 lab=VSS}
T {COMMON-MODE REFERENCES} -60 980 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPH l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 20 1130 0 1 {name=l104 lab=VCMO}
C {lab_pin.sym} -20 1100 0 0 {name=l105 lab=VCMO}
C {lab_pin.sym} 20 1100 0 1 {name=l106 lab=VDD}
T {equal diodes: VDD/2, 140k at 0.4 uA} -40 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPL l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l107 lab=VCMO}
C {lab_pin.sym} 20 1330 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} -20 1300 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l110 lab=VCMO}
T {own n-well, bulk at source} -40 1345 0 0 0.2 0.2 {}
T {Diode PMOS, not rppd, halve the supply: an rppd pair with the same 140k source resistance would draw 2 uA.} -60 1400 0 0 0.2 0.2 {}
T {The ladder makes VCMI a fixed fraction of VDD, 0.285 to 0.33 V over the supply range.} -60 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1100 0 0 {name=R1 w=0.5e-6 l=1440e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1070 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 400 1130 0 0 {name=l112 lab=ladder}
T {740k each: VDD/4 tap, 0.4 uA} 360 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1100 0 0 {name=R2 w=0.5e-6 l=1440e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1070 0 0 {name=l113 lab=ladder}
C {lab_pin.sym} 500 1130 0 0 {name=l114 lab=VCMO}
C {sg13g2_pr/rppd.sym} 600 1100 0 0 {name=R3 w=0.5e-6 l=1440e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1070 0 0 {name=l115 lab=VCMO}
C {lab_pin.sym} 600 1130 0 0 {name=l116 lab=VCMI}
C {sg13g2_pr/rppd.sym} 700 1100 0 0 {name=R4 w=0.5e-6 l=1440e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 1070 0 0 {name=l117 lab=VCMI}
C {lab_pin.sym} 700 1130 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 1100 0 0 {name=CCMI model=cap_cmim w=31e-6 l=31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1070 0 0 {name=l119 lab=VCMI}
C {lab_pin.sym} 900 1130 0 0 {name=l120 lab=VSS}
T {1.4 pF} 860 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 1100 0 0 {name=CCMO model=cap_cmim w=44e-6 l=44e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 1070 0 0 {name=l121 lab=VCMO}
C {lab_pin.sym} 1050 1130 0 0 {name=l122 lab=VSS}
T {2.9 pF: test-mode sampling spikes} 1010 1145 0 0 0.2 0.2 {}
