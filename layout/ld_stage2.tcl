# DEVICES
set dev build/layout/ld_stage2_devices
set cells {
  npn10:npn13G2:Nx=10 npn1:npn13G2:Nx=1 mhv:nmosHV:w=300u,l=0.45u,ng=30
  rbal:rppd:w=4u,l=0.93u,b=0 rref:rppd:w=1u,l=2.75u,b=0 rb:rppd:w=1u,l=84u,b=0 rb0:rppd:w=10u,l=8u,b=0
  r2:rppd:w=1u,l=4u,b=0 r5:rppd:w=1u,l=5.55u,b=0 r6:rppd:w=0.5u,l=21.2u,b=0 r7:rppd:w=0.5u,l=53.6u,b=0
  c1:cmim:w=50u,l=50u c2:cmim:w=7u,l=7u
}
set spec {}
foreach c $cells { lappend spec ld_stage2_$c }
exec klayout -b -r layout/pcells.py -rd out=$dev -rd cells=[join $spec " "] >@stdout 2>@stderr
gds readonly true
foreach c $cells { gds read $dev/ld_stage2_[lindex [split $c :] 0].gds }
load ld_stage2 -silent

proc r {layer x1 y1 x2 y2} {
  box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
  paint $layer
}
proc place {cell x y {orient 0}} {
  box values 0 0 0 0
  getcell ld_stage2_$cell $orient child 0 0 parent [format %.3f $x] [format %.3f $y]
}
# Metals lo..hi over the box, with cut arrays between them
proc stack {x1 y1 x2 y2 lo hi} {
  for {set m $lo} {$m <= $hi} {incr m} { r metal$m $x1 $y1 $x2 $y2 }
  for {set m $lo} {$m < $hi} {incr m} {
    set in [expr {$m == 5 ? 0.35 : 0.1}]
    r via$m [expr {$x1 + $in}] [expr {$y1 + $in}] [expr {$x2 - $in}] [expr {$y2 - $in}]
  }
}
proc tap {x1 y1 x2 y2} {
  r psd $x1 $y1 $x2 $y2
  r psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}
proc pin {name layer x1 y1 x2 y2} {
  box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
  label $name c $layer
  port make
}

# ROW
# Slots 0 and 61 are dummies. The reference (D) and replica (R) slots sit in mirrored pairs about the row's centre,
# and the middle pair holds one of each.
set P 7.6
set dslots {6 18 30 43 55}
set rslots {12 24 31 37 49}
set nslot 62
set xr [expr {$nslot * $P}]
# The first unit of each kind gets its emitter net's schematic name, since the units are alike and LVS alone
# cannot tell them apart. The benches probe these nets for Vce.
set named [dict create]
proc name_emitter {kind x} {
  global named
  if {[dict exists $named $kind]} return
  dict set named $kind 1
  box values [expr {$x - 0.3}] -7.6 [expr {$x + 0.3}] -7.0
  label [dict get {a e[0] d eref[0] r erep[0]} $kind] c metal2
}

