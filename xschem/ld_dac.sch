v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=iref}
C {opin.sym} -300 40 0 0 {name=p2 lab=iref1}
C {opin.sym} -300 80 0 0 {name=p3 lab=iref2}
C {iopin.sym} -300 120 0 0 {name=p4 lab=ith}
C {iopin.sym} -300 160 0 0 {name=p5 lab=idet}
C {ipin.sym} -300 200 0 0 {name=p6 lab=mode_hv}
C {ipin.sym} -300 240 0 0 {name=p7 lab=mode_hv_b}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vcc}
C {iopin.sym} -300 320 0 0 {name=p9 lab=gnd}
T {NMOS MIRROR} 0 -90 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNREF l=4u w=100u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l101 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l102 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l103 sig_type=std_logic lab=gnd}
T {50 uA diode on iref: 20 um x 4 um a
finger, long for matching} 90 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MNTH l=4u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l104 sig_type=std_logic lab=ith}
C {lab_pin.sym} 400 0 0 0 {name=l105 sig_type=std_logic lab=iref}
C {lab_pin.sym} 440 30 0 1 {name=l106 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 0 0 1 {name=l107 sig_type=std_logic lab=gnd}
T {20 uA: two fingers of the diode} 510 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MNDET l=4u w=100u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l108 sig_type=std_logic lab=idet}
C {lab_pin.sym} 820 0 0 0 {name=l109 sig_type=std_logic lab=iref}
C {lab_pin.sym} 860 30 0 1 {name=l110 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 0 0 1 {name=l111 sig_type=std_logic lab=gnd}
T {50 uA: five fingers, 1% low at 0.32 V} 930 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MNP l=4u w=600u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l112 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1240 0 0 0 {name=l113 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1280 30 0 1 {name=l114 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1280 0 0 1 {name=l115 sig_type=std_logic lab=gnd}
T {300 uA into the PMOS diode: sets the
pbias slew and tau} 1350 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 0 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l116 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1680 30 0 1 {name=l117 sig_type=std_logic lab=gnd}
T {iref wire} 1770 -25 0 0 0.2 0.2 {}
T {PMOS DIODE AND FIXED LEGS} 0 170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MPREF l=1.5u w=3000u ng=150 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l118 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 260 0 0 {name=l119 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 290 0 1 {name=l120 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 260 0 1 {name=l121 sig_type=std_logic lab=vcc}
T {300 uA diode, fifteen units: pbias tau
near 15 ns with the wider stage-1 legs} 90 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 260 0 0 {name=MP1A l=1.5u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l122 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 260 0 0 {name=l123 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 440 290 0 1 {name=l124 sig_type=std_logic lab=iref1}
C {lab_pin.sym} 440 260 0 1 {name=l125 sig_type=std_logic lab=vcc}
T {80 uA leg: four 20 uA units, W/L 133 keeps
them weakly inverted, 1% drop at Vsd 0.16 V} 510 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 260 0 0 {name=MP1B l=1.5u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l126 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 260 0 0 {name=l127 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 860 290 0 1 {name=l128 sig_type=std_logic lab=iref1}
C {lab_pin.sym} 860 260 0 1 {name=l129 sig_type=std_logic lab=vcc}
T {iref1 fixed leg} 930 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=MP2A l=1.5u w=1000u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l130 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1240 260 0 0 {name=l131 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1280 290 0 1 {name=l132 sig_type=std_logic lab=iref2}
C {lab_pin.sym} 1280 260 0 1 {name=l133 sig_type=std_logic lab=vcc}
T {100 uA leg: five 20 uA units as
fingers} 1350 235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 260 0 0 {name=MP2B l=1.5u w=1000u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l134 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1660 260 0 0 {name=l135 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1700 290 0 1 {name=l136 sig_type=std_logic lab=iref2}
C {lab_pin.sym} 1700 260 0 1 {name=l137 sig_type=std_logic lab=vcc}
T {iref2 fixed leg} 1770 235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 260 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2100 230 0 1 {name=l138 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2100 290 0 1 {name=l139 sig_type=std_logic lab=gnd}
T {pbias wire across the legs} 2190 235 0 0 0.2 0.2 {}
T {SWITCHED LEGS} 0 430 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=MP1C l=1.5u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l140 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 520 0 0 {name=l141 sig_type=std_logic lab=psw}
C {lab_pin.sym} 20 550 0 1 {name=l142 sig_type=std_logic lab=iref1}
C {lab_pin.sym} 20 520 0 1 {name=l143 sig_type=std_logic lab=vcc}
T {iref1 switched leg} 90 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 520 0 0 {name=MP1D l=1.5u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l144 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 520 0 0 {name=l145 sig_type=std_logic lab=psw}
C {lab_pin.sym} 440 550 0 1 {name=l146 sig_type=std_logic lab=iref1}
C {lab_pin.sym} 440 520 0 1 {name=l147 sig_type=std_logic lab=vcc}
T {iref1 switched leg} 510 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 520 0 0 {name=MP1E l=1.5u w=800u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l148 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 520 0 0 {name=l149 sig_type=std_logic lab=psw}
C {lab_pin.sym} 860 550 0 1 {name=l150 sig_type=std_logic lab=iref1}
C {lab_pin.sym} 860 520 0 1 {name=l151 sig_type=std_logic lab=vcc}
T {iref1 switched leg} 930 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=MP2C l=1.5u w=1000u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l152 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1240 520 0 0 {name=l153 sig_type=std_logic lab=psw}
C {lab_pin.sym} 1280 550 0 1 {name=l154 sig_type=std_logic lab=iref2}
C {lab_pin.sym} 1280 520 0 1 {name=l155 sig_type=std_logic lab=vcc}
T {iref2 switched leg} 1350 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 520 0 0 {name=MP2D l=1.5u w=1000u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l156 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1660 520 0 0 {name=l157 sig_type=std_logic lab=psw}
C {lab_pin.sym} 1700 550 0 1 {name=l158 sig_type=std_logic lab=iref2}
C {lab_pin.sym} 1700 520 0 1 {name=l159 sig_type=std_logic lab=vcc}
T {iref2 switched leg} 1770 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 520 0 0 {name=MP2E l=1.5u w=1000u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l160 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2080 520 0 0 {name=l161 sig_type=std_logic lab=psw}
C {lab_pin.sym} 2120 550 0 1 {name=l162 sig_type=std_logic lab=iref2}
C {lab_pin.sym} 2120 520 0 1 {name=l163 sig_type=std_logic lab=vcc}
T {iref2 switched leg} 2190 495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 520 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2520 490 0 1 {name=l164 sig_type=std_logic lab=psw}
C {lab_pin.sym} 2520 550 0 1 {name=l165 sig_type=std_logic lab=gnd}
T {psw wire} 2610 495 0 0 0.2 0.2 {}
T {GATE SWITCHES AND CHARGE COMPENSATION} 0 690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=MPPASS l=0.45u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l166 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 780 0 0 {name=l167 sig_type=std_logic lab=mode_hv_b}
C {lab_pin.sym} 20 810 0 1 {name=l168 sig_type=std_logic lab=psw}
C {lab_pin.sym} 20 780 0 1 {name=l169 sig_type=std_logic lab=vcc}
T {pass to pbias: 200 um keeps its RC
with psw under 2 ns} 90 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=MPPU l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l170 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 400 780 0 0 {name=l171 sig_type=std_logic lab=mode_hv}
C {lab_pin.sym} 440 810 0 1 {name=l172 sig_type=std_logic lab=psw}
C {lab_pin.sym} 440 780 0 1 {name=l173 sig_type=std_logic lab=vcc}
T {weak pull-up holds psw at vcc: CC
turns the legs off} 510 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=MPC1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l174 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 820 780 0 0 {name=l175 sig_type=std_logic lab=mode_hv_b}
C {lab_pin.sym} 860 810 0 1 {name=l176 sig_type=std_logic lab=cpl_b}
C {lab_pin.sym} 860 780 0 1 {name=l177 sig_type=std_logic lab=vcc}
T {cpl follows mode_hv_b, so CC acts as
MPPASS closes} 930 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 780 0 0 {name=MNC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l178 sig_type=std_logic lab=cpl_b}
C {lab_pin.sym} 1240 780 0 0 {name=l179 sig_type=std_logic lab=mode_hv_b}
C {lab_pin.sym} 1280 810 0 1 {name=l180 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1280 780 0 1 {name=l181 sig_type=std_logic lab=gnd}
T {half the PMOS width} 1350 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 780 0 0 {name=MPC2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l182 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1660 780 0 0 {name=l183 sig_type=std_logic lab=cpl_b}
C {lab_pin.sym} 1700 810 0 1 {name=l184 sig_type=std_logic lab=cpl}
C {lab_pin.sym} 1700 780 0 1 {name=l185 sig_type=std_logic lab=vcc}
T {20 um: 4 ns edges into CC, well inside
the 15 ns pbias tau} 1770 755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 780 0 0 {name=MNC2 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l186 sig_type=std_logic lab=cpl}
C {lab_pin.sym} 2080 780 0 0 {name=l187 sig_type=std_logic lab=cpl_b}
C {lab_pin.sym} 2120 810 0 1 {name=l188 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 780 0 1 {name=l189 sig_type=std_logic lab=gnd}
T {half the PMOS width} 2190 755 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2520 780 0 0 {name=CC model=cap_cmim w=70.7u l=70.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 750 0 1 {name=l190 sig_type=std_logic lab=psw}
C {lab_pin.sym} 2520 810 0 1 {name=l191 sig_type=std_logic lab=cpl}
T {7.5 pF: a 2 V step on cpl moves psw from
vcc to pbias, matched at tt} 2610 755 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2940 780 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2940 750 0 1 {name=l192 sig_type=std_logic lab=cpl}
C {lab_pin.sym} 2940 810 0 1 {name=l193 sig_type=std_logic lab=gnd}
T {cpl wire} 3030 755 0 0 0.2 0.2 {}
