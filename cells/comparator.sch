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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {long L: a few uA of tail} -40 50 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=SETB}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=RESETB}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=DRAINP}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VSS}
T {regeneration, L=0.5u} 680 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=RESETB}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=SETB}
C {lab_pin.sym} 980 30 0 1 {name=l19 lab=DRAINN}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=VSS}
T {regeneration, L=0.5u} 920 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=RESETB}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=SETB}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VDD}
T {regeneration, L=0.5u} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l26 lab=SETB}
C {lab_pin.sym} 1460 30 0 1 {name=l27 lab=RESETB}
C {lab_pin.sym} 1460 0 0 1 {name=l28 lab=VDD}
T {regeneration, L=0.5u} 1400 50 0 0 0.2 0.2 {}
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
T {Inverters isolate the latch. Its input capacitance follows the stored bit and would add hysteresis.} -60 690 0 0 0.25 0.25 {}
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
T {NODE CAPACITANCE} 1440 190 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 1440 300 0 0 {name=CT model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 270 0 1 {name=l200 lab=TAIL}
C {lab_pin.sym} 1440 330 0 1 {name=l201 lab=VSS}
T {54 fF} 1400 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 300 0 0 {name=CDP model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 270 0 1 {name=l202 lab=DRAINP}
C {lab_pin.sym} 1680 330 0 1 {name=l203 lab=VSS}
T {24 fF} 1640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 300 0 0 {name=CDN model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l204 lab=DRAINN}
C {lab_pin.sym} 1920 330 0 1 {name=l205 lab=VSS}
T {24 fF} 1880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 300 0 0 {name=CSB model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 2160 270 0 1 {name=l206 lab=SETB}
C {lab_pin.sym} 2160 330 0 1 {name=l207 lab=VSS}
T {24 fF} 2120 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 300 0 0 {name=CRB model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 270 0 1 {name=l208 lab=RESETB}
C {lab_pin.sym} 2400 330 0 1 {name=l209 lab=VSS}
T {24 fF} 2360 350 0 0 0.2 0.2 {}
T {Every StrongARM node carries tens of fF and the tail passes a few uA, so the decision takes about 10 ns. With junction capacitance alone the modulator transient ended in NaN as P1 rose.} 1440 420 0 0 0.25 0.25 {}
T {SET-RESET LATCH} -60 790 0 0 0.5 0.5 {}
T {Strong NMOS set and reset against weak keepers: no series stack, and the stored bit regenerates only slowly.} -60 990 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l210 lab=LATQB}
C {lab_pin.sym} -20 900 0 0 {name=l211 lab=SET}
C {lab_pin.sym} 20 930 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l213 lab=VSS}
T {overpowers the keeper} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 900 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 870 0 1 {name=l214 lab=LATQ}
C {lab_pin.sym} 220 900 0 0 {name=l215 lab=RESET}
C {lab_pin.sym} 260 930 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 260 900 0 1 {name=l217 lab=VSS}
T {overpowers the keeper} 200 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 900 0 0 {name=M18 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 870 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 460 900 0 0 {name=l219 lab=LATQB}
C {lab_pin.sym} 500 930 0 1 {name=l220 lab=LATQ}
C {lab_pin.sym} 500 900 0 1 {name=l221 lab=VDD}
T {keeper, weak} 440 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 900 0 0 {name=M19 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 1 {name=l222 lab=LATQ}
C {lab_pin.sym} 700 900 0 0 {name=l223 lab=LATQB}
C {lab_pin.sym} 740 930 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 740 900 0 1 {name=l225 lab=VSS}
T {keeper, weak} 680 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 900 0 0 {name=M20 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 870 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} 940 900 0 0 {name=l227 lab=LATQ}
C {lab_pin.sym} 980 930 0 1 {name=l228 lab=LATQB}
C {lab_pin.sym} 980 900 0 1 {name=l229 lab=VDD}
T {keeper, weak} 920 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M21 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l230 lab=LATQB}
C {lab_pin.sym} 1180 900 0 0 {name=l231 lab=LATQ}
C {lab_pin.sym} 1220 930 0 1 {name=l232 lab=VSS}
C {lab_pin.sym} 1220 900 0 1 {name=l233 lab=VSS}
T {keeper, weak} 1160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 900 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 870 0 1 {name=l234 lab=LATQ}
C {lab_pin.sym} 1440 930 0 1 {name=l235 lab=VSS}
T {wire estimate} 1400 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 900 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 870 0 1 {name=l236 lab=LATQB}
C {lab_pin.sym} 1680 930 0 1 {name=l237 lab=VSS}
T {wire estimate} 1640 950 0 0 0.2 0.2 {}
T {OUTPUT BUFFERS} -60 1090 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l238 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l239 lab=LATQB}
C {lab_pin.sym} 20 1230 0 1 {name=l240 lab=Q}
C {lab_pin.sym} 20 1200 0 1 {name=l241 lab=VDD}
T {D of clockgen} -40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1200 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1170 0 1 {name=l242 lab=Q}
C {lab_pin.sym} 220 1200 0 0 {name=l243 lab=LATQB}
C {lab_pin.sym} 260 1230 0 1 {name=l244 lab=VSS}
C {lab_pin.sym} 260 1200 0 1 {name=l245 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1200 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 460 1200 0 0 {name=l247 lab=LATQ}
C {lab_pin.sym} 500 1230 0 1 {name=l248 lab=QB}
C {lab_pin.sym} 500 1200 0 1 {name=l249 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l250 lab=QB}
C {lab_pin.sym} 700 1200 0 0 {name=l251 lab=LATQ}
C {lab_pin.sym} 740 1230 0 1 {name=l252 lab=VSS}
C {lab_pin.sym} 740 1200 0 1 {name=l253 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l254 lab=VDD}
C {lab_pin.sym} 940 1200 0 0 {name=l255 lab=LATQB}
C {lab_pin.sym} 980 1230 0 1 {name=l256 lab=DOUT}
C {lab_pin.sym} 980 1200 0 1 {name=l257 lab=VDD}
T {buffer input and 20 fF} 920 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l258 lab=DOUT}
C {lab_pin.sym} 1180 1200 0 0 {name=l259 lab=LATQB}
C {lab_pin.sym} 1220 1230 0 1 {name=l260 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l261 lab=VSS}
