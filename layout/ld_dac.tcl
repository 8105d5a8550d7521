# DEVICES
# pu is the PMOS unit of the legs and the diode (20 uA), nu the NMOS unit of the diode and the sinks (10 uA).
set dev build/layout/ld_dac_devices
set cells {
  pu:pmosHV:w=200u,l=1.5u,ng=10 nu:nmosHV:w=20u,l=4u,ng=1
  ppass:pmosHV:w=200u,l=0.45u,ng=20 ppu:pmosHV:w=4u,l=0.45u,ng=1
  pc1:pmosHV:w=2u,l=0.45u,ng=1 pc2:pmosHV:w=20u,l=0.45u,ng=2
  nc1:nmosHV:w=1u,l=0.45u,ng=1 nc2:nmosHV:w=10u,l=0.45u,ng=1
  cc:cmim:w=70.7u,l=70.7u
}
set spec {}
foreach c $cells { lappend spec ld_dac_$c }
exec klayout -b -r layout/pcells.py -rd out=$dev -rd cells=[join $spec " "] >@stdout 2>@stderr
gds readonly true
foreach c $cells { gds read $dev/ld_dac_[lindex [split $c :] 0].gds }
load ld_dac -silent

proc r {layer x1 y1 x2 y2} {
  box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
  paint $layer
}
proc place {cell x y} {
  box values 0 0 0 0
  getcell ld_dac_$cell child 0 0 parent [format %.3f $x] [format %.3f $y]
}
# Metals lo..hi over the box, with cut arrays between them
proc stack {x1 y1 x2 y2 lo hi} {
  for {set m $lo} {$m <= $hi} {incr m} { r metal$m $x1 $y1 $x2 $y2 }
  for {set m $lo} {$m < $hi} {incr m} {
    set in [expr {$m == 5 ? 0.35 : 0.1}]
    r via$m [expr {$x1 + $in}] [expr {$y1 + $in}] [expr {$x2 - $in}] [expr {$y2 - $in}]
  }
}
proc ptap {x1 y1 x2 y2} {
  r psd $x1 $y1 $x2 $y2
  r psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}
proc ntap {x1 y1 x2 y2} {
  r nsd $x1 $y1 $x2 $y2
  r nsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}
proc pin {name layer x1 y1 x2 y2} {
  box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
  label $name c $layer
  port make
}
proc net {name layer x1 y1 x2 y2} {
  box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
  label $name c $layer
}
# Metal2 from a Metal1 pad at y1 to a Metal3 rail at y2, with a via at each end
proc drop {x y1 y2} {
  r metal2 [expr {$x - 0.4}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.4}] [expr {max($y1, $y2) + 0.25}]
  r via1 [expr {$x - 0.3}] [expr {$y1 - 0.25}] [expr {$x + 0.3}] [expr {$y1 + 0.25}]
  r via2 [expr {$x - 0.3}] [expr {$y2 - 0.25}] [expr {$x + 0.3}] [expr {$y2 + 0.25}]
}
# A box between two y values given in either order
proc ry {layer x1 x2 ya yb} { r $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}] }

# RAILS
# Metal3 y centres, 1 um wide. The PMOS rails run between the array's two rows, the switch rails beside the lower
# row, and the NMOS rails over the NMOS row. The NMOS rails stand wider apart, with the diode's gate between pbias and
# the sinks, since pbias steps at each mode change.
set y_iref1 -6.5
set y_iref2 -8.1
set y_pbias -9.7
set y_psw -11.3
set y_mode -12.9
set y_mode_b -14.5
set y_cpl_b -16.1
set y_cpl -17.7
set y_idet -44.0
set y_ith -46.4
set y_iref -48.8
set y_np -51.2
proc rail {y x1 x2} { r metal3 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}] }

