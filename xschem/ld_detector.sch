v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1200 -400 0 0 {name=p1 lab=rf}
C {devices/opin.sym} -1200 -360 0 0 {name=p2 lab=vdet}
C {devices/iopin.sym} -1200 -320 0 0 {name=p3 lab=idet}
C {devices/iopin.sym} -1200 -280 0 0 {name=p4 lab=vddl}
C {devices/iopin.sym} -1200 -240 0 0 {name=p5 lab=gnd}
T {BIAS FROM IDET} -1200 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=MP0 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -580 -270 2 0 {name=l6 sig_type=std_logic lab=idet}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l7 sig_type=std_logic lab=idet}
C {devices/lab_pin.sym} -580 -330 2 0 {name=l8 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} -580 -300 2 0 {name=l9 sig_type=std_logic lab=vddl}
T {20 u / 1 u, ng 4: 50 uA diode, idet at 0.43 V or more} -550 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l10 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l11 sig_type=std_logic lab=idet}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l12 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 20 -300 2 0 {name=l13 sig_type=std_logic lab=vddl}
T {copy of the diode, 0.27 V of headroom at slow cold} 50 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -100 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 620 -130 2 0 {name=l14 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l15 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 620 -70 2 0 {name=l16 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 620 -100 2 0 {name=l17 sig_type=std_logic lab=gnd}
T {Nx 2: reference diode, matched to the detector} 650 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=RB w=0.5u l=38u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l18 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l19 sig_type=std_logic lab=nb}
T {20 kohm: base feed, isolates the tap at RF} 1250 -345 0 0 0.2 0.2 {}
T {DETECTOR} -1200 100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CC model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l20 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 0 330 0 0 {name=l21 sig_type=std_logic lab=nb}
T {300 fF: couples rfout, loads 50 ohm by 0.013 dB} 50 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CD model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 600 330 0 0 {name=l23 sig_type=std_logic lab=gnd}
T {200 fF: sets 0.6 of rfout at the base, swamps the HBT} 650 255 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l24 sig_type=std_logic lab=vddl}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l25 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l26 sig_type=std_logic lab=vdet}
C {devices/lab_pin.sym} 1220 300 2 0 {name=l27 sig_type=std_logic lab=gnd}
T {Nx 2: 1.1 mA peak at 10 dBm, well under ICmax} 1250 255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=RL w=1u l=15u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 270 0 0 {name=l28 sig_type=std_logic lab=vdet}
C {devices/lab_pin.sym} 1800 330 0 0 {name=l29 sig_type=std_logic lab=gnd}
T {4 kohm load: 45 ns with the 10 pF tester load} 1850 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 300 0 0 {name=CH model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l30 sig_type=std_logic lab=vdet}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l31 sig_type=std_logic lab=gnd}
T {1.95 pF hold cap: 25 mV ripple at 10 dBm before the mux} 2250 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 300 0 0 {name=CW model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2600 270 0 0 {name=l32 sig_type=std_logic lab=vdet}
C {devices/lab_pin.sym} 2600 330 0 0 {name=l33 sig_type=std_logic lab=gnd}
T {wire to the test mux} 2650 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 300 0 0 {name=CR model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l34 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l35 sig_type=std_logic lab=gnd}
T {tap wire at rfout} 3050 255 0 0 0.2 0.2 {}
