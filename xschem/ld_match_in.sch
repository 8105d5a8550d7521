v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 0 0 0 {name=p0 lab=rf}
C {devices/opin.sym} -500 40 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -500 80 0 0 {name=p2 lab=gnd}
T {MATCH} -40 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=22.5u l=22.5u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=rf}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=a}
T {0.77 pF: DC block, series part of the match} 70 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R1 w=10u l=1.07u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 0 180 0 1 {name=l4 lab=b}
T {35 ohm: with R2 sets the input near 50 ohm and drops the excess gain} 70 125 0 0 0.2 0.2 {}
C {ld_coil.sym} 0 300 0 0 {name=L1 l=9.55n spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 1 {name=l5 lab=b}
C {devices/lab_pin.sym} 0 330 0 1 {name=l6 lab=out}
T {9.55 nH: resonates the input capacitance} 70 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 450 0 0 {name=C2 w=51.9u l=51.9u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 420 0 1 {name=l7 lab=out}
C {devices/lab_pin.sym} 0 480 0 1 {name=l8 lab=c}
T {4.0 pF: DC block of R2, small so the base settles fast} 70 425 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 600 0 0 {name=R2 w=2u l=4.6u body=gnd model=rsil spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l9 lab=c}
C {devices/lab_pin.sym} 0 630 0 1 {name=l10 lab=gnd}
T {20 ohm rsil shunt: rises with temperature like the degeneration} 70 575 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=CW1 C=50f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 0 720 0 1 {name=l11 lab=rf}
C {devices/lab_pin.sym} 0 780 0 1 {name=l12 lab=gnd}
T {lead from the pad} 70 725 0 0 0.2 0.2 {}
