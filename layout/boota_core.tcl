# boota_core: amp centred, boosters beside it (n-side left, p-side right), cmfb on top
# tracks: m3 vertical and m2 horizontal in the gaps and channels, m4 bias lines outside the boosters
# the right half mirrors the left about the amp's axis x0; edge pins are labelled on the left copy
gds readonly true
gds rescale false
foreach c {boota_amp boota_booster_n boota_booster_p boota_cmfb} {gds read build/layout/$c.gds}
load boota_core
snap internal
drc off

proc r5 {v} {expr {round($v * 200.0) / 200.0}}
proc rect {l x1 y1 x2 y2} {
    box values [r5 [expr {min($x1, $x2)}]]um [r5 [expr {min($y1, $y2)}]]um \
        [r5 [expr {max($x1, $x2)}]]um [r5 [expr {max($y1, $y2)}]]um
    paint $l
}
proc sq {l x y h} {rect $l [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]}
proc hw {l x1 x2 y {w 0.4}} {rect $l $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]}
proc vw {l x y1 y2 {w 0.4}} {rect $l [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}
proc via2 {x y} {sq metal2 $x $y 0.2; sq metal3 $x $y 0.2; sq via2 $x $y 0.14}
proc via3 {x y} {sq metal3 $x $y 0.2; sq metal4 $x $y 0.2; sq via3 $x $y 0.16}
proc stack {x y} {via2 $x $y; via3 $x $y; sq metal3 $x $y 0.26}
proc place {cell name x y {o 0}} {
    getcell $cell $o child 0 0 parent [r5 $x]um [r5 $y]um
    identify $name
}
proc pin {net l x y edge} {
    sq $l $x $y 0.1
    label $net c $l
    port make
    puts "PORT $net $l [format %.2f $x] [format %.2f $y] $edge"
}

# sizes of the blocks
set wa 61.0; set ha 88.8
set wn 18.02; set hn 41.82
set wp 21.08; set hp 44.2
set wc 123.6; set hc 15.6

# plan: gap g between amp and boosters, bias tracks then vss and vdd straps outside
set g 7.0
set ya 7.0
set yp [expr {$ya + $ha - $hp}]
set eo [expr {$wa / 2 + $g + $wp}]
set vss0 63.0; set vss1 65.0; set vdd0 65.5; set vdd1 67.5
set x0 $vdd1
set W [expr {2 * $x0}]
set yt [expr {$ya + $ha}]
set yv [expr {$yt + 0.7}]
set yo [expr {$yt + 1.7}]
set yc [expr {$yt + 2.7}]
set yh [expr {$yc + $hc + 0.7}]
set H [expr {$yc + $hc + 1.5}]
# gap columns from the amp's edge: out vrefp sink/fold vrefn/bp gate bn gate; booster pads
array set cd {out 0.9 vrefp 2.0 sf 3.1 vrefn 4.2 bpg 4.2 bng 5.3 pad 6.4}
# bias tracks from the axis, bottom channel rows
set k 0
foreach n {vcp vcn vbp vbn} {set td($n) [expr {$eo + 0.8 + $k}]; incr k}
array set ty {vrefn 0.9 vrefp 1.9 vbn 2.9 vbp 3.9 vcn 4.9 vcp 5.9}
foreach n [array names ty] {set ty($n) [expr {$ya - $ty($n)}]}

proc gx {s d} {global x0 wa; expr {$x0 + $s * ($wa / 2 + $d)}}
proc tx {s n} {global x0 td; expr {$x0 + $s * $td($n)}}

# blocks; the left boosters and the cmfb are flipped sideways
place boota_amp xamp [expr {$x0 - $wa / 2}] $ya
place boota_booster_n xbnn [gx -1 $g] $ya h
place boota_booster_p xbpn [gx -1 $g] $yp h
place boota_booster_n xbnp [gx 1 $g] $ya
place boota_booster_p xbpp [gx 1 $g] $yp
place boota_cmfb xcmfb [expr {$x0 + $wc / 2}] $yc h

foreach s {-1 1} {
    if {$s < 0} {set q n} else {set q p}
    set xe [gx $s 0]
    set xb [gx $s $g]
    set xp [gx $s $cd(pad)]
    # amp pins to columns
    foreach {y c} {6.0 sf 24.5 bng 26.0 bpg 27.5 sf 35.0 out} {
        set x [gx $s $cd($c)]
        hw metal2 $xe $x [expr {$ya + $y}]
        via2 $x [expr {$ya + $y}]
    }
    # booster pins to columns: in, ref (ref of booster_p is metal2 at the edge)
    foreach {y c} [list [expr {$ya + 16.66}] vrefn [expr {$ya + 23.46}] sf [expr {$yp + 26.52}] sf] {
        set x [gx $s $cd($c)]
        hw metal3 $xb $xp $y 0.3
        via2 $xp $y
        hw metal2 $xp $x $y
        via2 $x $y
    }
    set y [expr {$yp + 19.04}]
    hw metal2 $xb [gx $s $cd(vrefp)] $y 0.3
    via2 [gx $s $cd(vrefp)] $y
    # columns
    vw metal3 [gx $s $cd(vrefp)] 0 [expr {$yp + 19.04}]
    vw metal3 [gx $s $cd(vrefn)] 0 [expr {$ya + 16.66}]
    via2 [gx $s $cd(vrefp)] $ty(vrefp)
    via2 [gx $s $cd(vrefn)] $ty(vrefn)
    vw metal3 [gx $s $cd(sf)] [expr {$ya + 6.0}] [expr {$ya + 23.46}]
    vw metal3 [gx $s $cd(sf)] [expr {$ya + 27.5}] [expr {$yp + 26.52}]
    vw metal3 [gx $s $cd(out)] 0 $yo
    # split ports: each booster output ends next to the end of its gate line
    set ybn [expr {$ya + 13.6}]
    set ybp [expr {$yp + 19.38}]
    vw metal3 [gx $s $cd(bng)] $ybn [expr {$ya + 24.5}]
    vw metal3 [gx $s $cd(bpg)] [expr {$ya + 26.0}] $ybp
    sq metal3 [gx $s $cd(bng)] $ybn 0.2
    sq metal3 [gx $s $cd(bpg)] $ybp 0.2
    hw metal3 $xb [gx $s 6.0] $ybn 0.3
    hw metal3 $xb [gx $s 5.0] $ybp 0.3
    pin bn_gate$q metal3 [gx $s $cd(bng)] $ybn gap
    pin bn_out$q metal3 [gx $s 6.2] $ybn gap
    pin bp_gate$q metal3 [gx $s $cd(bpg)] $ybp gap
    pin bp_out$q metal3 [gx $s 5.2] $ybp gap
    # outputs to the cmfb
    set xo [gx $s $cd(out)]
    set xc [expr {$x0 + $s * 7.9}]
    via2 $xo $yo
    hw metal2 $xo $xc $yo
    via2 $xc $yo
    vw metal3 $xc [expr {$yo - 0.2}] $yc
    pin out$q metal3 $xo 0.3 s
    # rails in the gap
    hw metal1 $xe $xb [expr {$ya + 0.4}] 0.8
    rect metal1 $xe [expr {$yt - 1.0}] $xb $yt
    rect metal2 $xe [expr {$yt - 1.0}] $xb $yt
    # outer bias: booster pins to tracks
    set xn [gx $s [expr {$g + $wn}]]
    set xq [gx $s [expr {$g + $wp}]]
    foreach {net y} {vbn 11.56 vcn 15.98 vcp 17.00 vbp 25.16} {
        hw metal3 $xn [tx $s $net] [expr {$ya + $y}] 0.3
        via3 [tx $s $net] [expr {$ya + $y}]
    }
    foreach {net y} {vcp 24.82 vbp 27.54 vcn 34.00 vbn 39.78} {
        hw metal3 $xq [tx $s $net] [expr {$yp + $y}] 0.3
        via3 [tx $s $net] [expr {$yp + $y}]
        set top($net) [expr {$yp + $y + 0.2}]
    }
    set top(vbp) [expr {$yv + 0.2}]
    if {$s > 0} {set top(vbn) [expr {$yh + 0.2}]}
    foreach net {vcp vcn vbp vbn} {
        set x [tx $s $net]
        vw metal4 $x [expr {$ty($net) - 0.2}] $top($net)
        stack $x $ty($net)
        if {$net ne "vbn"} {vw metal3 $x 0 $ty($net)}
        if {$s < 0 && $net ne "vbn"} {pin $net metal3 $x 0.3 s}
    }
    # vbp to the amp's top pin
    stack [tx $s vbp] $yv
    hw metal2 $x0 [tx $s vbp] $yv
    # supply straps and the blocks' rails
    set a0 [expr {$x0 + $s * $vss0}]; set a1 [expr {$x0 + $s * $vss1}]
    set d0 [expr {$x0 + $s * $vdd0}]; set d1 [expr {$x0 + $s * $vdd1}]
    rect metal1 $a0 0 $a1 [expr {$yc + 1.0}]
    rect metal2 $d0 [expr {$ya + $hn - 1.0}] $d1 $H
    rect metal1 $xn $ya $a1 [expr {$ya + 0.8}]
    rect metal1 $xq $yp $a1 [expr {$yp + 0.8}]
    rect metal1 [expr {$x0 + $s * $wc / 2}] $yc $a1 [expr {$yc + 1.0}]
    set ym [expr {$ya + $hn}]
    rect metal1 $xn [expr {$ym - 1.0}] [expr {$x0 + $s * 62.6}] $ym
    rect metal2 [expr {$x0 + $s * 60.8}] [expr {$ym - 1.0}] $d1 $ym
    rect via1 [expr {$x0 + $s * 60.8}] [expr {$ym - 0.9}] [expr {$x0 + $s * 62.5}] [expr {$ym - 0.1}]
    rect metal2 $xq [expr {$yt - 1.0}] $d1 $yt
    rect metal1 [expr {$x0 + $s * $wc / 2}] [expr {$yc + $hc - 0.8}] $d1 [expr {$yc + $hc}]
    rect via1 $d0 [expr {$yc + $hc - 0.75}] $d1 [expr {$yc + $hc - 0.05}]
}

# bottom channel: left to right
foreach net {vrefn vrefp} {hw metal2 [gx -1 $cd($net)] [gx 1 $cd($net)] $ty($net)}
foreach net {vbn vbp vcn vcp} {hw metal2 [tx -1 $net] [tx 1 $net] $ty($net)}
pin vrefn metal3 [gx -1 $cd(vrefn)] 0.3 s
pin vrefp metal3 [gx -1 $cd(vrefp)] 0.3 s

# amp bottom pins to the core's edge
foreach {net x} {vbn 17.0 inp 28.5 inn 32.5 cmfb_in 44.0} {
    set x [expr {$x0 - $wa / 2 + $x}]
    vw metal3 $x 0 $ya 0.6
    pin $net metal3 $x 0.3 s
}
via2 [expr {$x0 - $wa / 2 + 17.0}] $ty(vbn)

# amp's vbp up to the channel row
vw metal3 $x0 [expr {$yt - 0.5}] [expr {$yv + 0.2}] 0.6
via2 $x0 $yv

# cmfb output down the axis on metal4 to the bottom edge
vw metal3 $x0 [expr {$yo - 0.2}] $yc
via3 $x0 $yo
vw metal4 $x0 0 $yo
pin cmfb_out metal4 $x0 0.3 s

# cmfb top pins to the core's top edge; its vbn to the right vbn track
foreach {net dx} {ph1 1.5 ph1_b 0.5 ph2 -0.5 ph2_b -1.5 vcm -58.2} {
    set x [expr {$x0 + $dx}]
    vw metal3 $x [expr {$yc + $hc - 0.3}] $H
    pin $net metal3 $x [expr {$H - 0.3}] n
}
set x [expr {$x0 + 58.2}]
vw metal3 $x [expr {$yc + $hc - 0.3}] [expr {$yh + 0.2}]
hw metal3 $x [tx 1 vbn] $yh
via3 [tx 1 vbn] $yh

pin vss metal1 [expr {$x0 - ($vss0 + $vss1) / 2}] 0.3 s
pin vdd metal2 [expr {$x0 - ($vdd0 + $vdd1) / 2}] [expr {$H - 0.3}] n
puts "SIZE [format %.2f $W] x [format %.2f $H]"
file mkdir build/layout
gds write build/layout/boota_core.gds
quit -noprompt
