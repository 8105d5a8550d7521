v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1200 -400 0 0 {name=p1 lab=in0}
C {devices/ipin.sym} -1200 -360 0 0 {name=p2 lab=in1}
C {devices/ipin.sym} -1200 -320 0 0 {name=p3 lab=in2}
C {devices/ipin.sym} -1200 -280 0 0 {name=p4 lab=sel0}
C {devices/ipin.sym} -1200 -240 0 0 {name=p5 lab=sel1}
C {devices/ipin.sym} -1200 -200 0 0 {name=p6 lab=en}
C {devices/opin.sym} -1200 -160 0 0 {name=p7 lab=out}
C {devices/iopin.sym} -1200 -120 0 0 {name=p8 lab=vddl}
C {devices/iopin.sym} -1200 -80 0 0 {name=p9 lab=gnd}
T {DECODER} -1200 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=MPS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -270 2 0 {name=l10 sig_type=std_logic lab=sel0_b}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l11 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} -580 -330 2 0 {name=l12 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} -580 -300 2 0 {name=l13 sig_type=std_logic lab=vddl}
T {select complements} -550 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -200 0 0 {name=MNS0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -230 2 0 {name=l14 sig_type=std_logic lab=sel0_b}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l15 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} -580 -170 2 0 {name=l16 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -580 -200 2 0 {name=l17 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MPS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -270 2 0 {name=l18 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l19 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} -180 -330 2 0 {name=l20 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} -180 -300 2 0 {name=l21 sig_type=std_logic lab=vddl}
T {same as sel0} -150 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=MNS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 2 0 {name=l22 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l23 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} -180 -170 2 0 {name=l24 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -180 -200 2 0 {name=l25 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPD00 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -270 2 0 {name=l26 sig_type=std_logic lab=g0_b}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l27 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 -330 2 0 {name=l28 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 420 -300 2 0 {name=l29 sig_type=std_logic lab=vddl}
T {NAND3, 1 u / 1.5 u stack: in0 on 00} 450 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPD01 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 2 0 {name=l30 sig_type=std_logic lab=g0_b}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l31 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} 820 -330 2 0 {name=l32 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 820 -300 2 0 {name=l33 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPD02 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 2 0 {name=l34 sig_type=std_logic lab=g0_b}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l35 sig_type=std_logic lab=sel0_b}
C {devices/lab_pin.sym} 1220 -330 2 0 {name=l36 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1220 -300 2 0 {name=l37 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MND00 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 2 0 {name=l38 sig_type=std_logic lab=g0_b}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l39 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 -120 2 0 {name=l40 sig_type=std_logic lab=D0_n1}
C {devices/lab_pin.sym} 420 -150 2 0 {name=l41 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=MND01 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 2 0 {name=l42 sig_type=std_logic lab=D0_n1}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l43 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} 820 -120 2 0 {name=l44 sig_type=std_logic lab=D0_n2}
C {devices/lab_pin.sym} 820 -150 2 0 {name=l45 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=MND02 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 2 0 {name=l46 sig_type=std_logic lab=D0_n2}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l47 sig_type=std_logic lab=sel0_b}
C {devices/lab_pin.sym} 1220 -120 2 0 {name=l48 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1220 -150 2 0 {name=l49 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=MPD10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -270 2 0 {name=l50 sig_type=std_logic lab=g1_b}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l51 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1820 -330 2 0 {name=l52 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1820 -300 2 0 {name=l53 sig_type=std_logic lab=vddl}
T {in1 on 01} 1850 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -300 0 0 {name=MPD11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -270 2 0 {name=l54 sig_type=std_logic lab=g1_b}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l55 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} 2220 -330 2 0 {name=l56 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 2220 -300 2 0 {name=l57 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=MPD12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -270 2 0 {name=l58 sig_type=std_logic lab=g1_b}
C {devices/lab_pin.sym} 2580 -300 0 0 {name=l59 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 2620 -330 2 0 {name=l60 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 2620 -300 2 0 {name=l61 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=MND10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -180 2 0 {name=l62 sig_type=std_logic lab=g1_b}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=l63 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1820 -120 2 0 {name=l64 sig_type=std_logic lab=D1_n1}
C {devices/lab_pin.sym} 1820 -150 2 0 {name=l65 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -150 0 0 {name=MND11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -180 2 0 {name=l66 sig_type=std_logic lab=D1_n1}
C {devices/lab_pin.sym} 2180 -150 0 0 {name=l67 sig_type=std_logic lab=sel1_b}
C {devices/lab_pin.sym} 2220 -120 2 0 {name=l68 sig_type=std_logic lab=D1_n2}
C {devices/lab_pin.sym} 2220 -150 2 0 {name=l69 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -150 0 0 {name=MND12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -180 2 0 {name=l70 sig_type=std_logic lab=D1_n2}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=l71 sig_type=std_logic lab=sel0}
C {devices/lab_pin.sym} 2620 -120 2 0 {name=l72 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2620 -150 2 0 {name=l73 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -300 0 0 {name=MPD20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -270 2 0 {name=l74 sig_type=std_logic lab=g2_b}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l75 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3220 -330 2 0 {name=l76 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 3220 -300 2 0 {name=l77 sig_type=std_logic lab=vddl}
T {in2 on 10} 3250 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -300 0 0 {name=MPD21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -270 2 0 {name=l78 sig_type=std_logic lab=g2_b}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l79 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 3620 -330 2 0 {name=l80 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 3620 -300 2 0 {name=l81 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -300 0 0 {name=MPD22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 -270 2 0 {name=l82 sig_type=std_logic lab=g2_b}
C {devices/lab_pin.sym} 3980 -300 0 0 {name=l83 sig_type=std_logic lab=sel0_b}
C {devices/lab_pin.sym} 4020 -330 2 0 {name=l84 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 4020 -300 2 0 {name=l85 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -150 0 0 {name=MND20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -180 2 0 {name=l86 sig_type=std_logic lab=g2_b}
C {devices/lab_pin.sym} 3180 -150 0 0 {name=l87 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3220 -120 2 0 {name=l88 sig_type=std_logic lab=D2_n1}
C {devices/lab_pin.sym} 3220 -150 2 0 {name=l89 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -150 0 0 {name=MND21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -180 2 0 {name=l90 sig_type=std_logic lab=D2_n1}
C {devices/lab_pin.sym} 3580 -150 0 0 {name=l91 sig_type=std_logic lab=sel1}
C {devices/lab_pin.sym} 3620 -120 2 0 {name=l92 sig_type=std_logic lab=D2_n2}
C {devices/lab_pin.sym} 3620 -150 2 0 {name=l93 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -150 0 0 {name=MND22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4020 -180 2 0 {name=l94 sig_type=std_logic lab=D2_n2}
C {devices/lab_pin.sym} 3980 -150 0 0 {name=l95 sig_type=std_logic lab=sel0_b}
C {devices/lab_pin.sym} 4020 -120 2 0 {name=l96 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 4020 -150 2 0 {name=l97 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPG0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 2 0 {name=l98 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l99 sig_type=std_logic lab=g0_b}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l100 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 420 0 2 0 {name=l101 sig_type=std_logic lab=vddl}
T {1 u / 2 u: drives one TG} 450 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MNG0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 2 0 {name=l102 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 380 100 0 0 {name=l103 sig_type=std_logic lab=g0_b}
C {devices/lab_pin.sym} 420 130 2 0 {name=l104 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 420 100 2 0 {name=l105 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPG1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 2 0 {name=l106 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l107 sig_type=std_logic lab=g1_b}
C {devices/lab_pin.sym} 1820 -30 2 0 {name=l108 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1820 0 2 0 {name=l109 sig_type=std_logic lab=vddl}
T {same as g0} 1850 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 2 0 {name=l110 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l111 sig_type=std_logic lab=g1_b}
C {devices/lab_pin.sym} 1820 130 2 0 {name=l112 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1820 100 2 0 {name=l113 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MPG2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 30 2 0 {name=l114 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l115 sig_type=std_logic lab=g2_b}
C {devices/lab_pin.sym} 3220 -30 2 0 {name=l116 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 3220 0 2 0 {name=l117 sig_type=std_logic lab=vddl}
T {same as g0} 3250 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 100 0 0 {name=MNG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 70 2 0 {name=l118 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l119 sig_type=std_logic lab=g2_b}
C {devices/lab_pin.sym} 3220 130 2 0 {name=l120 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 3220 100 2 0 {name=l121 sig_type=std_logic lab=gnd}
T {TRANSMISSION GATES} -1200 250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=MNT0 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 320 2 0 {name=l122 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 350 0 0 {name=l123 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 420 380 2 0 {name=l124 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} 420 350 2 0 {name=l125 sig_type=std_logic lab=gnd}
T {10 u / 10 u: 10 pF within 1 mV in 290 ns from a 4 kohm source} 450 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=MPT0 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 480 2 0 {name=l126 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 450 0 0 {name=l127 sig_type=std_logic lab=g0_b}
C {devices/lab_pin.sym} 420 420 2 0 {name=l128 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} 420 450 2 0 {name=l129 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 350 0 0 {name=MNT1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 320 2 0 {name=l130 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l131 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1820 380 2 0 {name=l132 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 1820 350 2 0 {name=l133 sig_type=std_logic lab=gnd}
T {same as in0} 1850 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 450 0 0 {name=MPT1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 480 2 0 {name=l134 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l135 sig_type=std_logic lab=g1_b}
C {devices/lab_pin.sym} 1820 420 2 0 {name=l136 sig_type=std_logic lab=in1}
C {devices/lab_pin.sym} 1820 450 2 0 {name=l137 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 350 0 0 {name=MNT2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 320 2 0 {name=l138 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3180 350 0 0 {name=l139 sig_type=std_logic lab=g2}
C {devices/lab_pin.sym} 3220 380 2 0 {name=l140 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 3220 350 2 0 {name=l141 sig_type=std_logic lab=gnd}
T {same as in0} 3250 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 450 0 0 {name=MPT2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 480 2 0 {name=l142 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3180 450 0 0 {name=l143 sig_type=std_logic lab=g2_b}
C {devices/lab_pin.sym} 3220 420 2 0 {name=l144 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 3220 450 2 0 {name=l145 sig_type=std_logic lab=vddl}
C {sg13g2_pr/cap_cpara.sym} 4400 350 0 0 {name=CO model=cparasitic C=100f spiceprefix=X}
C {devices/lab_pin.sym} 4400 320 0 0 {name=l146 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 4400 380 0 0 {name=l147 sig_type=std_logic lab=gnd}
T {wire to the atest pad and the window} 4450 305 0 0 0.2 0.2 {}