for {set i 0} {$i < $nslot} {incr i} {
  set x [expr {$i * $P}]
  if {$i == 0 || $i == $nslot - 1} {
    place npn10 $x 0 270
    r metal1 [expr {$x - 1.46}] -15 [expr {$x - 1.02}] 0
    r metal1 [expr {$x + 1.02}] -15 [expr {$x + 1.26}] 0
    r metal2 [expr {$x - 0.77}] -15 [expr {$x + 0.785}] 0
    continue
  }
  if {$i in $dslots} {
    set kind d
  } elseif {$i in $rslots} {
    set kind r
  } else {
    set kind a
  }
  if {$kind eq "a"} {
    place npn10 $x 0 270
    place rbal [expr {$x - 2}] -11.46
    r metal1 [expr {$x - 1.46}] 17.3 [expr {$x - 1.02}] 24.5
    r metal1 [expr {$x - 2.5}] 18.0 [expr {$x + 0.5}] 24.5
    set ybase -5.1
    r metal1 [expr {$x - 1.98}] -15 [expr {$x + 1.98}] -11.7
  } else {
    place npn1 $x 0 270
    place rref [expr {$x - 0.5}] -13.28
    set yc [expr {$kind eq "d" ? 21.4 : 22.8}]
    r metal1 [expr {$x - 1.46}] 0.6 [expr {$x - 1.01}] [expr {$yc + 0.5}]
    stack [expr {$x - 1.75}] [expr {$yc - 0.5}] [expr {$x - 0.95}] [expr {$yc + 0.5}] 1 2
    r via2 [expr {$x - 1.6}] [expr {$yc - 0.25}] [expr {$x - 1.1}] [expr {$yc + 0.25}]
    set ybase [expr {$kind eq "d" ? -8.15 : -12.65}]
    r metal1 [expr {$x - 0.48}] -15 [expr {$x + 0.48}] -13.5
  }
  # base down to its rail, emitter down to its ballast
  r metal1 [expr {$x + 1.02}] [expr {$ybase - 0.4}] [expr {$x + 1.26}] -0.8
  r metal1 [expr {$x + 1.02}] [expr {$ybase - 0.4}] [expr {$x + 1.9}] -3.6
  if {$kind eq "d"} {
    stack [expr {$x + 1.1}] [expr {$ybase - 0.4}] [expr {$x + 1.9}] [expr {$ybase + 0.4}] 1 5
  } else {
    stack [expr {$x + 1.1}] [expr {$ybase - 0.4}] [expr {$x + 1.9}] [expr {$ybase + 0.4}] 1 3
  }
  r metal2 [expr {$x - 0.77}] -10.3 [expr {$x + 0.785}] -0.8
  r metal1 [expr {$x - 0.77}] -10.4 [expr {$x + 0.785}] -9.3
  r via1 [expr {$x - 0.6}] -10.2 [expr {$x + 0.6}] -9.5
  name_emitter $kind $x
}

# RAILS
# in and brep under the row and m, rep2 over it, on Metal3 across the unit verticals
# bref alone on Metal5 and no longer than it must be, since its wiring loads the mirror loop
r metal3 -58 -6.0 $xr -4.2
r metal5 -17.2 -8.3 420 -8.0
r metal3 -75.7 -12.8 375 -12.5
r metal3 -12.2 21.0 $xr 21.8
r metal3 0 22.4 $xr 23.2
# gnd rail up to TopMetal1, collector rail x up to Metal3
stack -80 -22 474 -15 1 6
r metal1 -80 -26.0 480 -22
stack 474 -22 480 -15 1 5
stack -3 24 467 31 1 3

# CASCODE
# Sources run down into x, drains up to the drain bar, gates through a poly bar above it.
set yc 33.0
for {set k 0} {$k < 10} {incr k} {
  set x0 [expr {231.8 + ($k - 4.5) * 46 - 12.6}]
  place mhv $x0 $yc
  for {set s 0} {$s <= 30} {incr s} {
    set xs [expr {$x0 + 0.07 + 0.83 * $s}]
    if {$s % 2 == 0} {
      r metal1 $xs 30.8 [expr {$xs + 0.16}] [expr {$yc + 0.1}]
    } else {
      r metal1 $xs [expr {$yc + 9.9}] [expr {$xs + 0.16}] [expr {$yc + 11}]
    }
  }
  for {set f 0} {$f < 30} {incr f} {
    set xp [expr {$x0 + 0.34 + 0.83 * $f}]
    r poly $xp [expr {$yc + 10.1}] [expr {$xp + 0.45}] [expr {$yc + 13.7}]
  }
  r poly [expr {$x0 + 0.34}] [expr {$yc + 13.0}] [expr {$x0 + 24.86}] [expr {$yc + 13.7}]
  r pc [expr {$x0 + 0.5}] [expr {$yc + 13.2}] [expr {$x0 + 24.7}] [expr {$yc + 13.5}]
  stack [expr {$x0 + 0.07}] [expr {$yc + 10.6}] [expr {$x0 + 25.13}] [expr {$yc + 12.6}] 1 5
  r metal6 [expr {$x0 + 0.07}] [expr {$yc + 10.1}] [expr {$x0 + 25.13}] [expr {$yc + 13.1}]
  r via5 [expr {$x0 + 0.5}] [expr {$yc + 10.95}] [expr {$x0 + 24.7}] [expr {$yc + 12.25}]
  r via6 [expr {$x0 + 0.17}] [expr {$yc + 10.2}] [expr {$x0 + 25.03}] [expr {$yc + 13.0}]
}
# gate bar from R2 to C1, stacked up to TopMetal1 so that every finger sees C1 through a few ohms
r metal1 -20 [expr {$yc + 13.0}] 474 [expr {$yc + 17.5}]
stack -5 [expr {$yc + 14.8}] 474 [expr {$yc + 17.5}] 1 6
r metal6 474 [expr {$yc + 14.8}] 479 [expr {$yc + 17.5}]
# out rail on TopMetal2, substrate ties above the gate bar
r metal7 12 [expr {$yc + 9.0}] 452 [expr {$yc + 17.0}]
tap 0 [expr {$yc + 18.5}] 456 [expr {$yc + 19.5}]
# C1 in four plates, since one MIM may not exceed 75 um a side
foreach {x y} {478 -22 530 -22 478 30 530 30} { place c1 $x $y }
r metal5 528 -22.6 530 80.6
r metal5 477.4 28 580.6 30
r metal6 527 -21.77 531 79.77
r metal6 478.23 27 579.77 31

