v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 0 0 0 {name=p0 lab=in}
C {devices/opin.sym} -500 40 0 0 {name=p1 lab=rf}
C {devices/iopin.sym} -500 80 0 0 {name=p2 lab=vcc}
C {devices/iopin.sym} -500 120 0 0 {name=p3 lab=gnd}
T {MATCH} -40 -110 0 0 0.4 0.4 {}
C {ld_coil.sym} 0 0 0 0 {name=L1 l=2.04n spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vcc}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=in}
T {2.04 nH drain choke: 2 ohm, 0.1 V at 50 mA} 70 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C1 w=46.1u l=46.1u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=l3 lab=in}
C {devices/lab_pin.sym} 0 180 0 1 {name=l4 lab=rf}
T {3.2 pF: DC block, series arm of the match} 70 125 0 0 0.2 0.2 {}
C {ld_coil.sym} 0 300 0 0 {name=L2 l=2.79n spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l5 lab=rf}
C {devices/lab_pin.sym} 0 330 0 1 {name=l6 lab=gnd}
T {2.79 nH shunt: 50 ohm to 16 ohm at the drain with C1 and L1} 70 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 450 0 0 {name=CW1 C=50f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 0 420 0 1 {name=l7 lab=in}
C {devices/lab_pin.sym} 0 480 0 1 {name=l8 lab=gnd}
T {leads to the coils} 70 425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CW2 C=50f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l9 lab=rf}
C {devices/lab_pin.sym} 0 630 0 1 {name=l10 lab=gnd}
T {lead to the pad} 70 575 0 0 0.2 0.2 {}