# PMOS ARRAY
# Two rows of 32 units at 20.3 um, so that the units' wells and thick oxide merge, with the rails between them. The
# end slots of each row are dummies. R is the diode MPREF (15 units), 1a..1e the iref1 legs MP1A..E (4 each), 2a..2e
# the iref2 legs MP2A..E (5 each). Slot s of the upper row and slot 31 - s of the lower hold the same device, so each
# such pair is centred on the array. The six units left over by the odd counts stand in the middle three pairs, and
# MP2A and MP2B share one of them, so the fixed iref2 legs stay centred too.
set P 20.3
set prowa {D R R 1a 1b 1c 1d 1e 2a 2b 2c 2d 2e R R 2a 2c R R 1a 1b 1c 1d 1e 2a 2b 2c 2d 2e R R D}
set prowb {D R R 2e 2d 2c 2b 2a 1e 1d 1c 1b 1a R R 2d 2b 2e R 2e 2d 2c 2b 2a 1e 1d 1c 1b 1a R R D}
set xpend [expr {max([llength $prowa], [llength $prowb]) * $P}]
set yb -37.5
set pgate [dict create R pbias 1a pbias 1b pbias 2a pbias 2b pbias 1c psw 1d psw 1e psw 2c psw 2d psw 2e psw]
set pdrain [dict create R pbias 1a iref1 1b iref1 1c iref1 1d iref1 1e iref1 \
  2a iref2 2b iref2 2c iref2 2d iref2 2e iref2]

# Each unit: sources out to its row's vcc rail, drains in to a Metal1 bar, gates through a poly bar beyond it. ys is
# the activ's edge on the source side, yd the edge on the bar side, u the way from the bars to the sources. xd and xg
# place the unit's drops, apart in the two rows so that the drops pass each other between the rows.
proc punit {x kind dummy ys yd u xd xg} {
  global y_iref1 y_iref2 y_pbias y_psw pgate pdrain
  set s [expr {-$u}]
  for {set k 0} {$k <= 10} {incr k} {
    set xs [expr {$x + 0.07 + 1.88 * $k}]
    if {$k % 2 == 0 || $dummy ne ""} {
      ry metal1 $xs [expr {$xs + 0.16}] [expr {$ys - 0.1 * $u}] [expr {$ys + 0.5 * $u}]
    } else {
      ry metal1 $xs [expr {$xs + 0.16}] [expr {$yd - 0.1 * $s}] [expr {$yd + 0.5 * $s}]
    }
  }
  for {set f 0} {$f < 10} {incr f} {
    set xp [expr {$x + 0.34 + 1.88 * $f}]
    ry poly $xp [expr {$xp + 1.5}] $yd [expr {$yd + 2.95 * $s}]
  }
  ry poly [expr {$x + 0.34}] [expr {$x + 18.76}] [expr {$yd + 2.25 * $s}] [expr {$yd + 2.95 * $s}]
  ry pc [expr {$x + 0.5}] [expr {$x + 18.6}] [expr {$yd + 2.4 * $s}] [expr {$yd + 2.8 * $s}]
  ry metal1 [expr {$x + 0.3}] [expr {$x + 18.8}] [expr {$yd + 2.15 * $s}] [expr {$yd + 3.05 * $s}]
  if {$dummy ne ""} {
    # gate tied to vcc beside the outer source, from the row's rail to its strap
    set xt [expr {$dummy eq "left" ? $x - 0.9 : $x + 19.4}]
    ry metal1 $xt [expr {$xt + 0.4}] [expr {$yd + 4.75 * $s}] [expr {$ys + 0.5 * $u}]
    ry metal1 [expr {min($xt, $x + 0.3)}] [expr {max($xt + 0.4, $x + 18.8)}] [expr {$yd + 2.15 * $s}] \
      [expr {$yd + 3.05 * $s}]
    return
  }
  ry metal1 [expr {$x + 0.07}] [expr {$x + 19.03}] [expr {$yd + 0.25 * $s}] [expr {$yd + 1.25 * $s}]
  drop [expr {$x + $xd}] [expr {$yd + 0.75 * $s}] [set y_[dict get $pdrain $kind]]
  drop [expr {$x + $xg}] [expr {$yd + 2.6 * $s}] [set y_[dict get $pgate $kind]]
}
foreach row [list $prowa $prowb] y0 [list 0.0 $yb] ys [list 20.0 $yb] yd [list 0.0 [expr {$yb + 20.0}]] u {1 -1} \
    xd {4.9 7.3} xg {14.1 11.7} {
  set n [llength $row]
  for {set i 0} {$i < $n} {incr i} {
    set x [expr {$i * $P}]
    set dummy [expr {$i == 0 ? "left" : ($i == $n - 1 ? "right" : "")}]
    place pu $x $y0
    punit $x [lindex $row $i] $dummy $ys $yd $u $xd $xg
  }
}

