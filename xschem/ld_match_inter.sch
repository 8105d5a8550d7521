v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -500 0 0 0 {name=p0 lab=in}
C {devices/opin.sym} -500 40 0 0 {name=p1 lab=out}
C {devices/ipin.sym} -500 80 0 0 {name=p2 lab=mode_hv}
C {devices/iopin.sym} -500 120 0 0 {name=p3 lab=vcc}
C {devices/iopin.sym} -500 160 0 0 {name=p4 lab=gnd}
T {MATCH} -40 -110 0 0 0.4 0.4 {}
C {ld_coil.sym} 0 0 0 0 {name=L1 l=3.68n spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vcc}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=in}
T {3.68 nH: feeds the stage-1 drain, tunes the node with stage 2 input} 70 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C2 w=41.2u l=41.2u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=l3 lab=in}
C {devices/lab_pin.sym} 0 180 0 1 {name=l4 lab=out}
T {2.6 pF: DC block to stage 2, divider with its input} 70 125 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 w=115.4u l=115.4u model=cap_cmim spiceprefix=X m=1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l5 lab=in}
C {devices/lab_pin.sym} 0 330 0 1 {name=l6 lab=a}
T {20 pF: DC block of the shunt} 70 275 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=R1 w=4u l=1.89u body=gnd model=rppd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 420 0 1 {name=l7 lab=a}
C {devices/lab_pin.sym} 0 480 0 1 {name=l8 lab=s}
T {140 ohm: the shunt in high mode, with M1 on} 70 425 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 600 0 0 {name=R2 w=2u l=118.7u body=gnd model=rsil spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l9 lab=s}
C {devices/lab_pin.sym} 0 630 0 1 {name=l10 lab=gnd}
T {420 ohm segment, added in low mode: gm2 x Z holds within 2 dB. rsil rises with temperature as gm falls, which steadies the low-mode gain} 70 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=M1 w=10u l=0.45u ng=1 m=10 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l11 lab=s}
C {devices/lab_pin.sym} -20 750 0 0 {name=l12 lab=mode_hv}
C {devices/lab_pin.sym} 20 780 0 1 {name=l13 lab=gnd}
C {devices/lab_pin.sym} 20 750 0 1 {name=l14 lab=gnd}
T {100 um: 21 ohm on, small against R1; 0.1 pF off} 70 725 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CW1 C=50f model=cparasitic spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 1 {name=l15 lab=in}
C {devices/lab_pin.sym} 0 930 0 1 {name=l16 lab=gnd}
T {leads to the coil} 70 875 0 0 0.2 0.2 {}
