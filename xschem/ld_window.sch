v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1200 -400 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -1200 -360 0 0 {name=p2 lab=ith}
C {devices/ipin.sym} -1200 -320 0 0 {name=p3 lab=check_ref}
C {devices/opin.sym} -1200 -280 0 0 {name=p4 lab=low_ok}
C {devices/opin.sym} -1200 -240 0 0 {name=p5 lab=high_ok}
C {devices/iopin.sym} -1200 -200 0 0 {name=p6 lab=vddl}
C {devices/iopin.sym} -1200 -160 0 0 {name=p7 lab=gnd}
T {THRESHOLD LADDER AND REFERENCE DIVIDER} -1200 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -600 -500 0 0 {name=RL[0:64] w=2u l=2.05u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} -600 -530 0 0 {name=l8 sig_type=std_logic lab=vddl,lad[1:64]}
C {devices/lab_pin.sym} -600 -470 0 0 {name=l9 sig_type=std_logic lab=lad[1:64],ith}
T {65 units, 19.5 kohm: taps at 40 units (12 kohm, 0.24 V) and 60 units (18 kohm, 0.36 V), bottom at 0.68 vddl with 20 uA} -550 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -500 0 0 {name=RD[0:19] w=0.5u l=20u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l10 sig_type=std_logic lab=vddl,dv[1:19]}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l11 sig_type=std_logic lab=dv[1:19],gnd}
T {20 units of 10 kohm, 6 uA: 0.85 vddl after 3 units, 0.5 vddl after 10} 250 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -500 0 0 {name=CI model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l12 sig_type=std_logic lab=ith}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l13 sig_type=std_logic lab=gnd}
T {wire to the DAC} 650 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -500 0 0 {name=CN model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 900 -530 0 0 {name=l14 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 900 -470 0 0 {name=l15 sig_type=std_logic lab=gnd}
T {wire from the test mux} 950 -545 0 0 0.2 0.2 {}
T {COMPARATOR BIAS} -1200 -250 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 1200 -500 0 0 {name=RB[0:15] w=0.5u l=20u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -530 0 0 {name=l16 sig_type=std_logic lab=vddl,rb[1:15]}
C {devices/lab_pin.sym} 1200 -470 0 0 {name=l17 sig_type=std_logic lab=rb[1:15],nbias}
T {16 units of 10 kohm: 5.3 uA at tt, 3.9 uA at slow cold} 1250 -545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -500 0 0 {name=MB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 2 0 {name=l18 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l19 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1620 -470 2 0 {name=l20 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1620 -500 2 0 {name=l21 sig_type=std_logic lab=gnd}
T {4 u / 2 u: bias diode, no start-up needed} 1650 -545 0 0 0.2 0.2 {}
T {INPUT SELECTION} -1200 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 100 0 0 {name=MPCR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 130 2 0 {name=l22 sig_type=std_logic lab=cr_b}
C {devices/lab_pin.sym} -620 100 0 0 {name=l23 sig_type=std_logic lab=check_ref}
C {devices/lab_pin.sym} -580 70 2 0 {name=l24 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} -580 100 2 0 {name=l25 sig_type=std_logic lab=vddl}
T {check_ref complement} -550 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=MNCR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 170 2 0 {name=l26 sig_type=std_logic lab=cr_b}
C {devices/lab_pin.sym} -620 200 0 0 {name=l27 sig_type=std_logic lab=check_ref}
C {devices/lab_pin.sym} -580 230 2 0 {name=l28 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -580 200 2 0 {name=l29 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNXI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 2 0 {name=l30 sig_type=std_logic lab=xin}
C {devices/lab_pin.sym} -20 100 0 0 {name=l31 sig_type=std_logic lab=cr_b}
C {devices/lab_pin.sym} 20 130 2 0 {name=l32 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 100 2 0 {name=l33 sig_type=std_logic lab=gnd}
T {1 u / 1 u: DC only, the comparator gates draw no current} 50 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPXI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 2 0 {name=l34 sig_type=std_logic lab=xin}
C {devices/lab_pin.sym} -20 200 0 0 {name=l35 sig_type=std_logic lab=check_ref}
C {devices/lab_pin.sym} 20 170 2 0 {name=l36 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 200 2 0 {name=l37 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNXB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 2 0 {name=l38 sig_type=std_logic lab=xin}
C {devices/lab_pin.sym} 580 100 0 0 {name=l39 sig_type=std_logic lab=check_ref}
C {devices/lab_pin.sym} 620 130 2 0 {name=l40 sig_type=std_logic lab=ith}
C {devices/lab_pin.sym} 620 100 2 0 {name=l41 sig_type=std_logic lab=gnd}
T {ladder bottom in reference mode} 650 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MPXB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 230 2 0 {name=l42 sig_type=std_logic lab=xin}
C {devices/lab_pin.sym} 580 200 0 0 {name=l43 sig_type=std_logic lab=cr_b}
C {devices/lab_pin.sym} 620 170 2 0 {name=l44 sig_type=std_logic lab=ith}
C {devices/lab_pin.sym} 620 200 2 0 {name=l45 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNLW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 2 0 {name=l46 sig_type=std_logic lab=yl}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l47 sig_type=std_logic lab=cr_b}
C {devices/lab_pin.sym} 1220 130 2 0 {name=l48 sig_type=std_logic lab=lad[40]}
C {devices/lab_pin.sym} 1220 100 2 0 {name=l49 sig_type=std_logic lab=gnd}
T {tap at vddl - 0.24 V} 1250 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPLW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l50 sig_type=std_logic lab=yl}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l51 sig_type=std_logic lab=check_ref}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l52 sig_type=std_logic lab=lad[40]}
C {devices/lab_pin.sym} 1220 200 2 0 {name=l53 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNLR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 2 0 {name=l54 sig_type=std_logic lab=yl}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l55 sig_type=std_logic lab=check_ref}
C {devices/lab_pin.sym} 1820 130 2 0 {name=l56 sig_type=std_logic lab=dv[3]}
C {devices/lab_pin.sym} 1820 100 2 0 {name=l57 sig_type=std_logic lab=gnd}
T {0.85 vddl} 1850 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPLR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 2 0 {name=l58 sig_type=std_logic lab=yl}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l59 sig_type=std_logic lab=cr_b}
C {devices/lab_pin.sym} 1820 170 2 0 {name=l60 sig_type=std_logic lab=dv[3]}
C {devices/lab_pin.sym} 1820 200 2 0 {name=l61 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MNHW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 2 0 {name=l62 sig_type=std_logic lab=yh}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l63 sig_type=std_logic lab=cr_b}
C {devices/lab_pin.sym} 2420 130 2 0 {name=l64 sig_type=std_logic lab=lad[60]}
C {devices/lab_pin.sym} 2420 100 2 0 {name=l65 sig_type=std_logic lab=gnd}
T {tap at vddl - 0.36 V} 2450 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=MPHW l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 230 2 0 {name=l66 sig_type=std_logic lab=yh}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l67 sig_type=std_logic lab=check_ref}
C {devices/lab_pin.sym} 2420 170 2 0 {name=l68 sig_type=std_logic lab=lad[60]}
C {devices/lab_pin.sym} 2420 200 2 0 {name=l69 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MNHR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 2 0 {name=l70 sig_type=std_logic lab=yh}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l71 sig_type=std_logic lab=check_ref}
C {devices/lab_pin.sym} 3020 130 2 0 {name=l72 sig_type=std_logic lab=dv[10]}
C {devices/lab_pin.sym} 3020 100 2 0 {name=l73 sig_type=std_logic lab=gnd}
T {0.5 vddl} 3050 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=MPHR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 230 2 0 {name=l74 sig_type=std_logic lab=yh}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l75 sig_type=std_logic lab=cr_b}
C {devices/lab_pin.sym} 3020 170 2 0 {name=l76 sig_type=std_logic lab=dv[10]}
C {devices/lab_pin.sym} 3020 200 2 0 {name=l77 sig_type=std_logic lab=vddl}
T {LOW COMPARATOR: low_ok = 1 when xin < yl} -1200 400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=ML1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 2 0 {name=l78 sig_type=std_logic lab=L_d1}
C {devices/lab_pin.sym} -20 700 0 0 {name=l79 sig_type=std_logic lab=yl}
C {devices/lab_pin.sym} 20 730 2 0 {name=l80 sig_type=std_logic lab=L_tail}
C {devices/lab_pin.sym} 20 700 2 0 {name=l81 sig_type=std_logic lab=gnd}
T {10 u / 1 u, ng 2: weak inversion at 2.5 uA, input down to 0.54 V at slow cold} 50 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=ML2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 670 2 0 {name=l82 sig_type=std_logic lab=L_o1}
C {devices/lab_pin.sym} 580 700 0 0 {name=l83 sig_type=std_logic lab=xin}
C {devices/lab_pin.sym} 620 730 2 0 {name=l84 sig_type=std_logic lab=L_tail}
C {devices/lab_pin.sym} 620 700 2 0 {name=l85 sig_type=std_logic lab=gnd}
T {matched to the other input} 650 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=ML3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 530 2 0 {name=l86 sig_type=std_logic lab=L_d1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l87 sig_type=std_logic lab=L_d1}
C {devices/lab_pin.sym} 20 470 2 0 {name=l88 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 20 500 2 0 {name=l89 sig_type=std_logic lab=vddl}
T {4 u / 1 u: mirror load, 4 um2 for offset} 50 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=ML4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 530 2 0 {name=l90 sig_type=std_logic lab=L_o1}
C {devices/lab_pin.sym} 580 500 0 0 {name=l91 sig_type=std_logic lab=L_d1}
C {devices/lab_pin.sym} 620 470 2 0 {name=l92 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 620 500 2 0 {name=l93 sig_type=std_logic lab=vddl}
T {matched to the diode} 650 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 850 0 0 {name=MLT l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 820 2 0 {name=l94 sig_type=std_logic lab=L_tail}
C {devices/lab_pin.sym} 280 850 0 0 {name=l95 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 880 2 0 {name=l96 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 320 850 2 0 {name=l97 sig_type=std_logic lab=gnd}
T {4 u / 2 u: 5 uA tail, copy of the bias diode, 0.1 V saturation} 350 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=ML5 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 2 0 {name=l98 sig_type=std_logic lab=L_o2}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l99 sig_type=std_logic lab=L_o1}
C {devices/lab_pin.sym} 1220 470 2 0 {name=l100 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1220 500 2 0 {name=l101 sig_type=std_logic lab=vddl}
T {8 u / 1 u: twice the load at twice its current, no systematic offset} 1250 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 850 0 0 {name=ML6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 820 2 0 {name=l102 sig_type=std_logic lab=L_o2}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l103 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 880 2 0 {name=l104 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1220 850 2 0 {name=l105 sig_type=std_logic lab=gnd}
T {5 uA, copy of the bias diode} 1250 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MPLO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 530 2 0 {name=l106 sig_type=std_logic lab=low_ok}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l107 sig_type=std_logic lab=L_o2}
C {devices/lab_pin.sym} 1820 470 2 0 {name=l108 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1820 500 2 0 {name=l109 sig_type=std_logic lab=vddl}
T {0.5 u / 1 u: rail-to-rail logic output} 1850 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNLO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 2 0 {name=l110 sig_type=std_logic lab=low_ok}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l111 sig_type=std_logic lab=L_o2}
C {devices/lab_pin.sym} 1820 630 2 0 {name=l112 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1820 600 2 0 {name=l113 sig_type=std_logic lab=gnd}
T {HIGH COMPARATOR: high_ok = 1 when xin > yh} -1200 1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MH1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 2 0 {name=l114 sig_type=std_logic lab=H_d1}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l115 sig_type=std_logic lab=xin}
C {devices/lab_pin.sym} 20 1330 2 0 {name=l116 sig_type=std_logic lab=H_tail}
C {devices/lab_pin.sym} 20 1300 2 0 {name=l117 sig_type=std_logic lab=gnd}
T {10 u / 1 u, ng 2: weak inversion at 2.5 uA, input down to 0.54 V at slow cold} 50 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MH2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 2 0 {name=l118 sig_type=std_logic lab=H_o1}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l119 sig_type=std_logic lab=yh}
C {devices/lab_pin.sym} 620 1330 2 0 {name=l120 sig_type=std_logic lab=H_tail}
C {devices/lab_pin.sym} 620 1300 2 0 {name=l121 sig_type=std_logic lab=gnd}
T {matched to the other input} 650 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MH3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 2 0 {name=l122 sig_type=std_logic lab=H_d1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l123 sig_type=std_logic lab=H_d1}
C {devices/lab_pin.sym} 20 1070 2 0 {name=l124 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 20 1100 2 0 {name=l125 sig_type=std_logic lab=vddl}
T {4 u / 1 u: mirror load, 4 um2 for offset} 50 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MH4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1130 2 0 {name=l126 sig_type=std_logic lab=H_o1}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l127 sig_type=std_logic lab=H_d1}
C {devices/lab_pin.sym} 620 1070 2 0 {name=l128 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 620 1100 2 0 {name=l129 sig_type=std_logic lab=vddl}
T {matched to the diode} 650 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1450 0 0 {name=MHT l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 1420 2 0 {name=l130 sig_type=std_logic lab=H_tail}
C {devices/lab_pin.sym} 280 1450 0 0 {name=l131 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 1480 2 0 {name=l132 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 320 1450 2 0 {name=l133 sig_type=std_logic lab=gnd}
T {4 u / 2 u: 5 uA tail, copy of the bias diode, 0.1 V saturation} 350 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MH5 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1130 2 0 {name=l134 sig_type=std_logic lab=H_o2}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l135 sig_type=std_logic lab=H_o1}
C {devices/lab_pin.sym} 1220 1070 2 0 {name=l136 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1220 1100 2 0 {name=l137 sig_type=std_logic lab=vddl}
T {8 u / 1 u: twice the load at twice its current, no systematic offset} 1250 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1450 0 0 {name=MH6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1420 2 0 {name=l138 sig_type=std_logic lab=H_o2}
C {devices/lab_pin.sym} 1180 1450 0 0 {name=l139 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 1480 2 0 {name=l140 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1220 1450 2 0 {name=l141 sig_type=std_logic lab=gnd}
T {5 uA, copy of the bias diode} 1250 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MPHO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1130 2 0 {name=l142 sig_type=std_logic lab=high_ok}
C {devices/lab_pin.sym} 1780 1100 0 0 {name=l143 sig_type=std_logic lab=H_o2}
C {devices/lab_pin.sym} 1820 1070 2 0 {name=l144 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1820 1100 2 0 {name=l145 sig_type=std_logic lab=vddl}
T {0.5 u / 1 u: rail-to-rail logic output} 1850 1055 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MNHO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 2 0 {name=l146 sig_type=std_logic lab=high_ok}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l147 sig_type=std_logic lab=H_o2}
C {devices/lab_pin.sym} 1820 1230 2 0 {name=l148 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1820 1200 2 0 {name=l149 sig_type=std_logic lab=gnd}
