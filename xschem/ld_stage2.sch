v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 0 0 0 {name=p0 lab=in}
C {devices/opin.sym} -500 40 0 0 {name=p1 lab=out}
C {devices/ipin.sym} -500 80 0 0 {name=p2 lab=iref2}
C {devices/opin.sym} -500 120 0 0 {name=p3 lab=rep2}
C {devices/iopin.sym} -500 160 0 0 {name=p4 lab=vcc}
C {devices/iopin.sym} -500 200 0 0 {name=p5 lab=gnd}
T {ARRAY} -40 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1[49:0] Nx=10 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=e[49:0]}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {50 units of Nx=10, 0.1 mA per emitter at 50 mA, the density of QD1} 70 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R1[49:0] w=4u l=0.93u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=l5 lab=e[49:0]}
C {devices/lab_pin.sym} 0 180 0 1 {name=l6 lab=gnd}
T {77.6 ohm ballast per unit: gm x Re = 3 at 50 mA; rppd drifts less than rsil, so the gain drifts less} 70 125 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QR[4:0] Nx=1 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l7 lab=rep2}
C {devices/lab_pin.sym} -20 300 0 0 {name=l8 lab=brep}
C {devices/lab_pin.sym} 20 330 0 1 {name=l9 lab=erep[4:0]}
C {devices/lab_pin.sym} 20 300 0 1 {name=l10 lab=gnd}
T {replica: five separate Nx=1 devices at the array's density, 0.5 mA in high mode; each carries its own area draw, so the sum matches better than one device} 70 275 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=RR[4:0] w=1u l=2.75u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 420 0 1 {name=l11 lab=erep[4:0]}
C {devices/lab_pin.sym} 0 480 0 1 {name=l12 lab=gnd}
T {779 ohm, ten units of ballast for Nx=1} 70 425 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=RB2 w=1u l=84u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 720 0 1 {name=l15 lab=vb}
C {devices/lab_pin.sym} 0 780 0 1 {name=l16 lab=brep}
T {21.8 kohm = 100 x RB0, the base drop of the array} 70 725 0 0 0.2 0.2 {}
T {CASCODE} 660 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=M1 w=300u l=0.45u ng=30 m=10 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l21 lab=out}
C {devices/lab_pin.sym} 680 0 0 0 {name=l22 lab=g}
C {devices/lab_pin.sym} 720 30 0 1 {name=l23 lab=x}
C {devices/lab_pin.sym} 720 0 0 1 {name=l24 lab=gnd}
T {3000 um: Vgs 1.1 V at 50 mA with body effect; m=10 splits the model gate resistance (35 ohm a device), which made the source inductive} 770 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 150 0 0 {name=R2 w=1u l=4u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 120 0 1 {name=l25 lab=vcc}
C {devices/lab_pin.sym} 700 180 0 1 {name=l26 lab=g}
T {1.1 kohm: damps the gate on vcc, no DC current} 770 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=C1 w=50u l=50u model=cap_cmim spiceprefix=X m=4}
C {devices/lab_pin.sym} 700 270 0 1 {name=l27 lab=g}
C {devices/lab_pin.sym} 700 330 0 1 {name=l28 lab=gnd}
T {15 pF: gate at RF ground, 3 x Cgs; four plates, since one MIM may not exceed 75 um a side} 770 275 0 0 0.2 0.2 {}
T {MIRROR} 1360 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=QF[7:0] Nx=10 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l31 lab=fc}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l32 lab=iref2}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l33 lab=vb}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l34 lab=gnd}
T {follower: 80 emitters at about 1.2 uA each keep the head low} 1470 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 150 0 0 {name=R5 w=1u l=5.55u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 120 0 1 {name=l35 lab=vcc}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l36 lab=fc}
T {1.5 kohm with R6: follower collectors near 0.88 vcc, so the follower stays under 1.5 V of Vce at any drive} 1470 125 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=R6 w=0.5u l=21.2u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l37 lab=fc}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l38 lab=gnd}
T {11 kohm} 1470 275 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 450 0 0 {name=R7 w=0.5u l=53.6u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 420 0 1 {name=l39 lab=vb}
C {devices/lab_pin.sym} 1400 480 0 1 {name=l40 lab=gnd}
T {28 kohm bleed, 30 uA: follower output resistance, phase margin at fast cold in low mode} 1470 425 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 600 0 0 {name=QD2 Nx=10 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l41 lab=iref2}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l42 lab=iref2}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l43 lab=m}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l44 lab=gnd}
T {top diode: QD1 sees one Vbe} 1470 575 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 750 0 0 {name=QD1[4:0] Nx=1 model=npn13G2 spiceprefix=X}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l45 lab=m}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l46 lab=bref}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l47 lab=eref[4:0]}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l48 lab=gnd}
T {five Nx=1 devices, 0.1 mA per emitter at 500 uA as the array (ratio 100)} 1470 725 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 900 0 0 {name=R3[4:0] w=1u l=2.75u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 870 0 1 {name=l49 lab=eref[4:0]}
C {devices/lab_pin.sym} 1400 930 0 1 {name=l50 lab=gnd}
T {same ballast drop as the array in both modes} 1470 875 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1200 0 0 {name=RB1 w=1u l=84u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l53 lab=vb}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l54 lab=bref}
T {21.8 kohm = 100 x RB0} 1470 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1350 0 0 {name=C2 w=7u l=7u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 1400 1320 0 1 {name=l55 lab=vb}
C {devices/lab_pin.sym} 1400 1380 0 1 {name=l56 lab=bref}
T {80 fF: cancels the pole of RB1 and QD1, loop phase margin} 1470 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1500 0 0 {name=RB0 w=10u l=8u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 1470 0 1 {name=l57 lab=vb}
C {devices/lab_pin.sym} 1400 1530 0 1 {name=l58 lab=in}
T {215 ohm base feed: 15 mV at 69 uA} 1470 1475 0 0 0.2 0.2 {}
