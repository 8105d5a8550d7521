v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 40 0 0 {name=p2 lab=out}
C {opin.sym} -300 80 0 0 {name=p3 lab=out_b}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vcc}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vddl}
C {iopin.sym} -300 200 0 0 {name=p6 lab=gnd}
T {INPUT INVERTER ON VDDL} 0 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 sig_type=std_logic lab=vddl}
C {lab_pin.sym} -20 0 0 0 {name=l101 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l102 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 0 0 1 {name=l103 sig_type=std_logic lab=vddl}
T {small: drives two 4 um gates} 90 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l104 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 400 0 0 0 {name=l105 sig_type=std_logic lab=in}
C {lab_pin.sym} 440 30 0 1 {name=l106 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 0 0 1 {name=l107 sig_type=std_logic lab=gnd}
T {half the PMOS width} 510 -25 0 0 0.2 0.2 {}
T {CROSS-COUPLED PAIR} 0 170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MNA l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l108 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 260 0 0 {name=l109 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 290 0 1 {name=l110 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 260 0 1 {name=l111 sig_type=std_logic lab=gnd}
T {4 um: nine times the current of MPA or
more, with 1.08 V on its gate} 90 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=MNB l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l112 sig_type=std_logic lab=b}
C {lab_pin.sym} 400 260 0 0 {name=l113 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 440 290 0 1 {name=l114 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 260 0 1 {name=l115 sig_type=std_logic lab=gnd}
T {as MNA} 510 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=MPA l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l116 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 260 0 0 {name=l117 sig_type=std_logic lab=b}
C {lab_pin.sym} 860 290 0 1 {name=l118 sig_type=std_logic lab=a}
C {lab_pin.sym} 860 260 0 1 {name=l119 sig_type=std_logic lab=vcc}
T {weak load: 0.5 um x 1 um} 930 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=MPB l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l120 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1240 260 0 0 {name=l121 sig_type=std_logic lab=a}
C {lab_pin.sym} 1280 290 0 1 {name=l122 sig_type=std_logic lab=b}
C {lab_pin.sym} 1280 260 0 1 {name=l123 sig_type=std_logic lab=vcc}
T {as MPA} 1350 235 0 0 0.2 0.2 {}
T {OUT: THREE INVERTERS FROM A} 0 430 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MPA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l124 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 520 0 0 {name=l125 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 550 0 1 {name=l126 sig_type=std_logic lab=a1}
C {lab_pin.sym} 20 520 0 1 {name=l127 sig_type=std_logic lab=vcc}
T {first stage loads the latch lightly} 90 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=MNA1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l128 sig_type=std_logic lab=a1}
C {lab_pin.sym} 400 520 0 0 {name=l129 sig_type=std_logic lab=a}
C {lab_pin.sym} 440 550 0 1 {name=l130 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 520 0 1 {name=l131 sig_type=std_logic lab=gnd}
T {half the PMOS width} 510 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MPA2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l132 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 520 0 0 {name=l133 sig_type=std_logic lab=a1}
C {lab_pin.sym} 860 550 0 1 {name=l134 sig_type=std_logic lab=a2}
C {lab_pin.sym} 860 520 0 1 {name=l135 sig_type=std_logic lab=vcc}
T {taper of 3} 930 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 520 0 0 {name=MNA2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l136 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1240 520 0 0 {name=l137 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1280 550 0 1 {name=l138 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1280 520 0 1 {name=l139 sig_type=std_logic lab=gnd}
T {half the PMOS width} 1350 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 520 0 0 {name=MPA3 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l140 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1660 520 0 0 {name=l141 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1700 550 0 1 {name=l142 sig_type=std_logic lab=out}
C {lab_pin.sym} 1700 520 0 1 {name=l143 sig_type=std_logic lab=vcc}
T {10 um: 3.5 ns edges into 1 pF} 1770 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 520 0 0 {name=MNA3 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l144 sig_type=std_logic lab=out}
C {lab_pin.sym} 2080 520 0 0 {name=l145 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2120 550 0 1 {name=l146 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 520 0 1 {name=l147 sig_type=std_logic lab=gnd}
T {half the PMOS width} 2190 495 0 0 0.2 0.2 {}
T {OUT_B: THREE INVERTERS FROM B} 0 690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MPB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l148 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 780 0 0 {name=l149 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 810 0 1 {name=l150 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 780 0 1 {name=l151 sig_type=std_logic lab=vcc}
T {as for out} 90 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 780 0 0 {name=MNB1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l152 sig_type=std_logic lab=b1}
C {lab_pin.sym} 400 780 0 0 {name=l153 sig_type=std_logic lab=b}
C {lab_pin.sym} 440 810 0 1 {name=l154 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 780 0 1 {name=l155 sig_type=std_logic lab=gnd}
T {half the PMOS width} 510 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=MPB2 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l156 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 780 0 0 {name=l157 sig_type=std_logic lab=b1}
C {lab_pin.sym} 860 810 0 1 {name=l158 sig_type=std_logic lab=b2}
C {lab_pin.sym} 860 780 0 1 {name=l159 sig_type=std_logic lab=vcc}
T {taper of 3} 930 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 780 0 0 {name=MNB2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l160 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1240 780 0 0 {name=l161 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1280 810 0 1 {name=l162 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1280 780 0 1 {name=l163 sig_type=std_logic lab=gnd}
T {half the PMOS width} 1350 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 780 0 0 {name=MPB3 l=0.45u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l164 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1660 780 0 0 {name=l165 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1700 810 0 1 {name=l166 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1700 780 0 1 {name=l167 sig_type=std_logic lab=vcc}
T {drives the 200 um pass gate in under 1
ns} 1770 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 780 0 0 {name=MNB3 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l168 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 2080 780 0 0 {name=l169 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2120 810 0 1 {name=l170 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 780 0 1 {name=l171 sig_type=std_logic lab=gnd}
T {half the PMOS width} 2190 755 0 0 0.2 0.2 {}
T {LOW MODE WITHOUT VDDL} 0 1210 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MPW l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l200 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 1300 0 0 {name=l201 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 1330 0 1 {name=l202 sig_type=std_logic lab=nvddl}
C {lab_pin.sym} 20 1300 0 1 {name=l203 sig_type=std_logic lab=vcc}
T {always on, under 2 uA: nvddl sits at vcc until vddl rises} 90 1275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1300 0 0 {name=MNW l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l204 sig_type=std_logic lab=nvddl}
C {lab_pin.sym} 400 1300 0 0 {name=l205 sig_type=std_logic lab=vddl}
C {lab_pin.sym} 440 1330 0 1 {name=l206 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 1300 0 1 {name=l207 sig_type=std_logic lab=gnd}
T {pulls nvddl low once vddl passes its threshold} 510 1275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1300 0 0 {name=MNV l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l208 sig_type=std_logic lab=b}
C {lab_pin.sym} 820 1300 0 0 {name=l209 sig_type=std_logic lab=nvddl}
C {lab_pin.sym} 860 1330 0 1 {name=l210 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 1300 0 1 {name=l211 sig_type=std_logic lab=gnd}
T {Without vddl neither input device conducts, so this pulls b low and the latch settles in low mode (out low, out_b high) rather than in the contention of both outputs low} 930 1275 0 0 0.2 0.2 {}
