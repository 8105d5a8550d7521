v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -1200 -400 0 0 {name=p1 lab=rep1}
C {devices/ipin.sym} -1200 -360 0 0 {name=p2 lab=rep2}
C {devices/ipin.sym} -1200 -320 0 0 {name=p3 lab=mode_l}
C {devices/opin.sym} -1200 -280 0 0 {name=p4 lab=sense1}
C {devices/opin.sym} -1200 -240 0 0 {name=p5 lab=sense2}
C {devices/iopin.sym} -1200 -200 0 0 {name=p6 lab=vddl}
C {devices/iopin.sym} -1200 -160 0 0 {name=p7 lab=gnd}
T {SENSE LOADS} -1200 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -100 0 0 {name=MPINV l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -70 2 0 {name=l8 sig_type=std_logic lab=mode_l_b}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l9 sig_type=std_logic lab=mode_l}
C {devices/lab_pin.sym} -580 -130 2 0 {name=l10 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} -580 -100 2 0 {name=l11 sig_type=std_logic lab=vddl}
T {2 u / 1 u: mode_l complement, switches the two 60 um shorts in about 1 ns} -550 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=MNINV l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -30 2 0 {name=l12 sig_type=std_logic lab=mode_l_b}
C {devices/lab_pin.sym} -620 0 0 0 {name=l13 sig_type=std_logic lab=mode_l}
C {devices/lab_pin.sym} -580 30 2 0 {name=l14 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} -580 0 2 0 {name=l15 sig_type=std_logic lab=gnd}
T {STAGE 1} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R1U[0:1] w=2u l=2.05u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l16 sig_type=std_logic lab=vddl,up1}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l17 sig_type=std_logic lab=up1,tap1}
T {upper 600 ohm: 2 units in series, 0.30 V at 0.5 mA; 2 um wide for 0.25 mA/um} 50 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1L[0:2] w=2u l=2.05u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l18 sig_type=std_logic lab=tap1,lo1[1:2]}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l19 sig_type=std_logic lab=lo1[1:2],rep1}
T {lower 900 ohm: 3 units in series, upper + lower 0.30 V at 0.2 mA} 50 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MS1 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 2 0 {name=l20 sig_type=std_logic lab=rep1}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l21 sig_type=std_logic lab=mode_l_b}
C {devices/lab_pin.sym} 420 -130 2 0 {name=l22 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 420 -100 2 0 {name=l23 sig_type=std_logic lab=vddl}
T {60 u / 0.13 u, ng 12: about 60 ohm on, replica Vce 30 mV below low mode} 450 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNH1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 2 0 {name=l24 sig_type=std_logic lab=sense1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l25 sig_type=std_logic lab=mode_l}
C {devices/lab_pin.sym} 20 180 2 0 {name=l26 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 20 150 2 0 {name=l27 sig_type=std_logic lab=gnd}
T {2 u / 4 u: reads the upper tap in high mode, with the mux 10 pF is within 1 mV in 150 ns} 50 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MPH1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 280 2 0 {name=l28 sig_type=std_logic lab=sense1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l29 sig_type=std_logic lab=mode_l_b}
C {devices/lab_pin.sym} 20 220 2 0 {name=l30 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 20 250 2 0 {name=l31 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MNL1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 120 2 0 {name=l32 sig_type=std_logic lab=sense1}
C {devices/lab_pin.sym} 780 150 0 0 {name=l33 sig_type=std_logic lab=mode_l_b}
C {devices/lab_pin.sym} 820 180 2 0 {name=l34 sig_type=std_logic lab=rep1}
C {devices/lab_pin.sym} 820 150 2 0 {name=l35 sig_type=std_logic lab=gnd}
T {same TG: reads the bottom in low mode} 850 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MPL1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 280 2 0 {name=l36 sig_type=std_logic lab=sense1}
C {devices/lab_pin.sym} 780 250 0 0 {name=l37 sig_type=std_logic lab=mode_l}
C {devices/lab_pin.sym} 820 220 2 0 {name=l38 sig_type=std_logic lab=rep1}
C {devices/lab_pin.sym} 820 250 2 0 {name=l39 sig_type=std_logic lab=vddl}
C {sg13g2_pr/cap_cpara.sym} 1200 -300 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l40 sig_type=std_logic lab=rep1}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l41 sig_type=std_logic lab=gnd}
T {replica wire from the stage core} 1250 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 150 0 0 {name=CS1 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l42 sig_type=std_logic lab=sense1}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l43 sig_type=std_logic lab=gnd}
T {wire to the test mux} 1250 105 0 0 0.2 0.2 {}
T {STAGE 2} 1800 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 -300 0 0 {name=R2U[0:1] w=2u l=2.05u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -330 0 0 {name=l44 sig_type=std_logic lab=vddl,up2}
C {devices/lab_pin.sym} 1800 -270 0 0 {name=l45 sig_type=std_logic lab=up2,tap2}
T {upper 600 ohm: 2 units in series, 0.30 V at 0.5 mA; 2 um wide for 0.25 mA/um} 1850 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -100 0 0 {name=R2L[0:2] w=2u l=2.05u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -130 0 0 {name=l46 sig_type=std_logic lab=tap2,lo2[1:2]}
C {devices/lab_pin.sym} 1800 -70 0 0 {name=l47 sig_type=std_logic lab=lo2[1:2],rep2}
T {lower 900 ohm: 3 units in series, upper + lower 0.30 V at 0.2 mA} 1850 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=MS2 l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -70 2 0 {name=l48 sig_type=std_logic lab=rep2}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l49 sig_type=std_logic lab=mode_l_b}
C {devices/lab_pin.sym} 2220 -130 2 0 {name=l50 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 2220 -100 2 0 {name=l51 sig_type=std_logic lab=vddl}
T {60 u / 0.13 u, ng 12: about 60 ohm on, replica Vce 30 mV below low mode} 2250 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MNH2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 120 2 0 {name=l52 sig_type=std_logic lab=sense2}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l53 sig_type=std_logic lab=mode_l}
C {devices/lab_pin.sym} 1820 180 2 0 {name=l54 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1820 150 2 0 {name=l55 sig_type=std_logic lab=gnd}
T {2 u / 4 u: reads the upper tap in high mode, with the mux 10 pF is within 1 mV in 150 ns} 1850 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 0 0 {name=MPH2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 280 2 0 {name=l56 sig_type=std_logic lab=sense2}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l57 sig_type=std_logic lab=mode_l_b}
C {devices/lab_pin.sym} 1820 220 2 0 {name=l58 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 1820 250 2 0 {name=l59 sig_type=std_logic lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 150 0 0 {name=MNL2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 120 2 0 {name=l60 sig_type=std_logic lab=sense2}
C {devices/lab_pin.sym} 2580 150 0 0 {name=l61 sig_type=std_logic lab=mode_l_b}
C {devices/lab_pin.sym} 2620 180 2 0 {name=l62 sig_type=std_logic lab=rep2}
C {devices/lab_pin.sym} 2620 150 2 0 {name=l63 sig_type=std_logic lab=gnd}
T {same TG: reads the bottom in low mode} 2650 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 250 0 0 {name=MPL2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 280 2 0 {name=l64 sig_type=std_logic lab=sense2}
C {devices/lab_pin.sym} 2580 250 0 0 {name=l65 sig_type=std_logic lab=mode_l}
C {devices/lab_pin.sym} 2620 220 2 0 {name=l66 sig_type=std_logic lab=rep2}
C {devices/lab_pin.sym} 2620 250 2 0 {name=l67 sig_type=std_logic lab=vddl}
C {sg13g2_pr/cap_cpara.sym} 3000 -300 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 3000 -330 0 0 {name=l68 sig_type=std_logic lab=rep2}
C {devices/lab_pin.sym} 3000 -270 0 0 {name=l69 sig_type=std_logic lab=gnd}
T {replica wire from the stage core} 3050 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 150 0 0 {name=CS2 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 3000 120 0 0 {name=l70 sig_type=std_logic lab=sense2}
C {devices/lab_pin.sym} 3000 180 0 0 {name=l71 sig_type=std_logic lab=gnd}
T {wire to the test mux} 3050 105 0 0 0.2 0.2 {}