# SWITCHES
# MPPASS, MPPU, MPC1 and MPC2 carry on the array's upper row, in its well, with their sources up into the vcc rail,
# except MPPASS, whose sources meet on a bar of their own that drops to pbias.
set xs0 [expr {$xpend + 2.0}]
set xpass [expr {$xs0 + 2.0}]
place ppass $xpass 8
for {set s 0} {$s <= 20} {incr s} {
  set xs [expr {$xpass + 0.07 + 0.83 * $s}]
  if {$s % 2 == 0} {
    r metal1 $xs 17.9 [expr {$xs + 0.16}] 18.5
  } else {
    r metal1 $xs 7.5 [expr {$xs + 0.16}] 8.1
  }
}
for {set f 0} {$f < 20} {incr f} {
  set xp [expr {$xpass + 0.34 + 0.83 * $f}]
  r poly $xp 5.05 [expr {$xp + 0.45}] 8
}
r poly [expr {$xpass + 0.34}] 5.05 [expr {$xpass + 16.56}] 5.75
r pc [expr {$xpass + 0.5}] 5.2 [expr {$xpass + 16.4}] 5.6
r metal1 [expr {$xpass + 0.3}] 4.95 [expr {$xpass + 16.6}] 5.85
r metal1 [expr {$xpass - 2.0}] 18.25 [expr {$xpass + 16.83}] 19.25
r metal1 [expr {$xpass + 0.07}] 6.75 [expr {$xpass + 16.83}] 7.75
drop [expr {$xpass - 1.4}] 18.75 $y_pbias
drop [expr {$xpass + 3.3}] 7.25 $y_psw
drop [expr {$xpass + 12.3}] 5.4 $y_mode_b

# A small device with its activ top at y 20: sources up to vcc, the drain strip down to a pad, the gates down to a
# poly pad on the left. The pads drop to the rails named.
proc pfet {cell x h ng dnet gnet} {
  global y_$dnet y_$gnet
  set y0 [expr {20.0 - $h}]
  place $cell $x $y0
  for {set s 0} {$s <= $ng} {incr s} {
    set xs [expr {$x + 0.07 + 0.83 * $s}]
    if {$s % 2 == 0} {
      r metal1 $xs 19.9 [expr {$xs + 0.16}] 20.5
    } else {
      r metal1 $xs [expr {$y0 - 0.5}] [expr {$xs + 0.16}] [expr {$y0 + 0.1}]
      r metal1 [expr {$xs - 0.3}] [expr {$y0 - 1.25}] [expr {$xs + 0.46}] [expr {$y0 - 0.25}]
      set xd [expr {$xs + 0.08}]
    }
  }
  for {set f 0} {$f < $ng} {incr f} {
    set xp [expr {$x + 0.34 + 0.83 * $f}]
    r poly $xp [expr {$y0 - 2.95}] [expr {$xp + 0.45}] $y0
  }
  set xg [expr {$x + 0.34 + 0.83 * ($ng - 1) + 0.45}]
  r poly [expr {$x - 1.8}] [expr {$y0 - 2.95}] $xg [expr {$y0 - 2.25}]
  r pc [expr {$x - 1.65}] [expr {$y0 - 2.8}] [expr {$x - 0.55}] [expr {$y0 - 2.4}]
  r metal1 [expr {$x - 1.75}] [expr {$y0 - 3.05}] [expr {$x - 0.45}] [expr {$y0 - 2.15}]
  drop $xd [expr {$y0 - 0.75}] [set y_$dnet]
  drop [expr {$x - 1.1}] [expr {$y0 - 2.6}] [set y_$gnet]
}
set xpu [expr {$xpass + 16.9 + 4.0}]
pfet ppu $xpu 4 1 psw mode
set xc1 [expr {$xpu + 5.0}]
pfet pc1 $xc1 2 1 cpl_b mode_b
set xc2 [expr {$xc1 + 5.0}]
pfet pc2 $xc2 10 2 cpl cpl_b
set xsend [expr {$xc2 + 4.0}]

