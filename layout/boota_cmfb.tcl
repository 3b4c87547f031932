# boota_cmfb
# row: nfets pfets | dummy crp cs x8 crn dummy | pfets nfets, right half mirrored
# tracks: m2 horizontal, m1 and m3 vertical
load boota_cmfb
snap internal
drc off

proc p {l x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $l
}
proc sq {l x y h} {p $l [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]}

# device cells
proc gen {args} {
    box 0 0 0 0
    magic::gencell {*}$args
    set c [instance list celldef [lindex $args 1]]
    select cell [lindex $args 1]
    delete
    return $c
}
set nc [gen sky130::sky130_fd_pr__nfet_01v8 tn w 4 l 0.15 nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set pc [gen sky130::sky130_fd_pr__pfet_01v8 tp w 4 l 0.15 nf 1 guard 1 topc 1 botc 0 viagl 100 viagr 100]
set mc [gen sky130::sky130_fd_pr__cap_mim_m3_1 tm w 4.85 l 4.85]

proc place {cell name x y {o 0}} {
    getcell $cell $o child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
}

# grid
set yr 9.05
set ym 8.45
set H 15.6
set pitch 7.9
set c0 18.35
set xc [expr {$c0 + 5.5*$pitch}]
set W [expr {2*$xc}]
array set ty {vss 0.25 vcm 1.45 outp 2.05 cmfb 2.65 outn 3.25 vbn 3.85 ctop 4.45 cbot 5.05
              ph1 12.5 ph2 13.1 ph1_b 13.7 ph2_b 14.3}
array set hits {}

proc hit {net x} {global hits; lappend hits($net) $x}
proc mir {x} {global W; expr {$W - $x}}
proc side {net} {
    string map {crp_top crn_top crp_bot crn_bot outp outn crn_top crp_top crn_bot crp_bot outn outp} $net
}
proc trk {net} {
    global ty
    return $ty([string map {crp_top ctop crn_top ctop crp_bot cbot crn_bot cbot} $net])
}
# m1 to a track
proc m1to {net x y} {
    set t [trk $net]
    if {$t < $y} {p metal1 [expr {$x-0.145}] [expr {$t-0.2}] [expr {$x+0.145}] $y} \
    else {p metal1 [expr {$x-0.145}] $y [expr {$x+0.145}] [expr {$t+0.2}]}
    sq via1 $x $t 0.13
    hit $net $x
}
# m3 to a track
proc m3to {net x y} {
    set t [trk $net]
    p metal3 [expr {$x-0.2}] [expr {min($t-0.25, $y-0.7)}] [expr {$x+0.2}] [expr {max($y, $t+0.2)}]
    sq via2 $x $t 0.14
    if {$net eq "vss"} {sq via1 $x $t 0.13}
    hit $net $x
}

# transmission gates: kind, name, left stripe, right stripe, gate
set lx [list 1.2 2.78 4.36 5.94 8.5 10.08 11.66 13.24]
set tgs {
    n mn7 vbn crp_top ph2   n mn3 crp_top cmfb ph1   n mn5 vcm crp_bot ph2   n mn1 crp_bot outp ph1
    p mp7 vbn crp_top ph2_b p mp3 crp_top cmfb ph1_b p mp5 vcm crp_bot ph2_b p mp1 crp_bot outp ph1_b
}
set k 0
foreach {t name sl sr g} $tgs {
    set x [lindex $lx $k]
    set rname [string map {1 2 3 4 5 6 7 8} $name]
    foreach {xx nl nr nm} [list $x $sl $sr $name [mir $x] [side $sr] [side $sl] $rname] {
        place [expr {$t eq "n" ? $nc : $pc}] $nm $xx $yr
        m1to $nl [expr {$xx-0.22}] [expr {$yr-2.0}]
        m1to $nr [expr {$xx+0.22}] [expr {$yr-2.0}]
        m1to $g $xx [expr {$yr+2.1}]
        # guard rings to the rails
        foreach s {-0.79 0.79} {
            set xs [expr {$xx+$s}]
            if {$t eq "n"} {p metal1 [expr {$xs-0.115}] 0.4 [expr {$xs+0.115}] [expr {$yr-2.5}]} \
            else {p metal1 [expr {$xs-0.115}] [expr {$yr+2.5}] [expr {$xs+0.115}] [expr {$H-0.4}]}
        }
    }
    incr k
}

# mim row: dummy crp A B A B | B A B A crn dummy, A outp, B outn; top plate first
set units {
    vss vss  crp_top crp_bot  cmfb outp  cmfb outn  cmfb outp  cmfb outn
    cmfb outn  cmfb outp  cmfb outn  cmfb outp  crn_top crn_bot  vss vss
}
set names {dl crp cs1 cs5 cs2 cs6 cs7 cs3 cs8 cs4 crn dr}
for {set i 0} {$i < 12} {incr i} {
    set c [expr {$c0 + $i*$pitch}]
    set f [expr {$i < 6 ? 1 : -1}]
    place $mc [lindex $names $i] $c $ym [expr {$i < 6 ? 0 : "h"}]
    set xt [expr {$c - 0.75*$f}]
    set xb [expr {$c + 2.6*$f}]
    # top plate
    p metal4 [expr {$xt-0.2}] [expr {$ym-4.2}] [expr {$xt+0.2}] [expr {$ym-2.0}]
    sq via3 $xt [expr {$ym-4.0}] 0.16
    m3to [lindex $units [expr {2*$i}]] $xt [expr {$ym-3.84}]
    # bottom plate
    m3to [lindex $units [expr {2*$i+1}]] $xb [expr {$ym-2.5}]
}

# rails, substrate tap under vss
p metal1 0 0 $W 1.0
p metal2 0 0.05 $W 0.9
p psd 0.2 0.35 [expr {$W-0.2}] 0.95
p psc 0.3 0.45 [expr {$W-0.3}] 0.62
p locali 0.2 0.37 [expr {$W-0.2}] 0.93
p mcon 0.3 0.71 [expr {$W-0.3}] 0.88
p metal1 0 [expr {$H-0.8}] $W $H

# ports
proc pin {net x edge} {
    global H
    set t [trk $net]
    if {$edge eq "b"} {set y0 0; set y1 $t} else {set y0 $t; set y1 $H}
    p metal3 [expr {$x-0.2}] [expr {$y0-0.25*($edge ne "b")}] [expr {$x+0.2}] [expr {$y1+0.25*($edge eq "b")}]
    sq via2 $x $t 0.14
    hit $net $x
    set ly [expr {$edge eq "b" ? 0 : $H-0.4}]
    p metal3 [expr {$x-0.2}] $ly [expr {$x+0.2}] [expr {$ly+0.4}]
    label $net c metal3
    puts "PORT $net metal3 [format %.2f $x] [format %.2f [expr {$ly+0.2}]] $edge"
}
pin outp [expr {$xc - $pitch}] b
pin cmfb $xc b
pin outn [expr {$xc + $pitch}] b
pin ph1 [expr {$xc - 1.5}] t
pin ph1_b [expr {$xc - 0.5}] t
pin ph2 [expr {$xc + 0.5}] t
pin ph2_b [expr {$xc + 1.5}] t
pin vbn 3.6 t
pin vcm [mir 3.6] t
box [expr {$xc-1}]um 0 [expr {$xc+1}]um 1um
label vss c metal1
box [expr {$xc-1}]um [expr {$H-0.8}]um [expr {$xc+1}]um ${H}um
label vdd c metal1
puts "PORT vss metal1 [format %.2f $xc] 0.50 b"
puts "PORT vdd metal1 [format %.2f $xc] [format %.2f [expr {$H-0.4}]] t"

# m2 tracks, spans mirrored with the partner net
foreach net [array names hits] {
    if {$net eq "vss"} continue
    set xs [lsort -real $hits($net)]
    set ms [lsort -real $hits([side $net])]
    set x0 [expr {min([lindex $xs 0], $W-[lindex $ms end])}]
    set x1 [expr {max([lindex $xs end], $W-[lindex $ms 0])}]
    set t [trk $net]
    p metal2 [expr {$x0-0.2}] [expr {$t-0.15}] [expr {$x1+0.2}] [expr {$t+0.15}]
}
puts "SIZE [format %.2f $W] x [format %.2f $H]"
file mkdir build/layout
gds write build/layout/boota_cmfb.gds
quit -noprompt
