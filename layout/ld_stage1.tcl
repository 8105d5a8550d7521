# DEVICES
set cell ld_stage1
set dev build/layout/${cell}_devices
set devices {
    s1_npn10:npn13G2:Nx=10
    s1_npn1:npn13G2:Nx=1
    s1_rsil4:rsil:w=1u,l=4.3u
    s1_rsil55:rsil:w=1u,l=55.2u
    s1_rp8:rppd:w=8u,l=0.93u
    s1_rp1:rppd:w=1u,l=1.25u
    s1_rb0:rppd:w=4u,l=4.35u
    s1_rb1:rppd:w=0.5u,l=12.9u
    s1_rb2:rppd:w=1u,l=20.5u
    s1_r4:rppd:w=0.5u,l=82.5u
    s1_r2:rppd:w=1u,l=4u
    s1_r5:rppd:w=1u,l=11u
    s1_r6:rppd:w=0.5u,l=32u
    s1_c1:cmim:w=50u,l=50u
    s1_c2:cmim:w=14u,l=14u
    s1_m1:nmosHV:w=54u,l=0.45u,ng=6
    s1_ringh:ptap1:w=712u,l=1.2u
    s1_ringv:ptap1:w=1.2u,l=155.8u
    s1_tapc:ptap1:w=80u,l=1.2u
}
file mkdir $dev
exec -ignorestderr klayout -b -r layout/pcells.py -rd out=$dev -rd cells=[join $devices " "]

gds readonly true
gds rescale false
foreach spec $devices {
    gds read $dev/[lindex [split $spec :] 0].gds
}
load $cell