# VCC RAILS AND WELL
# Sources and well taps meet on a Metal1 rail outside each row. The units are 20 um tall, so a second tap runs along
# each row's gate bars, fed through the dummies' gate straps, to keep every point of the legs within 20 um of a tie.
# Metal2 beside each end of the array joins the two rows' rails.
r metal1 -3.0 20.25 $xsend 24.5
ntap -1.0 21.8 [expr {$xsend - 1.0}] 23.0
r metal1 -3.0 [expr {$yb - 4.5}] [expr {$xpend + 1.8}] [expr {$yb - 0.25}]
ntap -1.0 [expr {$yb - 3.0}] [expr {$xpend - 1.0}] [expr {$yb - 1.8}]
foreach y0 [list -4.75 [expr {$yb + 23.35}]] {
  r metal1 -0.9 $y0 [expr {$xpend - 0.5}] [expr {$y0 + 1.4}]
  ntap -0.5 [expr {$y0 + 0.15}] [expr {$xpend - 1.0}] [expr {$y0 + 1.25}]
}
foreach xl [list -3.0 $xpend] {
  r metal2 $xl [expr {$yb - 4.5}] [expr {$xl + 1.8}] 24.5
  r via1 [expr {$xl + 0.1}] 20.6 [expr {$xl + 1.7}] 24.1
  r via1 [expr {$xl + 0.1}] [expr {$yb - 4.1}] [expr {$xl + 1.7}] [expr {$yb - 0.6}]
}
r nwell -1.62 -5.2 $xsend 23.6
r nwell -1.62 [expr {$yb - 3.6}] [expr {$xpend + 0.5}] -5.2

# NMOS ROW
# 44 units at 5.2 um, slots 0 and 43 dummies. N is the diode MNREF (5), T the sink MNTH (2), E MNDET (5), P MNP (30).
# Slots 1 to 20 mirror slots 42 to 23, and the odd units of MNREF and MNDET take the middle pair. The left strip of
# each unit is its source, the right its drain, the same way round in every slot.
set Q 5.2
set nrow {
  X P P P P E N P P P P T P P P E N P P P P
  N E
  P P P P N E P P P T P P P P N E P P P P X
}
set nslots [llength $nrow]
set xn0 210.0
set yn -75.5
set ndrain [dict create N iref T ith E idet P np]
for {set i 0} {$i < $nslots} {incr i} {
  set x [expr {$xn0 + $i * $Q}]
  set kind [lindex $nrow $i]
  place nu $x $yn
  r metal1 [expr {$x + 0.07}] [expr {$yn - 0.5}] [expr {$x + 0.23}] [expr {$yn + 0.1}]
  r poly [expr {$x + 0.34}] [expr {$yn + 20}] [expr {$x + 4.34}] [expr {$yn + 22.25}]
  if {$kind eq "X"} {
    # drain down to gnd, gate through its own poly pad and a strap beside it
    r metal1 [expr {$x + 4.45}] [expr {$yn - 0.5}] [expr {$x + 4.61}] [expr {$yn + 0.1}]
    set xt [expr {$i == 0 ? $x - 0.9 : $x + 5.0}]
    r poly [expr {$x + 0.34}] [expr {$yn + 22.25}] [expr {$x + 4.34}] [expr {$yn + 22.95}]
    r pc [expr {$x + 0.5}] [expr {$yn + 22.4}] [expr {$x + 4.2}] [expr {$yn + 22.8}]
    r metal1 [expr {min($xt, $x + 0.3)}] [expr {$yn + 22.2}] [expr {max($xt + 0.4, $x + 4.4)}] [expr {$yn + 23.0}]
    r metal1 $xt [expr {$yn - 0.5}] [expr {$xt + 0.4}] [expr {$yn + 23.0}]
    continue
  }
  r metal1 [expr {$x + 4.45}] [expr {$yn + 19.9}] [expr {$x + 4.61}] [expr {$yn + 20.5}]
  r metal1 [expr {$x + 3.9}] [expr {$yn + 20.25}] [expr {$x + 4.61}] [expr {$yn + 21.25}]
  drop [expr {$x + 4.25}] [expr {$yn + 20.75}] [set y_[dict get $ndrain $kind]]
  if {$kind eq "N"} {
    # the diode's own drain strap lands on the gate bar too
    r via1 [expr {$x + 3.95}] [expr {$yn + 22.35}] [expr {$x + 4.55}] [expr {$yn + 22.85}]
  }
}
set xg1 [expr {$xn0 + $Q + 0.34}]
set xg2 [expr {$xn0 + ($nslots - 2) * $Q + 4.34}]
r poly $xg1 [expr {$yn + 22.25}] $xg2 [expr {$yn + 22.95}]
r pc [expr {$xg1 + 0.16}] [expr {$yn + 22.4}] [expr {$xg2 - 0.16}] [expr {$yn + 22.8}]
r metal1 [expr {$xg1 - 0.04}] [expr {$yn + 22.2}] [expr {$xg2 + 0.06}] [expr {$yn + 23.0}]
set xnend [expr {$xn0 + $nslots * $Q}]