# MIRROR
# QD2 under the eight followers
set xq -52
for {set n 0} {$n < 9} {incr n} {
  set y [expr {15 + 7.6 * $n}]
  place npn10 $xq $y
  r metal1 -58.5 [expr {$y - 1.26}] [expr {$xq - 0.9}] [expr {$y - 1.02}]
  if {$n == 0} {
    r metal1 -58.5 [expr {$y + 1.02}] [expr {$xq - 0.9}] [expr {$y + 1.46}]
    r metal2 [expr {$xq + 17.5}] [expr {$y - 0.785}] -10.5 [expr {$y + 0.77}]
  } else {
    r metal1 [expr {$xq + 17.5}] [expr {$y + 1.02}] -28 [expr {$y + 1.46}]
    r metal2 -62.5 [expr {$y - 0.785}] [expr {$xq - 0.9}] [expr {$y + 0.77}]
  }
}
r metal1 -58.5 12 -57.5 76
r metal1 -29 21.3 -28 77.5
r metal2 -62.5 5.5 -61 80.3
r metal2 -76 79.3 -7 80.3
# QD2 emitter up to m
r metal2 -12 14.2 -10.5 21.9
r via2 -11.9 21.1 -10.6 21.7
# RB1 by the row, RB2 and R7 on the left, vb at the top
place rb -8 -7.9
place rb -75.5 -12.5
place r7 -73 23.8
foreach {xa xb ya} {-7.98 -7.02 76.3 -75.48 -74.52 71.7 -73.1 -72.4 77.6} {
  r metal1 $xa $ya $xb 80.3
  r via1 [expr {$xa + 0.1}] 79.4 [expr {$xb - 0.1}] 80.2
}
stack -8 -8.55 -7 -7.75 1 5
stack -75.5 -13.05 -74.5 -12.25 1 3
r metal1 -73.1 -15 -72.4 23.6
# C2 between vb and bref
place c2 -19 -3
r metal5 -17 -8.55 -15 -3.5
r metal6 -16 3.0 -12.5 8.8
stack -16 5.3 -12.5 8.8 2 6
# RB0 from vb down to in
place rb0 -58 -3.0
r metal1 -58 5.13 -55 6.5
r metal2 -61 5.5 -12.5 6.5
r via1 -57.9 5.6 -55.1 6.4
r metal1 -57.98 -5.9 -48.02 -3.13
stack -57.98 -5.9 -48.02 -4.3 1 3
# R6 fc to gnd, R5 vcc to fc, R2 vcc to g
place r6 -25 0
r metal1 -28 21.33 -24.52 21.63
r metal1 -25 -15 -24.5 -0.13
place r5 -24 72
r metal1 -28.9 71.57 -23.02 71.87
place r2 -20 73.5
r metal1 -19.98 46.0 -19.02 73.37
r metal1 -24.2 77.68 -18.8 79.0

# GUARD RING
tap -84 -27 585 -25.5
tap -84 82.5 585 84
tap -84 -27 -82.5 84
tap 583.5 -27 585 84

# PORTS
pin in metal3 -20 -6.0 -15 -4.2
pin out metal7 200 42.5 210 49.5
pin iref2 metal1 -58.5 40 -57.5 44
pin rep2 metal3 2 22.4 6 23.2
pin vcc metal1 -24 78.2 -19 79.0
pin gnd metal6 100 -21 110 -16

gds write build/layout/ld_stage2.gds
quit -noprompt