proc r {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Vias from metal lo to metal hi over one box, each metal padded by 0.2 um
proc v {lo hi x1 y1 x2 y2} {
    for {set k $lo} {$k <= $hi} {incr k} {
        r m$k [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
    for {set k $lo} {$k < $hi} {incr k} {
        r via$k $x1 $y1 $x2 $y2
    }
}

proc place {name x y} {
    box values $x $y $x $y
    getcell $name child 0 0 parent ${x}um ${y}um
}

# Resistor with its top contact centred at ytop; returns the centre of its bottom contact
proc res {name x ytop l head} {
    set y0 [expr {$ytop - $l - $head}]
    place $name $x $y0
    return [expr {$y0 - $head}]
}

# RAILS
# Metal3 rails beside the row, as y centres 1.4 um wide
set y_rep1 6.3
set y_m 8.5
set y_in -5.7
set y_bref -7.9
set y_brep -10.1
set y_iref1 -12.3
set y_vb -14.5
set y_rtop -18.0
proc rail {y x1 x2} { r m3 $x1 [expr {$y - 0.7}] $x2 [expr {$y + 0.7}] }
proc tap {y x} { v 1 3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }

# ROW
# A array, R reference QD1, S replica QR, D dummy. The middle slot holds a replica unit, so QD1 and QR stand in
# mirror pairs about it; the array fills the other slots and one dummy takes the slot left over.
set pitch 25.0
set row {D A S A R A S A R A S D R A S A R A S A D}
set gnd_a {-37.0 -30.0}
set gnd_b {-80.5 -78.5}

proc collector {xc y} {
    r m1 [expr {$xc - 0.8}] 1.1 [expr {$xc + 0.8}] [expr {$y + 0.5}]
    tap $y $xc
}

proc base {xc y} {
    r m1 [expr {$xc - 9.8}] -1.6 [expr {$xc - 0.5}] -1.02
    r m1 [expr {$xc - 9.8}] [expr {$y - 0.5}] [expr {$xc - 9.0}] -1.02
    tap $y [expr {$xc - 9.4}]
}

# Emitter strap down to the rsil, then the rppd under it, then ground
# The rppd's top contact sits 2 um under the rsil's bottom contact, which keeps its salicide block clear of the rsil.
proc emitter {xc w rsil l rppd pw pl} {
    global y_rtop gnd_a gnd_b
    r m2 [expr {$xc - $w}] [expr {$y_rtop - 0.05}] [expr {$xc + $w}] 0.5
    r m1 [expr {$xc - 0.48}] [expr {$y_rtop - 0.13}] [expr {$xc + 0.48}] [expr {$y_rtop + 2.1}]
    r via1 [expr {$xc - 0.35}] [expr {$y_rtop + 0.1}] [expr {$xc + 0.35}] [expr {$y_rtop + 1.9}]
    set yd [res $rsil [expr {$xc - 0.5}] $y_rtop $l 0.2]
    set yp [expr {$yd - 2.0}]
    set yb [res $rppd [expr {$xc - $pw / 2.0}] $yp $pl 0.28]
    r m1 [expr {$xc - 0.48}] [expr {$yp - 0.15}] [expr {$xc + 0.48}] [expr {$yd + 0.13}]
    if {$l < 50} {
        r m1 [expr {$xc - 0.48}] -32.0 [expr {$xc + 0.48}] [expr {$yb + 0.15}]
        v 1 3 [expr {$xc - 0.7}] -33.0 [expr {$xc + 0.7}] -30.6
    } else {
        r m1 [expr {$xc - 0.48}] [lindex $gnd_b 1] [expr {$xc + 0.48}] [expr {$yb + 0.15}]
    }
}

proc dummy {xc} {
    r m1 [expr {$xc - 9.8}] -1.6 [expr {$xc - 0.5}] -1.02
    r m1 [expr {$xc - 9.8}] -1.6 [expr {$xc - 9.35}] 1.46
    r m1 [expr {$xc - 9.8}] 1.02 [expr {$xc - 9.0}] 1.46
    r m1 [expr {$xc - 9.8}] -32.0 [expr {$xc - 9.0}] -1.02
    v 1 3 [expr {$xc - 9.7}] -31.6 [expr {$xc - 9.1}] -31.0
    r m2 [expr {$xc - 1.0}] -32.0 [expr {$xc + 1.0}] 0.5
    v 2 3 [expr {$xc - 0.3}] -31.6 [expr {$xc + 0.3}] -31.0
}

# The first unit of each kind gets its emitter net's schematic name, since the units are alike and LVS alone
# cannot tell them apart. The benches probe these nets for Vce.
proc name_emitter {kind xc} {
    global named
    if {[dict exists $named $kind]} return
    dict set named $kind 1
    box values [expr {$xc - 0.3}] -3.3 [expr {$xc + 0.3}] -2.7
    label [dict get {A e[0] R eref[0] S erep[0]} $kind] c m2
}
set named [dict create]

set k 0
foreach unit $row {
    set xc [expr {$k * $pitch}]
    switch $unit {
        A {
            place s1_npn10 [expr {$xc - 8.325}] 0
            r m1 [expr {$xc - 1.5}] 1.1 [expr {$xc + 1.5}] 11.4
            v 1 3 [expr {$xc - 1.3}] 10.4 [expr {$xc + 1.3}] 11.0
            base $xc $y_in
            emitter $xc 1.0 s1_rsil4 4.3 s1_rp8 8.0 0.93
            name_emitter A $xc
        }
        R {
            place s1_npn1 $xc 0
            collector $xc $y_m
            base $xc $y_bref
            emitter $xc 0.7 s1_rsil55 55.2 s1_rp1 1.0 1.25
            name_emitter R $xc
        }
        S {
            place s1_npn1 $xc 0
            collector $xc $y_rep1
            base $xc $y_brep
            emitter $xc 0.7 s1_rsil55 55.2 s1_rp1 1.0 1.25
            name_emitter S $xc
        }
        D {
            place s1_npn10 [expr {$xc - 8.325}] 0
            dummy $xc
        }
    }
    incr k
}

# Row rails
r m3 20 10.0 480 15.0
rail $y_rep1 45 455
rail $y_in 14 626.6
rail $y_bref 90 643
rail $y_brep 40 639.2
r m3 -21 [lindex $gnd_a 0] 503 [lindex $gnd_a 1]
r m2 -21 [lindex $gnd_a 0] 503 [lindex $gnd_a 1]
r m1 -18 [lindex $gnd_b 0] 505 [lindex $gnd_b 1]

# MIRROR
# QD2 and the two followers in a row right of the array, at the same pitch
set x_qd2 550.0
set x_qf {575.0 600.0}
place s1_npn10 [expr {$x_qd2 - 8.325}] 0
r m1 [expr {$x_qd2 - 9.8}] -1.6 [expr {$x_qd2 - 0.5}] -1.02
r m1 [expr {$x_qd2 - 9.8}] -1.6 [expr {$x_qd2 - 9.35}] 1.46
r m1 [expr {$x_qd2 - 9.8}] 1.02 [expr {$x_qd2 - 9.0}] 1.46
r m1 [expr {$x_qd2 - 9.8}] [expr {$y_iref1 - 0.5}] [expr {$x_qd2 - 9.0}] -1.02
tap $y_iref1 [expr {$x_qd2 - 9.4}]
r m2 [expr {$x_qd2 - 1.0}] 0 [expr {$x_qd2 + 1.0}] [expr {$y_m + 0.5}]
v 2 3 [expr {$x_qd2 - 0.3}] [expr {$y_m - 0.3}] [expr {$x_qd2 + 0.3}] [expr {$y_m + 0.3}]
rail $y_m 95 [expr {$x_qd2 + 1.0}]

foreach xc $x_qf {
    place s1_npn10 [expr {$xc - 8.325}] 0
    r m1 [expr {$xc - 1.5}] 1.1 [expr {$xc + 1.5}] 11.4
    v 1 3 [expr {$xc - 1.3}] 10.4 [expr {$xc + 1.3}] 11.0
    base $xc $y_iref1
    r m2 [expr {$xc - 1.0}] [expr {$y_vb - 0.5}] [expr {$xc + 1.0}] 0.5
    v 2 3 [expr {$xc - 0.3}] [expr {$y_vb - 0.3}] [expr {$xc + 0.3}] [expr {$y_vb + 0.3}]
}
r m3 560 10.0 620.5 15.0
rail $y_iref1 538 593
rail $y_vb 560 666

# Mirror resistors hang from vb; each bottom contact returns on Metal2 to its rail
proc hang {name x w l head ydst xret} {
    global y_rtop y_vb
    set xm [expr {$x + $w / 2.0}]
    r m1 [expr {$x - 0.3}] [expr {$y_rtop - 0.3}] [expr {$x + $w + 0.3}] [expr {$y_rtop + 0.8}]
    r m2 [expr {$xm - 0.5}] [expr {$y_rtop - 0.2}] [expr {$xm + 0.5}] [expr {$y_vb + 0.5}]
    r via1 [expr {$xm - 0.3}] [expr {$y_rtop + 0.1}] [expr {$xm + 0.3}] [expr {$y_rtop + 0.7}]
    v 2 3 [expr {$xm - 0.3}] [expr {$y_vb - 0.3}] [expr {$xm + 0.3}] [expr {$y_vb + 0.3}]
    set yb [res $name $x $y_rtop $l $head]
    r m1 [expr {$x - 0.3}] [expr {$yb - 1.0}] [expr {$x + $w + 0.3}] [expr {$yb + 0.3}]
    r via1 [expr {$x + $w - 0.6}] [expr {$yb - 0.8}] [expr {$x + $w}] [expr {$yb - 0.2}]
    r m2 [expr {$x + $w - 0.8}] [expr {$yb - 1.0}] [expr {$xret + 0.5}] [expr {$yb}]
    r m2 [expr {$xret - 0.5}] [expr {$yb - 1.0}] [expr {$xret + 0.5}] [expr {$ydst + 0.5}]
    v 2 3 [expr {$xret - 0.3}] [expr {$ydst - 0.3}] [expr {$xret + 0.3}] [expr {$ydst + 0.3}]
}
hang s1_rb0 620.0 4.0 4.35 0.28 $y_in 625.5
hang s1_rb1 630.0 0.5 12.9 0.28 $y_bref 632.1
hang s1_rb2 636.0 1.0 20.5 0.28 $y_brep 638.5

# R4 stands up from vb to the ring's top side, which is ground, so the block ends under the ballasts
set yb4 -12.0
place s1_r4 664.0 [expr {$yb4 + 0.28}]
r m1 663.7 [expr {$y_vb - 0.5}] 664.8 [expr {$yb4 + 0.3}]
v 1 3 663.95 [expr {$y_vb - 0.3}] 664.55 [expr {$y_vb + 0.3}]
r m1 663.7 [expr {$yb4 + 82.5 + 0.26}] 664.8 75.8

# C2 from vb (top plate) to bref (bottom plate)
place s1_c2 645.0 -40.0
r m5 641.0 -40.6 644.6 -37.0
v 4 5 641.7 -40.0 642.3 -39.4
r m4 641.3 -40.2 642.7 -7.2
v 3 4 641.7 -8.2 642.3 -7.6
r metal6 648.0 -26.5 656.0 -21.0
r m5 650.0 -23.3 656.0 -21.7
r via5 650.4 -22.9 651.3 -22.1
v 4 5 654.7 -22.8 655.3 -22.2
r m4 654.3 -23.2 655.7 -14.0
v 3 4 654.7 -14.8 655.3 -14.2

# CASCODE
# Ten nmosHV of six fingers over the collector rail x; sources drop onto it, drains rise to out on Metal4
set y_m1 16.0
for {set i 0} {$i < 10} {incr i} {
    set x [expr {206.0 + 8.0 * $i}]
    place s1_m1 $x $y_m1
    foreach s {0.07 1.73 3.39 5.05} {
        r m1 [expr {$x + $s}] [expr {$y_m1 - 2.4}] [expr {$x + $s + 0.16}] $y_m1
    }
    foreach d {0.9 2.56 4.22} {
        r m1 [expr {$x + $d}] [expr {$y_m1 + 9.0}] [expr {$x + $d + 0.16}] [expr {$y_m1 + 10.4}]
    }
    r m1 [expr {$x + 0.07}] [expr {$y_m1 - 2.4}] [expr {$x + 5.21}] [expr {$y_m1 - 1.6}]
    r m2 [expr {$x + 0.07}] [expr {$y_m1 - 2.4}] [expr {$x + 5.21}] [expr {$y_m1 - 1.6}]
    r via1 [expr {$x + 0.3}] [expr {$y_m1 - 2.3}] [expr {$x + 5.0}] [expr {$y_m1 - 1.7}]
    r via2 [expr {$x + 0.3}] [expr {$y_m1 - 2.3}] [expr {$x + 5.0}] [expr {$y_m1 - 1.7}]
    r m1 [expr {$x + 0.9}] [expr {$y_m1 + 9.6}] [expr {$x + 4.38}] [expr {$y_m1 + 10.4}]
    r m2 [expr {$x + 0.9}] [expr {$y_m1 + 9.6}] [expr {$x + 4.38}] [expr {$y_m1 + 10.4}]
    r m3 [expr {$x + 0.9}] [expr {$y_m1 + 9.6}] [expr {$x + 4.38}] [expr {$y_m1 + 10.4}]
    foreach l {via1 via2 via3} {
        r $l [expr {$x + 1.1}] [expr {$y_m1 + 9.7}] [expr {$x + 4.18}] [expr {$y_m1 + 10.3}]
    }
    # The PCell leaves its gates apart, so a poly bar joins them below the active
    r m1 [expr {$x - 1.3}] [expr {$y_m1 - 1.0}] [expr {$x - 0.7}] [expr {$y_m1 + 11.6}]
    r poly [expr {$x - 1.5}] [expr {$y_m1 - 1.2}] [expr {$x + 4.94}] [expr {$y_m1 - 0.18}]
    r pc [expr {$x - 1.3}] [expr {$y_m1 - 1.0}] [expr {$x - 0.7}] [expr {$y_m1 - 0.4}]
}
r m4 206.0 25.0 284.0 33.0
r m1 203.0 [expr {$y_m1 + 11.0}] 291.1 [expr {$y_m1 + 11.6}]

# A tie strip above the row keeps the cascodes' drains within 20 um of a substrate tie (LU.b), which the npn
# cells' ties below are not. It returns to the ring's top side at both ends.
set y_tc [expr {$y_m1 + 18.0}]
place s1_tapc 205.0 $y_tc
r m1 205.0 $y_tc 285.0 [expr {$y_tc + 1.2}]
r m1 205.0 $y_tc 206.2 76.4
r m1 283.8 $y_tc 285.0 76.4

# C1 from g (top plate) to ground (bottom plate)
place s1_c1 148.0 20.0
r metal6 197.0 22.6 202.8 26.0
r m5 200.2 23.4 204.2 24.6
r via5 200.6 23.6 201.6 24.4
v 1 4 203.1 23.8 203.7 24.4
r m5 203.0 23.6 203.8 24.6
r via4 203.1 23.8 203.7 24.4
r m1 203.0 23.6 203.9 27.6
r m5 150.0 70.0 160.0 75.8
v 1 4 151.0 74.6 159.0 75.2
r via4 151.0 74.6 159.0 75.2

# R2 from vcc down to g; vcc runs on Metal4 to R5
set y2 [expr {$y_m1 + 12.9}]
res s1_r2 290.0 [expr {$y2 + 4.28}] 4.0 0.28
r m1 289.7 [expr {$y_m1 + 11.0}] 291.3 [expr {$y2 - 0.1}]
r m1 289.7 [expr {$y2 + 4.1}] 291.3 [expr {$y2 + 8.4}]
v 1 4 290.2 [expr {$y2 + 7.6}] 290.8 [expr {$y2 + 8.2}]
r m4 289.8 [expr {$y2 + 7.2}] 615.0 [expr {$y2 + 9.6}]

# FOLLOWER COLLECTOR DIVIDER
# The followers' Metal3 plate is fc. R5 hangs from the vcc line down to it, and R6 stands up from it to the
# ring's top side, as R4 does.
set y5 [res s1_r5 613.5 [expr {$y2 + 4.28}] 11.0 0.28]
r m1 613.2 [expr {$y2 + 4.1}] 614.8 [expr {$y2 + 9.3}]
v 1 4 613.7 [expr {$y2 + 8.0}] 614.3 [expr {$y2 + 8.6}]
r m1 613.2 11.5 614.8 [expr {$y5 + 0.18}]
v 1 3 613.7 11.7 614.3 12.3
set yb6 16.0
place s1_r6 619.0 [expr {$yb6 + 0.28}]
r m1 618.7 11.5 619.8 [expr {$yb6 + 0.3}]
v 1 3 618.95 11.7 619.55 12.3
r m1 618.7 [expr {$yb6 + 32.0 + 0.26}] 619.8 75.8

# GUARD RING
set rx1 -24.0
set ry1 -83.0
place s1_ringh $rx1 $ry1
place s1_ringh $rx1 [expr {$ry1 + 155.8 + 1.2 + 1.2}]
place s1_ringv $rx1 [expr {$ry1 + 1.2 + 0.6}]
place s1_ringv [expr {$rx1 + 712.0 - 1.2}] [expr {$ry1 + 1.2 + 0.6}]
r m1 $rx1 $ry1 [expr {$rx1 + 1.2}] [expr {$ry1 + 158.2 + 1.2}]
r m1 [expr {$rx1 + 710.8}] $ry1 [expr {$rx1 + 712.0}] [expr {$ry1 + 158.2 + 1.2}]
r m1 $rx1 $ry1 [expr {$rx1 + 712.0}] [expr {$ry1 + 1.2}]
r m1 $rx1 [expr {$ry1 + 158.2}] [expr {$rx1 + 712.0}] [expr {$ry1 + 159.4}]
r m1 $rx1 [lindex $gnd_b 0] -18.0 [lindex $gnd_b 1]
r m1 $rx1 [lindex $gnd_a 0] -18.0 [lindex $gnd_a 1]
v 1 3 -20.0 -33.0 -18.6 -30.5

# PORTS
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin in m3 14.5 -6.2 16.0 -5.2
pin out m4 206.5 26.0 210.0 29.0
pin iref1 m3 570.0 -12.8 572.0 -11.8
pin rep1 m3 46.0 5.8 48.0 6.8
pin vcc m4 600.0 [expr {$y2 + 7.5}] 603.0 [expr {$y2 + 9.3}]
pin gnd m3 -17.5 -33.0 -16.0 -30.5

# OUTPUT
select top cell
gds write build/layout/$cell.gds
quit -noprompt