# INVERTER NMOS
# MNC1 and MNC2 stand beside the array's lower row on a ground rail of their own, drains and gates up to the switch
# rails.
set yn2 -34.0
proc nfet {cell x h dnet gnet} {
  global yn2 y_$dnet y_$gnet
  set yn $yn2
  place $cell $x $yn
  r metal1 [expr {$x + 0.07}] [expr {$yn - 0.5}] [expr {$x + 0.23}] [expr {$yn + 0.1}]
  r metal1 [expr {$x + 0.9}] [expr {$yn + $h - 0.1}] [expr {$x + 1.06}] [expr {$yn + $h + 0.5}]
  r metal1 [expr {$x + 0.6}] [expr {$yn + $h + 0.25}] [expr {$x + 1.36}] [expr {$yn + $h + 1.25}]
  r poly [expr {$x + 0.34}] [expr {$yn + $h}] [expr {$x + 0.79}] [expr {$yn + $h + 2.95}]
  r poly [expr {$x - 1.8}] [expr {$yn + $h + 2.25}] [expr {$x + 0.79}] [expr {$yn + $h + 2.95}]
  r pc [expr {$x - 1.65}] [expr {$yn + $h + 2.4}] [expr {$x - 0.55}] [expr {$yn + $h + 2.8}]
  r metal1 [expr {$x - 1.75}] [expr {$yn + $h + 2.15}] [expr {$x - 0.45}] [expr {$yn + $h + 3.05}]
  drop [expr {$x + 0.98}] [expr {$yn + $h + 0.75}] [set y_$dnet]
  drop [expr {$x - 1.1}] [expr {$yn + $h + 2.6}] [set y_$gnet]
}
set xn1 [expr {$xsend + 4.0}]
nfet nc1 $xn1 1 cpl_b mode_b
set xn2 [expr {$xn1 + 5.0}]
nfet nc2 $xn2 10 cpl cpl_b
set xnsend [expr {$xn2 + 3.0}]

# GROUND RAILS
# Under the NMOS row, and under the inverter's NMOS, joined by a Metal1 strap up the right side
r metal1 [expr {$xn0 - 3.0}] [expr {$yn - 4.5}] $xnsend [expr {$yn - 0.25}]
ptap [expr {$xn0 - 1.0}] [expr {$yn - 3.6}] [expr {$xnsend - 4.0}] [expr {$yn - 2.4}]
r metal1 [expr {$xn1 - 3.0}] [expr {$yn2 - 4.5}] $xnsend [expr {$yn2 - 0.25}]
ptap [expr {$xn1 - 2.5}] [expr {$yn2 - 3.6}] [expr {$xnsend - 4.0}] [expr {$yn2 - 2.4}]
r metal1 [expr {$xnsend - 3.0}] [expr {$yn - 4.5}] $xnsend [expr {$yn2 - 0.25}]

# RAIL RUNS
rail $y_iref1 0 $xpend
rail $y_iref2 0 $xpend
rail $y_pbias 0 [expr {$xs0 + 1.0}]
rail $y_psw 0 [expr {$xsend + 24.0}]
foreach n {mode mode_b cpl_b cpl} { rail [set y_$n] $xs0 [expr {$xnsend + 2.0}] }
rail $y_cpl [expr {$xnsend + 2.0}] [expr {$xsend + 30.0}]
foreach n {np idet ith iref} { rail [set y_$n] [expr {$xn0 - 6.0}] [expr {$xnend + 4.0}] }
# NMOS pbias up to the array's on Metal4, over the lower row, beside the NMOS row at each end
foreach xl [list [expr {$xn0 - 5.0}] [expr {$xnend + 1.5}]] {
  r metal4 $xl [expr {$y_np - 0.5}] [expr {$xl + 2.0}] [expr {$y_pbias + 0.5}]
  r via3 [expr {$xl + 0.2}] [expr {$y_np - 0.3}] [expr {$xl + 1.8}] [expr {$y_np + 0.3}]
  r via3 [expr {$xl + 0.2}] [expr {$y_pbias - 0.3}] [expr {$xl + 1.8}] [expr {$y_pbias + 0.3}]
}

