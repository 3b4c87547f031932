# boota_amp layout: writes build/layout/boota_amp.gds
# x from the mirror axis, y from the bottom edge, um
drc off
snap internal
load boota_amp
set H 30.5
set TOP 88.8

# paint, wires, vias
proc g {v} {expr {round($v*200.0)/200.0}}
proc pt {lay x1 y1 x2 y2} {
    global H
    box [g [expr {min($x1,$x2)+$H}]]um [g [expr {min($y1,$y2)}]]um \
        [g [expr {max($x1,$x2)+$H}]]um [g [expr {max($y1,$y2)}]]um
    paint $lay
}
proc c {lay x y hw hh} {pt $lay [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]}
proc hw {lay y x1 x2 w} {pt $lay $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]}
proc vw {lay x y1 y2 w} {pt $lay [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2}
proc v1 {x y {o v}} {
    if {$o eq "v"} {c m1 $x $y 0.13 0.16} else {c m1 $x $y 0.16 0.13}
    c m2 $x $y 0.16 0.13
    c via1 $x $y 0.13 0.13
}
proc v2 {x y} {c m2 $x $y 0.185 0.14; c via2 $x $y 0.14 0.14; c m3 $x $y 0.165 0.165}
# port label on a 0.6 um square at the block edge
proc pin {name lay x y} {c $lay $x $y 0.3 0.3; label $name c $lay}

# tap strip, p or n
proc tap {k xa y1 xb y2} {
    set x1 [expr {min($xa,$xb)}]; set x2 [expr {max($xa,$xb)}]
    pt ${k}sd $x1 $y1 $x2 $y2
    if {$x2-$x1 >= $y2-$y1} {
        set m [expr {($y1+$y2)/2.0}]
        pt ${k}sc [expr {$x1+0.17}] [expr {$m-0.085}] [expr {$x2-0.17}] [expr {$m+0.085}]
        pt li [expr {$x1+0.09}] [expr {$m-0.085}] [expr {$x2-0.09}] [expr {$m+0.085}]
        pt mcon [expr {$x1+0.2}] [expr {$m-0.085}] [expr {$x2-0.2}] [expr {$m+0.085}]
        pt m1 [expr {$x1+0.14}] [expr {$m-0.145}] [expr {$x2-0.14}] [expr {$m+0.145}]
    } else {
        set m [expr {($x1+$x2)/2.0}]
        pt ${k}sc [expr {$m-0.085}] [expr {$y1+0.17}] [expr {$m+0.085}] [expr {$y2-0.17}]
        pt li [expr {$m-0.085}] [expr {$y1+0.09}] [expr {$m+0.085}] [expr {$y2-0.09}]
        pt mcon [expr {$m-0.085}] [expr {$y1+0.2}] [expr {$m+0.085}] [expr {$y2-0.2}]
        pt m1 [expr {$m-0.145}] [expr {$y1+0.14}] [expr {$m+0.145}] [expr {$y2-0.14}]
    }
}

# kit device centred on its diffusion; s 1 mirrored
proc dev {name type w l nf x y s} {
    global H D
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf guard 0
    select cell $name
    lassign [box values] a b cc d
    if {$s > 0} {sideways}
    set dx [g [expr {$x+$H-($a+$cc)/400.0}]]
    set dy [g [expr {$y-($b+$d)/400.0}]]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    set p [expr {$l == 0.15 ? 0.48 : $l+0.29}]
    set po [expr {$type eq "pfet" ? 0.32 : 0.275}]
    set ph [expr {$l == 0.15 ? 0.145 : ($l-0.04)/2.0}]
    set D($name) [list $x $y $w $p $nf [expr {-$s}] $po $ph]
}
proc dp {d k} {global D; lindex $D($d) [lsearch {x y w p nf m po ph} $k]}
proc sx {d i} {expr {[dp $d x]+[dp $d m]*($i-[dp $d nf]/2.0)*[dp $d p]}}
proc gx {d j} {expr {[dp $d x]+[dp $d m]*($j+0.5-[dp $d nf]/2.0)*[dp $d p]}}
proc edge {d t} {expr {[dp $d y]+$t*[dp $d w]/2.0}}
proc pad {d t} {expr {[edge $d $t]+$t*[dp $d po]}}
# stripe and gate pad vias (t 1 top, -1 bottom)
proc sv {d y is} {foreach i $is {v1 [sx $d $i] $y v}}
proc gv {d t js} {foreach j $js {v1 [gx $d $j] [pad $d $t] h}}
# gate pad strap
proc gs {d t j1 j2} {
    set y [pad $d $t]
    pt m1 [expr {[gx $d $j1]-[dp $d m]*[dp $d ph]}] [expr {$y-0.115}] \
        [expr {[gx $d $j2]+[dp $d m]*[dp $d ph]}] [expr {$y+0.115}]
}
# dummy tie
proc dt {d j i t} {
    set e [edge $d $t]; set y [pad $d $t]
    pt m1 [expr {[sx $d $i]-0.115}] [expr {$e-$t*0.1}] [expr {[sx $d $i]+0.115}] [expr {$y+$t*0.115}]
    pt m1 [sx $d $i] [expr {$y-0.115}] [gx $d $j] [expr {$y+0.115}]
}
proc odd {a b} {set r {}; for {set i $a} {$i <= $b} {incr i 2} {lappend r $i}; return $r}

# devices
set xc 21.1
set xf 13.4
dev tl nfet 10 1 12 0 7.025 -1
dev pr2 nfet 9.375 1 16 0 18.4625 -1
dev pr1 nfet 9.375 1 16 0 29.7125 -1
dev ps2 pfet 21.5 1 42 0 52.05 -1
dev ps1 pfet 21.5 1 42 0 75.75 -1
foreach s {-1 1} n {l r} {
    dev sn$n nfet 10 1 10 [expr {$s*$xc}] 7.025 $s
    dev nc$n nfet 10 0.5 10 [expr {$s*$xc}] 19.0 $s
    dev pc$n pfet 10 0.15 26 [expr {$s*$xc}] 31.5 $s
    dev d2$n nfet 9.375 1 1 [expr {$s*11.525}] 18.4625 $s
    dev d1$n nfet 9.375 1 1 [expr {$s*11.525}] 29.7125 $s
}

# rails and substrate taps
tap p -30.2 0.25 30.2 0.75
foreach s {-1 1} {
    tap p [expr {$s*29.7}] 0.25 [expr {$s*30.2}] 86.0
    tap p [expr {$s*12.585}] 0.25 [expr {$s*13.085}] 39.4
}
foreach y {0.5 88.05} w {1.0 1.5} {
    hw m1 $y -30.5 30.5 $w
    hw m2 $y -30.5 30.5 $w
    for {set x -30.0} {$x <= 30.0} {set x [expr {$x+1.0}]} {v1 $x $y}
}
pin vss m2 0 0.5
pin vdd m2 0 [expr {$TOP-0.75}]

# pmos sources: units of two fingers, a b a b, rows swapped
pt nwell -28.3 39.7 28.3 $TOP
tap n -28.035 40.0 28.035 40.5
tap n -28.035 63.7 28.035 64.2
tap n -28.035 87.4 28.035 87.9
foreach s {-1 1} {tap n [expr {$s*27.535}] 40.0 [expr {$s*28.035}] 87.9}
set units(ps1) {A B A B A B A B A B B A B A B A B A B A}
set units(ps2) {B A B A B A B A B A A B A B A B A B A B}
set tracks(ps2) {43.0 V 46.5 A 50.0 B 53.5 V 57.0 A 60.5 B}
set tracks(ps1) {66.5 A 70.0 B 73.5 V 77.0 A 80.5 B 84.0 V}
foreach d {ps1 ps2} {
    set st(A) {}; set st(B) {}
    foreach u $units($d) k [odd 0 39] {lappend st($u) [expr {$k+2}]}
    foreach {y n} $tracks($d) {
        if {$n eq "V"} {
            hw m2 $y -28.0 28.0 0.8
            sv $d $y [concat 0 42 [odd 1 41]]
            v1 -27.785 $y; v1 27.785 $y
        } else {
            hw m2 $y -27.3 27.3 0.8
            sv $d $y $st($n)
            v2 [expr {$n eq "A" ? -$xf : $xf}] $y
        }
    }
}
# gate bus over the middle well tap
gs ps2 1 1 40; gs ps1 -1 1 40
pt m2 -25.8 [expr {[pad ps2 1]-0.13}] 25.8 [expr {[pad ps1 -1]+0.13}]
set js {}; for {set j 1} {$j <= 40} {incr j} {lappend js $j}
gv ps2 1 $js; gv ps1 -1 $js
foreach {j i} {0 0 41 42} {dt ps2 $j $i 1; dt ps1 $j $i -1}
v2 0 63.9
vw m3 0 63.9 $TOP 0.6
pin vbp m3 0 [expr {$TOP-0.3}]

# halves: pmos cascode in its own well, nmos cascode, sinks
foreach s {-1 1} n {l r} {
    set x0 [expr {$s*$xc}]
    set e [expr {$s*$H}]
    set N [expr {$s < 0 ? "n" : "p"}]
    set d pc$n
    pt nwell [expr {$x0-7.485}] 24.6 [expr {$x0+7.485}] 38.3
    tap n [expr {$x0-7.185}] 24.9 [expr {$x0+7.185}] 25.4
    tap n [expr {$x0-7.185}] 37.5 [expr {$x0+7.185}] 38.0
    tap n [expr {$x0-7.185}] 24.9 [expr {$x0-6.685}] 38.0
    tap n [expr {$x0+6.685}] 24.9 [expr {$x0+7.185}] 38.0
    foreach y {27.5 30.5 33.5} {
        hw m2 $y [expr {$s*13.2}] [expr {$x0+$s*7.3}] 0.6
        sv $d $y [concat 0 26 [odd 1 25]]
        v1 [expr {$x0-6.935}] $y; v1 [expr {$x0+6.935}] $y
        v2 [expr {$s*$xf}] $y
    }
    foreach y {29.0 32.0 35.0} {
        hw m2 $y [expr {$x0-6.4}] [expr {$x0+6.4}] 0.6
        sv $d $y [odd 2 24]
        v2 [expr {$x0-$s*3.0}] $y
    }
    gs $d 1 1 23; gs $d -1 2 24
    dt $d 0 0 -1; dt $d 25 26 1
    v1 $x0 [pad $d -1] h; v2 $x0 [pad $d -1]
    v1 $x0 [pad $d 1] h; v2 $x0 [pad $d 1]
    vw m3 $x0 [pad $d -1] [pad $d 1] 0.6
    set ep [expr {$e-$s*0.3}]
    hw m2 26.0 $e $x0 0.6; pin gpc$N m2 $ep 26.0
    hw m2 27.5 $e $x0 0.6; pin fold$N m2 $ep 27.5
    hw m2 35.0 $e $x0 0.6; pin out$N m2 $ep 35.0
    vw m3 [expr {$x0-$s*3.0}] 18.0 35.0 0.6
    set d nc$n
    foreach y {15.5 20.5} {
        hw m2 $y [expr {$x0-4.3}] [expr {$x0+4.3}] 0.6
        sv $d $y [concat 0 10 [odd 1 9]]
        v2 [expr {$x0+$s*3.0}] $y
    }
    foreach y {18.0 23.0} {
        hw m2 $y [expr {$x0-4.3}] [expr {$x0+4.3}] 0.6
        sv $d $y [odd 2 8]
        v2 [expr {$x0-$s*3.0}] $y
    }
    gs $d 1 1 8
    dt $d 0 0 1; dt $d 9 10 1
    v1 $x0 [pad $d 1] h
    hw m2 24.5 $e $x0 0.6; pin gnc$N m2 $ep 24.5
    vw m3 [expr {$x0+$s*3.0}] 6.0 20.5 0.6
    # sinks, fingers v v c v v c v v
    set d sn$n
    foreach y {6.0 11.0} {
        hw m2 $y [expr {$x0-6.6}] [expr {$x0+6.6}] 0.6
        sv $d $y [odd 2 8]
        v2 [expr {$x0+$s*3.0}] $y
    }
    hw m2 6.0 $e $x0 0.6; pin sink$N m2 $ep 6.0
    gv $d -1 {1 2 4 5 7 8}
    gv $d 1 {3 6}
    dt $d 0 0 1; dt $d 9 10 1
}

# bottom band: tail, vss, vbn and cmfb_in straps
foreach y {3.5 8.5} {
    hw m2 $y -30.15 30.15 0.6
    foreach d {snl snr} {sv $d $y [concat 0 10 [odd 1 9]]}
    sv tl $y [concat 0 12 [odd 1 11]]
    foreach x {-29.95 -12.835 12.835 29.95} {v1 $x $y}
}
foreach y {6.0 11.0} {
    hw m2 $y -6.4 6.4 0.6
    sv tl $y [odd 2 10]
}
gv tl -1 [odd 1 10]; gv tl -1 [odd 2 10]
dt tl 0 0 1; dt tl 11 12 1
hw m2 1.75 [expr {-$xc-4.8}] [expr {$xc+4.8}] 0.5
hw m2 12.3 [expr {-$xc-2.2}] [expr {$xc+2.2}] 0.5
v2 -13.5 1.75; v2 13.5 12.3
vw m3 -13.5 0 12.45 0.6; vw m3 13.5 0 12.45 0.6
pin vbn m3 -13.5 0.3; pin cmfb_in m3 13.5 0.3

# input pair: cross-quad rows a b b a / b a a b, end dummies
set units(pr1) {A B B A}
set units(pr2) {B A A B}
set tracks(pr2) {14.75 T 16.25 B* 17.75 A 19.25 B 20.75 A* 22.25 T}
set tracks(pr1) {26.0 T 27.5 A* 29.0 B 30.5 A 32.0 B* 33.5 T}
foreach d {pr1 pr2} {
    set st(A) {}; set st(B) {}; set gt(A) {}; set gt(B) {}
    foreach u $units($d) k {0 4 8 12} {
        lappend st($u) [expr {$k+1}] [expr {$k+3}]
        lappend gt($u) $k [expr {$k+1}] [expr {$k+2}] [expr {$k+3}]
    }
    foreach {y n} $tracks($d) {
        set x1 -10.52; set x2 10.52
        if {$n eq "A*"} {set x1 -13.6} elseif {$n eq "B*"} {set x2 13.6}
        hw m2 $y $x1 $x2 0.6
        switch -glob $n {
            T {sv $d $y [odd 0 16]; v2 -6 $y; v2 6 $y}
            A* {sv $d $y $st(A); if {$n eq "A*"} {v2 -$xf $y}}
            B* {sv $d $y $st(B); if {$n eq "B*"} {v2 $xf $y}}
        }
    }
    hw m2 [pad $d 1] -10.52 10.52 0.5
    gv $d 1 $gt(A)
    hw m2 [pad $d -1] -10.52 10.52 0.5
    gv $d -1 $gt(B)
    v2 -2 [pad $d 1]
    v2 2 [pad $d -1]
}
# vss shields outside the gate straps
foreach y {12.9 35.3} {hw m2 $y -12.835 12.835 0.3; v1 -12.835 $y; v1 12.835 $y}
# pair dummies to the inner tap strips
foreach n {l r} s {-1 1} {
    foreach d "d1$n d2$n" {
        foreach t {1 -1} {
            pt m1 [expr {-$s*0.76+[dp $d x]}] [expr {[edge $d $t]-$t*0.1}] [expr {$s*0.76+[dp $d x]}] [expr {[pad $d $t]+$t*0.115}]
        }
        pt m1 [expr {$s*12.75}] [expr {[edge $d -1]+1}] [expr {[sx $d 0]}] [expr {[edge $d 1]-1}]
    }
}
# trunks: tail, fold, inputs
foreach y {6.0 11.0} {v2 -6 $y; v2 6 $y}
vw m3 -6 6.0 33.5 0.6; vw m3 6 6.0 33.5 0.6
vw m3 -$xf 16.25 80.5 0.6; vw m3 $xf 16.25 80.5 0.6
vw m3 -2 0 34.9 0.6; vw m3 2 0 34.9 0.6
pin inp m3 -2 0.3; pin inn m3 2 0.3

file mkdir build/layout
gds write build/layout/boota_amp.gds
quit -noprompt
