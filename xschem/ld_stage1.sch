v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 0 0 0 {name=p0 lab=in}
C {devices/opin.sym} -500 40 0 0 {name=p1 lab=out}
C {devices/ipin.sym} -500 80 0 0 {name=p2 lab=iref1}
C {devices/opin.sym} -500 120 0 0 {name=p3 lab=rep1}
C {devices/iopin.sym} -500 160 0 0 {name=p4 lab=vcc}
C {devices/iopin.sym} -500 200 0 0 {name=p5 lab=gnd}
T {ARRAY} -40 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1[8:0] Nx=10 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=e[8:0]}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {9 units of Nx=10, 0.1 mA per emitter at 9 mA, the density of QD1} 70 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 150 0 0 {name=R1[8:0] w=1u l=4.3u body=gnd model=rsil spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=l5 lab=e[8:0]}
C {devices/lab_pin.sym} 0 180 0 1 {name=l6 lab=d[8:0]}
C {sg13g2_pr/rppd.sym} 200 150 0 0 {name=R1P[8:0] w=8u l=0.93u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 120 0 1 {name=l61 lab=d[8:0]}
C {devices/lab_pin.sym} 200 180 0 1 {name=l62 lab=gnd}
T {77.4 ohm degeneration per unit, gm x Re = 3 at 9 mA: half rsil, half rppd, so it rises half as fast with temperature as rsil alone and the gain drifts less}  70 125 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QR[4:0] Nx=1 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l7 lab=rep1}
C {devices/lab_pin.sym} -20 300 0 0 {name=l8 lab=brep}
C {devices/lab_pin.sym} 20 330 0 1 {name=l9 lab=erep[4:0]}
C {devices/lab_pin.sym} 20 300 0 1 {name=l10 lab=gnd}
T {replica: five separate Nx=1 devices at the array's density, 0.5 mA in high mode; each carries its own area draw, so the sum matches better than one device} 70 275 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 450 0 0 {name=RR[4:0] w=1u l=55.2u body=gnd model=rsil spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 420 0 1 {name=l11 lab=erep[4:0]}
C {devices/lab_pin.sym} 0 480 0 1 {name=l12 lab=drep[4:0]}
C {sg13g2_pr/rppd.sym} 200 450 0 0 {name=RRP[4:0] w=1u l=1.25u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 420 0 1 {name=l63 lab=drep[4:0]}
C {devices/lab_pin.sym} 200 480 0 1 {name=l64 lab=gnd}
T {775 ohm, ten units of degeneration for Nx=1, split as the array's} 70 425 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RB2 w=1u l=20.5u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l13 lab=vb}
C {devices/lab_pin.sym} 0 630 0 1 {name=l14 lab=brep}
T {5.4 kohm = 18 x RB0} 70 575 0 0 0.2 0.2 {}
T {CASCODE} 660 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M1 w=54u l=0.45u ng=6 m=10 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l19 lab=out}
C {devices/lab_pin.sym} 680 0 0 0 {name=l20 lab=g}
C {devices/lab_pin.sym} 720 30 0 1 {name=l21 lab=x}
C {devices/lab_pin.sym} 720 0 0 1 {name=l22 lab=gnd}
T {540 um: Vgs 1.1 V at 9 mA with body effect; m=10 splits the model gate resistance} 770 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 150 0 0 {name=R2 w=1u l=4u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 120 0 1 {name=l23 lab=vcc}
C {devices/lab_pin.sym} 700 180 0 1 {name=l24 lab=g}
T {1.1 kohm: damps the gate on vcc, no DC current} 770 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=C1 w=50u l=50u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 700 270 0 1 {name=l25 lab=g}
C {devices/lab_pin.sym} 700 330 0 1 {name=l26 lab=gnd}
T {3.8 pF: gate at RF ground, 4 x Cgs} 770 275 0 0 0.2 0.2 {}
T {MIRROR} 1360 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QF[1:0] Nx=10 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l27 lab=fc}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l28 lab=iref1}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l29 lab=vb}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l30 lab=gnd}
T {follower: 20 emitters at 1.5 uA each keep the head low} 1470 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 150 0 0 {name=QD2 Nx=10 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l31 lab=iref1}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l32 lab=iref1}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l33 lab=m}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l34 lab=gnd}
T {top diode: QD1 sees one Vbe} 1470 125 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 300 0 0 {name=QD1[3:0] Nx=1 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l35 lab=m}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l36 lab=bref}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l37 lab=eref[3:0]}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l38 lab=gnd}
T {four Nx=1 devices, 0.1 mA per emitter at 400 uA as the array (ratio 22.5)} 1470 275 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1400 450 0 0 {name=R3[3:0] w=1u l=55.2u body=gnd model=rsil spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 420 0 1 {name=l39 lab=eref[3:0]}
C {devices/lab_pin.sym} 1400 480 0 1 {name=l40 lab=dref[3:0]}
C {sg13g2_pr/rppd.sym} 1600 450 0 0 {name=R3P[3:0] w=1u l=1.25u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 420 0 1 {name=l65 lab=dref[3:0]}
C {devices/lab_pin.sym} 1600 480 0 1 {name=l66 lab=gnd}
T {775 ohm each, ten units of degeneration split as the array's: same drop as the array in both modes} 1470 425 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RB1 w=0.5u l=12.9u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l41 lab=vb}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l42 lab=bref}
T {6.8 kohm = 22.5 x RB0} 1470 575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 750 0 0 {name=C2 w=14u l=14u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1400 720 0 1 {name=l43 lab=vb}
C {devices/lab_pin.sym} 1400 780 0 1 {name=l44 lab=bref}
T {300 fF: cancels the pole of RB1 and QD1, four times the capacitance at a quarter of the resistance} 1470 725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 900 0 0 {name=R4 w=0.5u l=82.5u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 870 0 1 {name=l45 lab=vb}
C {devices/lab_pin.sym} 1400 930 0 1 {name=l46 lab=gnd}
T {43 kohm bleed, 20 uA: lowers the follower output resistance, phase margin in low mode} 1470 875 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1050 0 0 {name=RB0 w=4u l=4.35u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1020 0 1 {name=l47 lab=vb}
C {devices/lab_pin.sym} 1400 1080 0 1 {name=l48 lab=in}
T {300 ohm base feed: 4 mV at 12 uA, base RC near 2 ns} 1470 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1200 0 0 {name=R5 w=1u l=11u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l49 lab=vcc}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l50 lab=fc}
T {2.9 kohm with R6: fc near 0.85 vcc, so the follower keeps 0.6 V of Vce at slow cold and stays near 1.2 V through the fast cold start-up} 1470 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1350 0 0 {name=R6 w=0.5u l=32u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1320 0 1 {name=l51 lab=fc}
C {devices/lab_pin.sym} 1400 1380 0 1 {name=l52 lab=gnd}
T {16.6 kohm, 97 uA at typical: about 1% of the stage current} 1470 1325 0 0 0.2 0.2 {}