# COUPLING CAPACITOR
# CC's top plate (TopMetal1) is psw and its bottom plate (Metal5) cpl, each reached from its rail by a stack.
set xcc [expr {$xnsend + 40.0}]
set ycc -62.0
place cc $xcc $ycc
set xk [expr {$xsend + 18.0}]
r via3 [expr {$xk + 0.1}] [expr {$y_psw - 0.4}] [expr {$xk + 5.9}] [expr {$y_psw + 0.4}]
stack $xk [expr {$y_psw - 3.0}] [expr {$xk + 6.0}] [expr {$y_psw + 3.0}] 4 6
r metal6 $xk [expr {$y_psw - 3.0}] [expr {$xcc + 10.0}] [expr {$y_psw + 3.0}]
set xk2 [expr {$xsend + 24.0}]
r via3 [expr {$xk2 + 0.1}] [expr {$y_cpl - 0.4}] [expr {$xk2 + 5.9}] [expr {$y_cpl + 0.4}]
r metal4 $xk2 [expr {$y_cpl - 2.5}] [expr {$xk2 + 6.0}] [expr {$y_cpl + 0.5}]
r metal5 $xk2 [expr {$y_cpl - 2.5}] [expr {$xcc + 5.0}] [expr {$y_cpl + 0.5}]
r via4 [expr {$xk2 + 0.1}] [expr {$y_cpl - 2.4}] [expr {$xk2 + 5.9}] [expr {$y_cpl + 0.4}]

# PORTS
pin iref metal3 [expr {$xn0 - 6.0}] [expr {$y_iref - 0.5}] [expr {$xn0 - 2.0}] [expr {$y_iref + 0.5}]
pin iref1 metal3 0 [expr {$y_iref1 - 0.5}] 4 [expr {$y_iref1 + 0.5}]
pin iref2 metal3 0 [expr {$y_iref2 - 0.5}] 4 [expr {$y_iref2 + 0.5}]
pin ith metal3 [expr {$xn0 - 6.0}] [expr {$y_ith - 0.5}] [expr {$xn0 - 2.0}] [expr {$y_ith + 0.5}]
pin idet metal3 [expr {$xn0 - 6.0}] [expr {$y_idet - 0.5}] [expr {$xn0 - 2.0}] [expr {$y_idet + 0.5}]
pin mode_hv metal3 [expr {$xnsend - 2.0}] [expr {$y_mode - 0.5}] [expr {$xnsend + 2.0}] [expr {$y_mode + 0.5}]
pin mode_hv_b metal3 [expr {$xnsend - 2.0}] [expr {$y_mode_b - 0.5}] [expr {$xnsend + 2.0}] [expr {$y_mode_b + 0.5}]
pin vcc metal1 0 21.0 10 24.5
pin gnd metal1 [expr {$xn0 - 3.0}] [expr {$yn - 4.5}] [expr {$xn0 + 7.0}] [expr {$yn - 0.25}]
# inner nets the benches probe
net pbias metal3 20 [expr {$y_pbias - 0.5}] 24 [expr {$y_pbias + 0.5}]
net psw metal3 20 [expr {$y_psw - 0.5}] 24 [expr {$y_psw + 0.5}]
net cpl metal3 [expr {$xnsend - 2.0}] [expr {$y_cpl - 0.5}] [expr {$xnsend + 2.0}] [expr {$y_cpl + 0.5}]
net cpl_b metal3 [expr {$xnsend - 2.0}] [expr {$y_cpl_b - 0.5}] [expr {$xnsend + 2.0}] [expr {$y_cpl_b + 0.5}]

gds write build/layout/ld_dac.gds
quit -noprompt
