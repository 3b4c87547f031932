# drawing procedures shared by boota_booster_n.tcl and boota_booster_p.tcl: paint and vias in um, the
# kit's device generator placed by its centre with the bookkeeping of its fingers, stripes, pads and edge
# pins; each block script places its own devices and draws its own wiring

# helpers, in um
proc r5 {v} {expr {round($v * 200.0) / 200.0}}
proc rect {layer x1 y1 x2 y2} {
  box values [r5 [expr {min($x1, $x2)}]]um [r5 [expr {min($y1, $y2)}]]um \
    [r5 [expr {max($x1, $x2)}]]um [r5 [expr {max($y1, $y2)}]]um
  paint $layer
}
proc sq {layer x y h} {rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]}
proc via1 {x y {o h}} {
  set a [expr {$o eq "h" ? 0.16 : 0.13}]; set b [expr {$o eq "h" ? 0.13 : 0.16}]
  foreach m {metal1 metal2} {rect $m [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]}; sq via1 $x $y 0.13
}
proc via2 {x y} {sq metal2 $x $y 0.185; sq metal3 $x $y 0.185; sq via2 $x $y 0.14}
proc via3 {x y} {sq metal3 $x $y 0.2; sq metal4 $x $y 0.2; sq via3 $x $y 0.16}
proc stack {x y} {via1 $x $y; via2 $x $y}
proc hw1 {x1 x2 y} {rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]}
proc hw2 {x1 x2 y} {rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]}
proc hw3 {x1 x2 y} {rect metal3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]}
proc vw2 {x y1 y2} {rect metal2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2}
proc vw3 {x y1 y2} {rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}

# kit device centred at cx cy; one-sided gate contacts shorten its ring by d
proc dev {name kind w l nf cx cy args} {
  set p [expr {$l < 0.185 && $nf > 1 ? 0.48 : $l + 0.29}]
  set hw [expr {$nf * $p / 2.0 + 0.57}]
  set hh [expr {$w / 2.0 + ($kind eq "nfet" ? 0.785 : 0.83)}]
  set g [expr {$kind eq "nfet" ? 0.275 : 0.32}]
  set d [expr {$kind eq "nfet" ? 0.31 : 0.35}]
  set o [dict merge {topc 1 botc 1} $args]
  set yb [expr {$cy - $hh + ([dict get $o botc] ? 0 : $d)}]
  set yt [expr {$cy + $hh - ([dict get $o topc] ? 0 : $d)}]
  box values [r5 [expr {$cx - $hw}]]um [r5 $yb]um [r5 [expr {$cx - $hw}]]um [r5 $yb]um
  magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf $nf guard 1 {*}$args
  set ::D($name) [list $cx $cy $w $l $nf $p $hw $yb $yt $g]
}
proc sx {d k} {lassign $::D($d) cx cy w l nf p; expr {$cx + ($k - $nf / 2.0) * $p}}
proc fx {d j} {lassign $::D($d) cx cy w l nf p; expr {$cx + ($j - ($nf - 1) / 2.0) * $p}}
proc ey {d s} {lassign $::D($d) cx cy w; expr {$cy + $s * $w / 2.0}}
proc py {d s} {lassign $::D($d) cx cy w l nf p hw yb yt g; expr {$cy + $s * ($w / 2.0 + $g)}}
proc gx {d s} {lassign $::D($d) cx cy w l nf p hw; expr {$cx + $s * $hw}}
proc gy {d s} {lassign $::D($d) cx cy w l nf p hw yb yt; expr {$s > 0 ? $yt : $yb}}
proc ph {d} {lassign $::D($d) cx cy w l; expr {max(0.145, ($l - 0.04) / 2.0)}}

# diffusion stripes
proc ext {d k y} {set x [sx $d $k]; rect metal1 [expr {$x - 0.115}] [ey $d [expr {$y > [ey $d 0] ? 1 : -1}]] [expr {$x + 0.115}] $y}
proc vstrap {d k {y1 ""} {y2 ""}} {
  set x [sx $d $k]; set lo [expr {[ey $d -1] + 0.2}]; set hi [expr {[ey $d 1] - 0.2}]
  set a [expr {$y1 eq "" ? $lo - 0.16 : $y1}]; set b [expr {$y2 eq "" ? $hi + 0.16 : $y2}]
  set lo [expr {max($lo, $a + 0.16)}]; set hi [expr {min($hi, $b - 0.16)}]; set n [expr {max(1, round(($hi - $lo) / 1.0))}]
  if {$hi >= $lo} {for {set i 0} {$i <= $n} {incr i} {via1 $x [expr {$lo + $i * ($hi - $lo) / $n}] v}}
  rect metal2 [expr {$x - 0.13}] $a [expr {$x + 0.13}] $b
}
proc strap {d y ks x1 x2} {foreach k $ks {via1 [sx $d $k] $y v}; hw2 $x1 $x2 $y}
# gate pads
proc pad {d j s} {set x [fx $d $j]; set y [py $d $s]; rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] [expr {$y + $s * 0.18}]}
proc stub {d j s y} {set x [fx $d $j]; set h [ph $d]; rect metal1 [expr {$x - $h}] [py $d $s] [expr {$x + $h}] $y}
# poly bridge between two fingers
proc bridge {d a b s} {
  set xa [fx $d $a]; set xb [fx $d $b]; set e [ey $d $s]
  rect poly [expr {min($xa - 0.165, $xb - 0.075)}] [expr {$e + $s * 0.1}] [expr {max($xa + 0.165, $xb + 0.075)}] [expr {$e + $s * 0.485}]
}
# dummy finger tied to its outer stripe
proc dummy {d j s k} {
  set xk [sx $d $k]; set yp [py $d $s]
  rect metal1 [expr {$xk - 0.115}] [ey $d $s] [expr {$xk + 0.115}] [expr {$yp - $s * 0.115}]
  hw1 [expr {min($xk - 0.115, [fx $d $j])}] [expr {max($xk + 0.115, [fx $d $j])}] $yp
}
# source tied to its well ring
proc tie {d k s} {lassign $::D($d) cx cy; rect locali [sx $d $k] [expr {$cy - 0.5}] [gx $d $s] [expr {$cy + 0.5}]}

# edge pins on the 0.34 um grid
set G 0.34
proc grid {v} {expr {round($v / $::G) * $::G}}
proc pin {name x y edge} {
  set yg [grid $y]; set xe [expr {$edge eq "w" ? 0 : $::W}]
  vw3 $x [expr {min($y, $yg) - 0.15}] [expr {max($y, $yg) + 0.15}]; hw3 $x $xe $yg
  rect metal3 $xe [expr {$yg - 0.15}] [expr {$xe + ($edge eq "w" ? 0.6 : -0.6)}] [expr {$yg + 0.15}]
  label $name c metal3; port make
}

