# boota_booster_n, pmos-input gain booster for the amp's nmos cascodes
# pins: in ref out west, bias east, vdd top, vss bottom
set cell boota_booster_n
file mkdir build/layout
load $cell
snap internal

# paint, vias, the kit device generator and edge pins, shared with the other booster
source [file join [file dirname [info script]] booster_draw.tcl]

# floorplan
set W [expr {53 * $G}]; set H [expr {123 * $G}]
set xa 3.815; set x1 12.1; set x2 16.0; set xm [expr {($x1 + $x2) / 2}]

# rails
rect metal1 0 0 $W 0.8; label vss c metal1; port make
rect metal1 0 [expr {$H - 1.0}] $W $H; label vdd c metal1; port make
rect psd 0.2 0.125 [expr {$W - 0.2}] 0.475; rect psc 0.3 0.215 [expr {$W - 0.3}] 0.385; rect mcon 0.3 0.215 [expr {$W - 0.3}] 0.385

# devices
dev xsink nfet 10 1 2 $xm 6.325 topc 1 botc 0 viagb 100 viagt 100
dev xcasn1 nfet 2.5 0.5 1 [expr {$x1 + 0.395}] 14.435 topc 1 botc 0 viagb 100
dev xcasn2 nfet 2.5 0.5 1 [expr {$x2 - 0.395}] 14.435 topc 1 botc 0 viagb 100
dev xcasp1 pfet 15 0.15 2 $x1 26.475 viagt 100
dev xcasp2 pfet 15 0.15 2 $x2 26.475 viagt 100
dev xmir pfet 3 0.35 4 $xm 38.935 topc 0 botc 1 viagt 100
dev xtail pfet 15 1 4 $xa 32.935 topc 0 botc 1 viagt 100
dev xpair pfet 4 0.15 10 $xa 19.975 viagl 100 viagr 100
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcomp w 10 l 10
select cell xcomp; rotate 90
set mx 5.6; set my 6.23
box values [r5 [expr {$mx - 5.2}]]um [r5 [expr {$my - 5.93}]]um [r5 [expr {$mx - 5.2}]]um [r5 [expr {$my - 5.93}]]um
select cell xcomp; move to [r5 [expr {$mx - 5.2}]]um [r5 [expr {$my - 5.93}]]um; select clear

# sinks: fold1 | vss | fold2
ext xsink 1 0.4
hw1 [expr {[fx xsink 0] - 0.48}] [expr {[fx xsink 1] + 0.48}] [py xsink 1]
stack [sx xsink 1] [py xsink 1]; pin vbn [sx xsink 1] [py xsink 1] e
rect metal1 [expr {[gx xsink -1] + 0.03}] [gy xsink 1] [expr {[gx xsink 1] - 0.03}] [gy xcasn1 -1]

# nmos cascodes: out | fold1, fold2 | diode
hw1 [expr {[fx xcasn1 0] - 0.23}] [expr {$W - 0.8}] [py xcasn1 1]
stack [expr {$W - 0.8}] [py xcasn1 1]; pin vcn [expr {$W - 0.8}] [py xcasn1 1] e
set lo [expr {[ey xsink -1] + 0.04}]; set hi [expr {[ey xcasn1 1] - 0.04}]
vstrap xsink 0 $lo $hi; vstrap xcasn1 1 $lo $hi
rect metal2 [expr {[sx xsink 0] - 0.16}] $lo [expr {[sx xcasn1 1] + 0.16}] [ey xsink 1]
vstrap xsink 2 $lo $hi; vstrap xcasn2 0 $lo $hi
rect metal2 [expr {[sx xcasn2 0] - 0.16}] $lo [expr {[sx xsink 2] + 0.16}] [ey xsink 1]

# pmos cascodes, each in its own well
foreach d {xcasp1 xcasp2} {
  bridge $d 0 1 -1; tie $d 0 -1; tie $d 2 1; pad $d 1 1
  stub $d 0 -1 [expr {[gy xcasn1 1] + 0.6}]
}
set yv [expr {[gy xcasn1 1] + 0.6}]
hw1 [expr {[fx xcasp1 0] - 0.145}] [expr {$W - 0.8}] $yv
stack [expr {$W - 0.8}] $yv; pin vcp [expr {$W - 0.8}] $yv e
vstrap xcasn1 0 [expr {[ey xcasn1 -1] + 0.04}] [ey xcasp1 1]; vstrap xcasp1 1
vstrap xcasn2 1 [expr {[ey xcasn2 -1] + 0.04}] [py xmir -1]; vstrap xcasp2 1

# mirror: vdd | top1 | vdd | top2 | vdd
foreach k {0 2 4} {ext xmir $k [expr {$H - 0.5}]}
hw1 [expr {[fx xmir 0] - 0.155}] [expr {$x2 + 0.16}] [py xmir -1]
via1 $x2 [py xmir -1]
hw1 [expr {[gx xcasp1 1] - 0.2}] [expr {[sx xmir 1] + 0.16}] [gy xcasp1 1]
hw1 [expr {[sx xmir 3] - 0.16}] [expr {[gx xcasp2 -1] + 0.2}] [gy xcasp2 1]
via1 [sx xmir 1] [gy xcasp1 1]; vstrap xmir 1 [expr {[gy xcasp1 1] - 0.16}]
via1 [sx xmir 3] [gy xcasp2 1]; vstrap xmir 3 [expr {[gy xcasp2 1] - 0.16}]

# tail: vdd | tail | vdd | tail | vdd
foreach k {0 2 4} {ext xtail $k [expr {$H - 0.5}]}
set xb [expr {[sx xtail 4] + 0.42}]
hw1 [expr {[fx xtail 0] - 0.48}] [expr {$xb + 0.16}] [py xtail -1]
stack $xb [py xtail -1]; pin vbp $xb [py xtail -1] e
set yt [expr {[ey xpair 1] - 0.8}]
foreach k {1 3} {vstrap xtail $k $yt}

# input pair in the tail well: d in1 in1 in2 in2 in2 in2 in1 in1 d
bridge xpair 1 2 1; bridge xpair 7 8 1; bridge xpair 4 3 -1; bridge xpair 6 5 -1
dummy xpair 0 -1 0; dummy xpair 9 1 10
foreach j {2 8} {pad xpair $j -1}; foreach j {3 5} {pad xpair $j 1}
strap xpair $yt {0 1 3 5 7 9 10} [gx xpair -1] [gx xpair 1]
via1 [gx xpair -1] $yt; via1 [gx xpair 1] $yt
set yf1 [lindex $::D(xpair) 1]; set yf2 [expr {$yf1 - 0.8}]
set b1 8.9; set b2 8.3
strap xpair $yf1 {2 8} [sx xpair 2] $b1
strap xpair $yf2 {4 6} [sx xpair 4] $b2
set yi [expr {[gy xpair 1] + 0.55}]; set yr [expr {[gy xpair -1] - 0.55}]
foreach j {1 7} {stub xpair $j 1 $yi}
foreach j {4 6} {stub xpair $j -1 $yr}
hw1 0.4 [expr {[fx xpair 7] + 0.145}] $yi; stack 0.55 $yi; pin in 0.55 $yi w
hw1 0.4 [expr {[fx xpair 6] + 0.145}] $yr; stack 0.55 $yr; pin ref 0.55 $yr w

# folds
set f1 [grid 14.3]; set f2 [expr {$f1 + 2 * $G}]
vw2 $b1 [expr {$f1 - 0.16}] $yf1; via2 $b1 $f1; hw3 $b1 [sx xcasn1 1] $f1; via2 [sx xcasn1 1] $f1
vw2 $b2 [expr {$f2 - 0.16}] $yf2; via2 $b2 $f2; hw3 $b2 [sx xcasn2 0] $f2; via2 [sx xcasn2 0] $f2

# out
set yo [grid 13.6]
via2 $x1 $yo; hw3 0 $x1 $yo; rect metal3 0 [expr {$yo - 0.15}] 0.6 [expr {$yo + 0.15}]; label out c metal3; port make
rect metal4 [expr {$mx - 0.3}] [expr {$my + 5.2}] [expr {$mx + 0.3}] [expr {$yo + 0.2}]; via3 $mx $yo

# mim bottom plate
rect metal3 [expr {$mx - 4.6}] 0.3 [expr {$mx + 4.6}] [expr {$my - 5.5}]
for {set x [expr {$mx - 4.2}]} {$x <= $mx + 4.3} {set x [expr {$x + 1.2}]} {stack $x 0.55}

gds write build/layout/$cell.gds
quit -noprompt
